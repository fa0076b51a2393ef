// ------------------------------------------------------------------------------
// selftest.sv                    pump self-test sequencer on the tester clock
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module selftest (
    input  logic       clk_test,
    input  logic       test_en,
    input  logic       flag,
    output logic       test_sel,
    output logic       test_clear,
    output logic       test_done,
    output logic       test_pass,
    output logic [8:0] test_count
);

    localparam logic [3:0] CLEAR_LAST = 4'd15;
    localparam logic [8:0] COUNT_MIN  = 9'd8;
    localparam logic [8:0] COUNT_MAX  = 9'd256;

    typedef enum logic [1:0] {
        IDLE,
        CLEAR,
        COUNT,
        DONE
    } state_t;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] flag_sync;
    logic       flag_seen;
    state_t     state;
    logic [3:0] clear_cycle;
    logic [8:0] cycle;

    // reset, asserted at once and released on clk_test
    always_ff @(posedge clk_test or negedge test_en) begin
        if (!test_en)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // flag synchroniser
    always_ff @(posedge clk_test or negedge reset_n) begin
        if (!reset_n)
            flag_sync <= 2'b00;
        else
            flag_sync <= {flag_sync[0], flag};
    end

    assign flag_seen = flag_sync[1];

    // Counting starts at 1 in the first cycle after test_clear falls, and a count of N means
    // that test_done rose N cycles after that edge. The comparator decides at the clock edge
    // that ends a pump cycle and the synchroniser adds two edges, so that decision came after
    // N - 3 pump cycles. The clear check sees the flag of two cycles before the clear ends.
    // test_sel and test_clear are flops of their own, so the clock mux never sees a decode glitch.
    always_ff @(posedge clk_test or negedge reset_n) begin
        if (!reset_n) begin
            state       <= IDLE;
            clear_cycle <= 4'd0;
            cycle       <= 9'd0;
            test_sel    <= 1'b0;
            test_clear  <= 1'b0;
            test_done   <= 1'b0;
            test_pass   <= 1'b0;
            test_count  <= 9'd0;
        end else begin
            case (state)
                IDLE: begin
                    state       <= CLEAR;
                    clear_cycle <= 4'd0;
                    test_sel    <= 1'b1;
                    test_clear  <= 1'b1;
                end

                CLEAR: begin
                    if (clear_cycle == CLEAR_LAST) begin
                        test_clear <= 1'b0;
                        if (flag_seen) begin
                            state     <= DONE;
                            test_done <= 1'b1;
                        end else begin
                            state <= COUNT;
                            cycle <= 9'd1;
                        end
                    end else begin
                        clear_cycle <= clear_cycle + 4'd1;
                    end
                end

                COUNT: begin
                    if (flag_seen) begin
                        state      <= DONE;
                        test_done  <= 1'b1;
                        test_pass  <= (cycle >= COUNT_MIN);
                        test_count <= cycle;
                    end else if (cycle == COUNT_MAX) begin
                        state     <= DONE;
                        test_done <= 1'b1;
                    end else begin
                        cycle <= cycle + 9'd1;
                    end
                end

                DONE: begin
                end
            endcase
        end
    end

endmodule
