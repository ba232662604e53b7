// power-down, wake-up and bitstream capture of the modulator
module dsm_seq #(
    parameter int unsigned RESET_CLOCKS = 32
) (
    input  logic clk,
    input  logic pd,
    input  logic d_lv,
    output logic clka_lv,
    output logic pda_lv,
    output logic rsta_lv,
    output logic ready,
    output logic dout
);

    // the count starts once the synchroniser's second stage is high, two edges after pd falls
    localparam int unsigned LAST = RESET_CLOCKS - 3;

    logic       clock;
    logic       gated_clock;
    logic       sync_first;
    logic       sync_second;
    logic [4:0] count;
    logic       done;
    logic       bit_q;

    // pd reaches the bias at once
    assign pda_lv = pd;

    // the 1 ns edge of the pin is too slow for the flops' hold, so one buffer drives them all
    sg13g2_buf_4 clock_buffer (
        .X(clock),
        .A(clk)
    );

    // reset synchroniser
    // The first stage takes the inverted pd rather than a constant: a tie cell's floating inner nodes stop
    // ngspice with "timestep too small" at clock edges.
    always_ff @(posedge clock or posedge pd) begin
        if (pd) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= !pd;
            sync_second <= sync_first;
        end
    end

    // analog clock gate
    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clock),
        .CLK (clock),
        .GATE(sync_second)
    );

    // The gate's latch is transparent only while CLK is low, so pd rising with CLK parked high would leave the
    // gated clock high. pd stops the analog clock itself.
    assign clka_lv = gated_clock & !pd;

    // reset count
    always_ff @(posedge clock or posedge pd) begin
        if (pd) begin
            count <= '0;
            done  <= 1'b0;
        end else if (sync_second && !done) begin
            if (count == LAST[4:0]) done <= 1'b1;
            else count <= count + 5'd1;
        end
    end

    assign ready   = done;
    assign rsta_lv = !done;

    // bitstream, half a period after the comparator decided
    always_ff @(negedge clock or posedge pd) begin
        if (pd) bit_q <= 1'b0;
        else bit_q <= done & d_lv;
    end

    assign dout = bit_q;

endmodule
