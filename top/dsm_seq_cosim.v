// one input and one output vector, because d_cosim connects the bracketed lists by position
`timescale 1ns/1ps
module dsm_seq_cosim (
    input  wire [2:0] i,
    output wire [4:0] o
);

    dsm_seq sequencer (
        .clk    (i[0]),
        .pd     (i[1]),
        .d_lv   (i[2]),
        .clka_lv(o[0]),
        .pda_lv (o[1]),
        .rsta_lv(o[2]),
        .ready  (o[3]),
        .dout   (o[4])
    );

endmodule
