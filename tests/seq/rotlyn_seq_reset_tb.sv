`timescale 1ns/1ps

// one sequencer from unknown register contents, through one way of resetting it
module rotlyn_seq_reset_case #(
    parameter string NAME       = "",
    parameter bit    BY_RST_N   = 1'b1,
    parameter bit    CLOCK_RUNS = 1'b1,
    parameter bit    STOP_LEVEL = 1'b0,
    parameter bit    EN_HIGH    = 1'b0
);

    logic clk = STOP_LEVEL;
    logic clk_run = CLOCK_RUNS;
    logic rst_n;
    logic en;
    logic cmp = 1'b0;

    int failures = 0;
    bit done = 1'b0;
    bit watching = 1'b0;
    bit holding_off = 1'b0;

    `include "rotlyn_seq_harness.svh"

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s: %s at %0t", NAME, what, $time);
    endtask

    task automatic expect_out(input string what, input logic [4:0] want);
        if (outputs !== want)
            fail($sformatf("%s, bias amp pass discharge pg = %b, expected %b", what, outputs, want));
    endtask

    // watchers
    // (Icarus 13 gets $isunknown of a concatenation wrong, so it takes a vector)
    always @(outputs, posedge clk, negedge clk)
        if (watching && $isunknown(outputs))
            fail($sformatf("unknown output %b", outputs));

    always @(outputs, posedge clk, negedge clk)
        if (holding_off && !$isunknown(outputs) && outputs !== OUT_OFF)
            fail($sformatf("left OFF while held, outputs %b", outputs));

    task automatic mid_cycle;
        if (clk_run) @(negedge clk);
        else #(PERIOD / 5);
    endtask

    initial begin
        // nothing driven yet, so the registers must still be unknown
        #(PERIOD / 5);
        if (!$isunknown(dut.state)) fail("state known before reset, so the case proves nothing");

        // reset
        if (BY_RST_N) begin
            rst_n = 1'b0;
            en = EN_HIGH;
        end else begin
            rst_n = 1'b1;
            en = 1'b0;
        end
        #1;
        watching = 1'b1;
        holding_off = 1'b1;
        expect_out("at once", OUT_OFF);
        if (dut.state !== dut.OFF) fail("state not OFF at once");

        #(3 * PERIOD);
        expect_out("held three cycles", OUT_OFF);

        // release, after which en low keeps the sequencer in OFF
        mid_cycle();
        rst_n = 1'b1;
        #1;
        expect_out("at release", OUT_OFF);
        if (!clk_run) begin
            #(2 * PERIOD);
            expect_out("released, clock stopped", OUT_OFF);
            clk_run = 1'b1;
        end
        if (!en) begin
            repeat (10) next_edge();
            expect_out("released, en low for ten cycles", OUT_OFF);
            if (dut.state !== dut.OFF) fail("state not OFF with en low");
            mid_cycle();
            en = 1'b1;
        end

        // the wake-up that follows, from the first edge after release or en
        for (int k = 1; k <= 13; k++) begin
            if (k == 5) holding_off = 1'b0;
            next_edge();
            expect_out($sformatf("wake-up after reset, edge %0d", k), wake_outputs(k, 0));
        end

        watching = 1'b0;
        done = 1'b1;
    end

endmodule

module rotlyn_seq_reset_tb;

    rotlyn_seq_reset_case #(.NAME("rst_n, clock running, en low"), .EN_HIGH(1'b0)) case_0 ();
    rotlyn_seq_reset_case #(.NAME("rst_n, clock running, en high"), .EN_HIGH(1'b1)) case_1 ();
    rotlyn_seq_reset_case #(.NAME("rst_n, clock stopped low, en low"),
                            .CLOCK_RUNS(1'b0), .STOP_LEVEL(1'b0)) case_2 ();
    rotlyn_seq_reset_case #(.NAME("rst_n, clock stopped high, en high"),
                            .CLOCK_RUNS(1'b0), .STOP_LEVEL(1'b1), .EN_HIGH(1'b1)) case_3 ();
    rotlyn_seq_reset_case #(.NAME("en low, clock running"), .BY_RST_N(1'b0)) case_4 ();
    rotlyn_seq_reset_case #(.NAME("en low, clock stopped high"), .BY_RST_N(1'b0),
                            .CLOCK_RUNS(1'b0), .STOP_LEVEL(1'b1)) case_5 ();

    int failures;

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // bounded by simulated time, so a hung case fails instead of running on
        fork
            wait (case_0.done && case_1.done && case_2.done && case_3.done && case_4.done && case_5.done);
            #100000;
        join_any
        disable fork;

        failures = case_0.failures + case_1.failures + case_2.failures
                 + case_3.failures + case_4.failures + case_5.failures;
        if (!(case_0.done && case_1.done && case_2.done && case_3.done && case_4.done && case_5.done)) begin
            failures++;
            $display("FAIL a case did not finish in 100 us");
        end

        $display("failures = %0d", failures);
        $finish_and_return(failures != 0);
    end

endmodule
