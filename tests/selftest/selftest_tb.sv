// ------------------------------------------------------------------------------
// selftest_tb.sv                 self-checking testbench of the sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module selftest_tb;

    localparam realtime PERIOD  = 1000.0;
    localparam int  TIMEOUT = 300;

    typedef enum int {
        RISE_NONE,
        RISE_CLEAR,
        RISE_COUNT
    } rise_t;

    logic       clk_test = 1'b0;
    logic       test_en  = 1'b0;
    logic       flag     = 1'b0;
    logic       test_sel;
    logic       test_clear;
    logic       test_done;
    logic       test_pass;
    logic [8:0] test_count;

    int  passed      = 0;
    int  failed      = 0;
    int  unknowns    = 0;
    bit  armed       = 1'b0;
    realtime last_edge = 0.0;
    int  clear_edges = 0;
    int  count_edges = 0;

    selftest dut (
        .clk_test   (clk_test),
        .test_en    (test_en),
        .flag       (flag),
        .test_sel   (test_sel),
        .test_clear (test_clear),
        .test_done  (test_done),
        .test_pass  (test_pass),
        .test_count (test_count)
    );

    always #(PERIOD / 2) clk_test = ~clk_test;

    always @(posedge clk_test) last_edge = $realtime;

    // unknown outputs once the first reset is done
    // The reduction XOR stands in for $isunknown, which Icarus gets wrong on a concatenation.
    always @(test_sel, test_clear, test_done, test_pass, test_count, posedge clk_test, negedge clk_test)
        if (armed && (^{test_sel, test_clear, test_done, test_pass, test_count} === 1'bx))
            unknowns++;

    // phase lengths, sampled mid-cycle away from the edges
    always @(negedge clk_test) begin
        if (test_clear)
            clear_edges++;
        if (test_sel && !test_clear && !test_done && clear_edges == 16)
            count_edges++;
    end

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0.0f ns", what, $realtime);
        end
    endtask

    task automatic check_zero(input string what);
        check({test_sel, test_clear, test_done, test_pass, test_count} === 13'd0, what);
    endtask

    // flag as the macro would drive it
    // The drivers are module processes because Icarus does not resume an event wait in a
    // process forked from an automatic task that has returned. Every plan ends before its
    // test does, and a driver still busy at the next plan is an error.
    bit      plan_start;
    int      plan_fall;
    rise_t   plan_rise;
    int      plan_cycle;
    realtime plan_offset;
    event    plan_go;
    bit      fall_busy = 1'b0;
    bit      rise_busy = 1'b0;

    always begin
        @(plan_go);
        if (plan_start && plan_fall > 0) begin
            fall_busy = 1'b1;
            @(posedge test_sel);
            repeat (plan_fall - 1) @(posedge clk_test);
            #(PERIOD / 3) flag = 1'b0;
            fall_busy = 1'b0;
        end
    end

    always begin
        @(plan_go);
        if (plan_rise != RISE_NONE) begin
            rise_busy = 1'b1;
            if (plan_rise == RISE_CLEAR)
                @(posedge test_sel);
            else
                @(negedge test_clear);
            repeat (plan_cycle - 1) @(posedge clk_test);
            #(plan_offset) flag = 1'b1;
            rise_busy = 1'b0;
        end
    end

    task automatic drive_flag(input bit start, input int fall_cycle, input rise_t rise,
                              input int rise_cycle, input realtime offset);
        check(!fall_busy && !rise_busy, "flag drivers idle before a new plan");
        plan_start  = start;
        plan_fall   = fall_cycle;
        plan_rise   = rise;
        plan_cycle  = rise_cycle;
        plan_offset = offset;
        flag        = start;
        #0 -> plan_go;
    endtask

    // one test from test_en high to the result
    task automatic run_test(input string name, input bit start, input int fall_cycle,
                            input rise_t rise, input int rise_cycle, input realtime offset,
                            input realtime enable_phase, input bit expect_pass,
                            input int expect_count, input int expect_cycles);
        int      waited;
        realtime enable_time;

        test_en = 1'b0;
        #1 check_zero({name, ": outputs at test_en low"});
        repeat (3) @(posedge clk_test);
        check_zero({name, ": outputs in reset"});

        clear_edges = 0;
        count_edges = 0;
        drive_flag(start, fall_cycle, rise, rise_cycle, offset);
        #(enable_phase) test_en = 1'b1;
        enable_time = $realtime;

        // two reset synchroniser edges, then the first state change
        @(posedge test_sel);
        check($realtime == last_edge, {name, ": test_sel rises on a clock edge"});
        check($ceil(($realtime - enable_time) / PERIOD) == 3.0, {name, ": reset released on the third edge"});
        check(test_clear === 1'b1, {name, ": test_clear rises with test_sel"});
        check(test_done === 1'b0, {name, ": test_done low in the clear phase"});

        waited = 0;
        while (test_done !== 1'b1 && waited < TIMEOUT + 20) begin
            @(posedge clk_test);
            #1 waited++;
            if (test_done !== 1'b1)
                check(test_sel === 1'b1, {name, ": test_sel high until done"});
        end

        check(test_done === 1'b1, {name, ": test_done set"});
        check(test_clear === 1'b0, {name, ": test_clear low when done"});
        check(test_sel === 1'b1, {name, ": test_sel held when done"});
        check(clear_edges == 16, $sformatf("%s: clear phase of %0d cycles", name, clear_edges));
        check(test_pass === expect_pass, $sformatf("%s: test_pass %b", name, test_pass));
        check(test_count === 9'(expect_count), $sformatf("%s: test_count %0d", name, test_count));
        check(count_edges == expect_cycles,
              $sformatf("%s: done after %0d counted cycles", name, count_edges));

        // result held while test_en stays high
        repeat (20) @(posedge clk_test);
        flag = ~flag;
        repeat (5) @(posedge clk_test);
        #1 check(test_done === 1'b1 && test_pass === expect_pass && test_count === 9'(expect_count)
                 && test_sel === 1'b1 && test_clear === 1'b0, {name, ": result held"});
    endtask

    initial begin
        // power-up with test_en low
        repeat (2) @(posedge clk_test);
        #1 check_zero("outputs after power-up reset");
        armed = 1'b1;
        repeat (5) @(posedge clk_test);
        check_zero("outputs held in reset");

        // flag first seen at counts 7, 8, 256 and 257
        run_test("count 7",   1'b0, 0, RISE_COUNT,   5,  50.0, 337.0, 1'b0,   7,   7);
        run_test("count 8",   1'b0, 0, RISE_COUNT,   6,  50.0, 337.0, 1'b1,   8,   8);
        run_test("count 256", 1'b0, 0, RISE_COUNT, 254,  50.0, 337.0, 1'b1, 256, 256);
        run_test("count 257", 1'b0, 0, RISE_COUNT, 255,  50.0, 337.0, 1'b0,   0, 256);

        // flag rising late in its cycle, and test_en just before an edge
        run_test("count 40 late", 1'b0, 0, RISE_COUNT, 38, 950.0, 999.0, 1'b1, 40, 40);
        run_test("count 40 early", 1'b0, 0, RISE_COUNT, 38, 1.0, 501.0, 1'b1, 40, 40);

        // no flag at all
        run_test("no flag", 1'b0, 0, RISE_NONE, 0, 0.0, 337.0, 1'b0, 0, 256);

        // stuck flag at the end of the clear phase
        run_test("stuck flag",     1'b1, 0, RISE_NONE,   0,  0.0, 337.0, 1'b0, 0, 0);
        run_test("flag in clear 14", 1'b0, 0, RISE_CLEAR, 14, 50.0, 337.0, 1'b0, 0, 0);
        run_test("flag in clear 15", 1'b0, 0, RISE_CLEAR, 15, 50.0, 337.0, 1'b0, 1, 1);

        // retest from a regulated vneg, flag cleared by the clamp
        run_test("retest regulated", 1'b1, 4, RISE_COUNT, 40, 50.0, 337.0, 1'b1, 42, 42);

        // retest that aborts a running test
        test_en = 1'b0;
        #1 check_zero("abort: outputs at test_en low");
        drive_flag(1'b0, 0, RISE_NONE, 0, 0.0);
        #(2 * PERIOD + 123.0) test_en = 1'b1;
        repeat (40) @(posedge clk_test);
        #(PERIOD / 4) check(test_sel === 1'b1 && test_clear === 1'b0 && test_done === 1'b0,
                            "abort: counting before the abort");
        test_en = 1'b0;
        #1 check_zero("abort: outputs cleared without a clock edge");
        run_test("retest after abort", 1'b0, 0, RISE_COUNT, 100, 50.0, 337.0, 1'b1, 102, 102);

        // back to reset
        test_en = 1'b0;
        #1 check_zero("final reset");
        repeat (3) @(posedge clk_test);
        check_zero("final reset held");

        check(unknowns == 0, $sformatf("%0d unknown output samples after reset", unknowns));
        $display("%0d passed, %0d failed", passed, failed);
        if (failed == 0)
            $finish(0);
        else
            $stop(0);
    end

endmodule
