`timescale 1ns/1ps
module seq_reset;

    localparam realtime PERIOD = 390.625;
    localparam realtime HIGH = 195.312;
    localparam realtime STEP = 1.0;
    localparam int PD_CLOCKS = 8;
    localparam int RUN_CLOCKS = 48;
    localparam int MAX_PRINTED = 20;

    logic clk;
    logic pd;
    logic d_lv;
    logic clka_lv;
    logic pda_lv;
    logic rsta_lv;
    logic ready;
    logic dout;
    int unknown = 0;
    int seed = 7;
    bit done = 0;

    dsm_seq dut (.*);

    // pd is high from time 0
    initial begin
        pd = 1'b1;
        d_lv = 1'b0;
        clk = $test$plusargs("clk_high") ? 1'b1 : 1'b0;
    end

    // clock, holding its starting level for the first half period
    initial begin
        #(PERIOD - HIGH);
        forever begin
            clk = !clk;
            #(clk ? HIGH : PERIOD - HIGH);
        end
    end

    // comparator decision a few ns after each rising edge
    always @(posedge clk) begin
        #5 d_lv = $random(seed);
    end

    // every output that is neither 0 nor 1 counts once per sample
    task automatic sample(input string when);
        logic [4:0] outputs;
        int found;
        outputs = {clka_lv, pda_lv, rsta_lv, ready, dout};
        found = 0;
        for (int index = 0; index < 5; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) found++;
        if (found > 0 && unknown < MAX_PRINTED)
            $display("UNKNOWN at %0.3f ns (%s): clka_lv %b pda_lv %b rsta_lv %b ready %b dout %b",
                     $realtime, when, clka_lv, pda_lv, rsta_lv, ready, dout);
        unknown += found;
    endtask

    // sampled 1 ps after each change, so the zero-delay netlist has settled
    always @(clka_lv, pda_lv, rsta_lv, ready, dout) begin
        #0.001 sample("change");
    end

    initial begin
        #0.001;
        while (!done) begin
            sample("step");
            #(STEP);
        end
    end

    // power-down, wake-up to READY, bitstream, power-down again
    initial begin
        repeat (PD_CLOCKS) @(posedge clk);
        #100 pd = 1'b0;
        repeat (RUN_CLOCKS) @(posedge clk);
        #100 pd = 1'b1;
        repeat (4) @(posedge clk);
        done = 1;
        #1;
        $display("unknown outputs %0d", unknown);
        $display("end of seq_reset");
        $finish;
    end

endmodule
