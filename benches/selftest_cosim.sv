// ------------------------------------------------------------------------------
// selftest_cosim.sv              tester program around the sequencer for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module selftest_cosim #(
    parameter int POWER_UP = 4,
    parameter int HOLD     = 10,
    parameter int LOW      = 3,
    parameter int TIMEOUT  = 320
) (
    input  logic       clk_test,
    input  logic       flag,
    output logic       test_en,
    output logic       test_sel,
    output logic       test_clear,
    output logic       test_done,
    output logic       finished,
    output logic       first_pass,
    output logic       retest_pass,
    output logic [8:0] first_count,
    output logic [8:0] retest_count
);

    logic       test_pass;
    logic [8:0] test_count;

    selftest sequencer (
        .clk_test   (clk_test),
        .test_en    (test_en),
        .flag       (flag),
        .test_sel   (test_sel),
        .test_clear (test_clear),
        .test_done  (test_done),
        .test_pass  (test_pass),
        .test_count (test_count)
    );

    task automatic wait_result(output logic pass, output logic [8:0] count);
        int waited;

        waited = 0;
        while (test_done !== 1'b1 && waited < TIMEOUT) begin
            @(negedge clk_test);
            waited++;
        end
        pass  = (test_done === 1'b1) && (test_pass === 1'b1);
        count = (test_done === 1'b1) ? test_count : 9'd0;
        $display("selftest_cosim: result at %0.1f us, done %b, pass %b, count %0d",
                 $realtime / 1000.0, test_done, test_pass, test_count);
        $fflush;
    endtask

    // Test, hold on the test clock, then retest. test_en moves on the falling edge, half a period
    // from the edge that samples it. A delayed output (#) would make d_cosim cut back a SPICE
    // step that the analog solver may then reject, which leaves Icarus ahead of SPICE.
    initial begin
        test_en      = 1'b0;
        finished     = 1'b0;
        first_pass   = 1'b0;
        retest_pass  = 1'b0;
        first_count  = 9'd0;
        retest_count = 9'd0;

        repeat (POWER_UP) @(posedge clk_test);
        @(negedge clk_test) test_en = 1'b1;
        $display("selftest_cosim: test_en high at %0.1f us", $realtime / 1000.0);
        $fflush;
        wait_result(first_pass, first_count);

        // A failed first test leaves no regulated vneg to retest from, so the run ends there.
        if (first_pass) begin
            repeat (HOLD) @(posedge clk_test);
            @(negedge clk_test) test_en = 1'b0;
            repeat (LOW) @(posedge clk_test);
            @(negedge clk_test) test_en = 1'b1;
            $display("selftest_cosim: test_en high at %0.1f us", $realtime / 1000.0);
            $fflush;
            wait_result(retest_pass, retest_count);
        end

        repeat (2) @(posedge clk_test);
        finished = 1'b1;
    end

endmodule
