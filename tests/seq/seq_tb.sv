`timescale 1ns/1ps
module seq_tb;

    localparam realtime PERIOD = 390.625;
    localparam realtime HIGH = 195.312;
    localparam realtime SETTLE = 1.0;
    localparam realtime WINDOW = 0.1;
    localparam int RESET_CLOCKS = 32;
    localparam int LIMIT = 40;
    localparam int BITS = 64;

    logic clk_free;
    logic hold_high = 1'b0;
    logic hold_low = 1'b0;
    logic clk;
    logic pd;
    logic d_lv;
    logic clka_lv;
    logic pda_lv;
    logic rsta_lv;
    logic ready;
    logic dout;

    string name = "start";
    int case_failures = 0;
    int failures = 0;
    int cases = 0;
    bit armed = 1'b0;
    int seed = 1;
    logic expected_dout = 1'b0;
    realtime ready_rose;
    realtime rsta_fell;
    int ready_rises;
    int clka_rises;

    assign clk = hold_high ? 1'b1 : hold_low ? 1'b0 : clk_free;

    dsm_seq dut (.*);

    // 2.56 MHz, rising edges on whole picoseconds
    initial begin
        clk_free = 1'b0;
        forever begin
            #(PERIOD - HIGH) clk_free = 1'b1;
            #(HIGH) clk_free = 1'b0;
        end
    end

    // comparator decision a few ns after each rising edge
    initial d_lv = 1'b0;
    always @(posedge clk) #5 d_lv = $random(seed);

    // reporting
    task automatic fail(input string message);
        $display("FAIL %s at %0.3f ns: %s", name, $realtime, message);
        case_failures++;
    endtask

    task automatic expect_bit(input string what, input logic expected, input logic seen);
        if (seen !== expected) fail($sformatf("%s expected %b seen %b", what, expected, seen));
    endtask

    task automatic expect_edge(input string what, input int expected, input int seen);
        if (seen != expected) fail($sformatf("%s on rising edge %0d, expected %0d", what, seen, expected));
    endtask

    task automatic begin_case(input string case_name);
        name = case_name;
        case_failures = 0;
    endtask

    task automatic end_case;
        $display("case %s failures %0d", name, case_failures);
        failures += case_failures;
        cases++;
    endtask

    // expected dout
    always @(negedge clk) begin
        expected_dout = (pd === 1'b0 && ready === 1'b1) ? d_lv : 1'b0;
        #(SETTLE);
        if (armed) expect_bit("dout after the falling edge", expected_dout, dout);
    end

    always @(posedge pd) expected_dout = 1'b0;

    // invariants, checked 1 ps after any change so the zero-delay netlist has settled
    always @(clk, pd, clka_lv, pda_lv, rsta_lv, ready, dout) begin
        #0.001;
        if (armed) begin
            expect_bit("pda_lv", pd, pda_lv);
            expect_bit("rsta_lv against ready", !ready, rsta_lv);
            expect_bit("dout", expected_dout, dout);
            if (clka_lv === 1'b1) expect_bit("clk while clka_lv is high", 1'b1, clk);
            if (pd === 1'b1) begin
                expect_bit("clka_lv while pd is high", 1'b0, clka_lv);
                expect_bit("rsta_lv while pd is high", 1'b1, rsta_lv);
                expect_bit("ready while pd is high", 1'b0, ready);
            end
        end
    end

    always @(posedge ready) begin
        ready_rose = $realtime;
        ready_rises++;
    end

    always @(negedge rsta_lv) rsta_fell = $realtime;

    always @(posedge clka_lv) clka_rises++;

    // stimulus steps
    task automatic power_down;
        pd = 1'b1;
        repeat (4) @(posedge clk);
        #(SETTLE);
        expect_bit("rsta_lv in power-down", 1'b1, rsta_lv);
        expect_bit("ready in power-down", 1'b0, ready);
        expect_bit("clka_lv in power-down", 1'b0, clka_lv);
        expect_bit("dout in power-down", 1'b0, dout);
    endtask

    task automatic expect_clock_stopped(input int edges);
        clka_rises = 0;
        repeat (edges) @(posedge clk);
        #(SETTLE);
        if (clka_rises != 0) fail($sformatf("clka_lv rose %0d times with pd high, expected none", clka_rises));
    endtask

    task automatic release_after_edge(input realtime delay);
        @(posedge clk);
        #(delay) pd = 1'b0;
    endtask

    // rising edges, counted from the first after pd fell, on which READY rose and rsta_lv fell (0 for none)
    task automatic watch_edges(output int ready_edge, output int rsta_edge);
        realtime rise_time;
        ready_edge = 0;
        rsta_edge = 0;
        ready_rose = -1.0;
        rsta_fell = -1.0;
        ready_rises = 0;
        for (int count = 1; count <= LIMIT; count++) begin
            @(posedge clk);
            rise_time = $realtime;
            #(SETTLE);
            if (ready_rose == rise_time) ready_edge = count;
            if (rsta_fell == rise_time) rsta_edge = count;
        end
        if (ready_rises != 1) fail($sformatf("ready rose %0d times in %0d edges, expected once", ready_rises, LIMIT));
        if (ready_rises > 0 && ready_edge == 0) fail($sformatf("ready rose at %0.3f ns, off a rising edge", ready_rose));
        expect_bit("ready at the end of the count", 1'b1, ready);
    endtask

    task automatic check_count(input realtime delay);
        int ready_edge;
        int rsta_edge;
        power_down;
        release_after_edge(delay);
        watch_edges(ready_edge, rsta_edge);
        expect_edge("ready rose", RESET_CLOCKS, ready_edge);
        expect_edge("rsta_lv fell", RESET_CLOCKS, rsta_edge);
    endtask

    // cases
    task automatic count_clk_high;
        begin_case("count_clk_high");
        check_count(100.0);
        end_case;
    endtask

    task automatic count_clk_low;
        begin_case("count_clk_low");
        check_count(290.0);
        end_case;
    endtask

    // pd falls inside the synchroniser's window, so either edge is a correct count
    task automatic count_window;
        int ready_edge;
        int rsta_edge;
        begin_case("count_window");
        power_down;
        release_after_edge(PERIOD - WINDOW);
        watch_edges(ready_edge, rsta_edge);
        if (ready_edge != RESET_CLOCKS && ready_edge != RESET_CLOCKS + 1)
            fail($sformatf("ready rose on rising edge %0d, expected %0d or %0d", ready_edge, RESET_CLOCKS,
                           RESET_CLOCKS + 1));
        expect_edge("rsta_lv fell", ready_edge, rsta_edge);
        end_case;
    endtask

    task automatic bitstream;
        int ones;
        int ready_edge;
        int rsta_edge;
        begin_case("bitstream");
        power_down;
        release_after_edge(100.0);
        watch_edges(ready_edge, rsta_edge);
        ones = 0;
        repeat (BITS) begin
            @(negedge clk);
            #(SETTLE);
            ones += dout;
        end
        if (ones == 0 || ones == BITS) fail($sformatf("dout held %0d ones in %0d bits, no pattern", ones, BITS));
        end_case;
    endtask

    // no clock at all
    task automatic pda_follows_pd;
        begin_case("pda_follows_pd");
        power_down;
        @(negedge clk_free) hold_low = 1'b1;
        #50 pd = 1'b0;
        #(SETTLE) expect_bit("pda_lv after pd fell", 1'b0, pda_lv);
        #50 pd = 1'b1;
        #(SETTLE) expect_bit("pda_lv after pd rose", 1'b1, pda_lv);
        #50 pd = 1'b0;
        #(SETTLE) expect_bit("pda_lv after pd fell", 1'b0, pda_lv);
        expect_bit("rsta_lv with no clock", 1'b1, rsta_lv);
        #50 pd = 1'b1;
        #(SETTLE) expect_bit("pda_lv after pd rose", 1'b1, pda_lv);
        @(negedge clk_free) hold_low = 1'b0;
        end_case;
    endtask

    task automatic pd_mid_count;
        int ready_edge;
        int rsta_edge;
        begin_case("pd_mid_count");
        power_down;
        release_after_edge(100.0);
        ready_rises = 0;
        repeat (12) @(posedge clk);
        #100 pd = 1'b1;
        #(SETTLE);
        expect_bit("ready after pd rose", 1'b0, ready);
        expect_bit("rsta_lv after pd rose", 1'b1, rsta_lv);
        expect_bit("clka_lv after pd rose", 1'b0, clka_lv);
        expect_clock_stopped(8);
        if (ready_rises != 0) fail($sformatf("ready rose %0d times before the count ended", ready_rises));
        release_after_edge(100.0);
        watch_edges(ready_edge, rsta_edge);
        expect_edge("ready rose after the second fall of pd", RESET_CLOCKS, ready_edge);
        expect_edge("rsta_lv fell after the second fall of pd", RESET_CLOCKS, rsta_edge);
        end_case;
    endtask

    // pd rises with CLK high and CLK stays high
    task automatic parked_high;
        int ready_edge;
        int rsta_edge;
        begin_case("parked_high");
        power_down;
        release_after_edge(100.0);
        watch_edges(ready_edge, rsta_edge);
        @(posedge clk_free) hold_high = 1'b1;
        #(SETTLE) expect_bit("clka_lv with clk high", 1'b1, clka_lv);
        #50 pd = 1'b1;
        #(SETTLE) expect_bit("clka_lv after pd rose with clk high", 1'b0, clka_lv);
        #(10 * PERIOD) expect_bit("clka_lv with clk held high", 1'b0, clka_lv);
        @(posedge clk_free) hold_high = 1'b0;
        expect_clock_stopped(4);
        end_case;
    endtask

    // the synchroniser's second stage opens the gate on edge 2, so clka_lv follows CLK from edge 3
    task automatic clock_gate;
        logic expected;
        begin_case("clock_gate");
        power_down;
        expect_clock_stopped(4);
        release_after_edge(100.0);
        for (int count = 1; count <= LIMIT; count++) begin
            expected = count >= 3;
            @(posedge clk);
            #(SETTLE) expect_bit($sformatf("clka_lv after rising edge %0d", count), expected, clka_lv);
            @(negedge clk);
            #(SETTLE) expect_bit($sformatf("clka_lv after falling edge %0d", count), 1'b0, clka_lv);
        end
        pd = 1'b1;
        expect_clock_stopped(4);
        end_case;
    endtask

    initial begin
        pd = 1'b1;
        repeat (2) @(posedge clk);
        armed = 1'b1;
        count_clk_high;
        count_clk_low;
        count_window;
        bitstream;
        pda_follows_pd;
        pd_mid_count;
        parked_high;
        clock_gate;
        $display("cases %0d failures %0d", cases, failures);
        $display("end of seq_tb");
        $finish;
    end

    initial begin
        #1ms;
        $display("TIMEOUT at %0.3f ns in %s", $realtime, name);
        $finish;
    end

endmodule
