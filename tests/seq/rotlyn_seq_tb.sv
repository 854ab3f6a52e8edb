`timescale 1ns/1ps

module rotlyn_seq_tb;

    logic clk = 1'b0;
    logic clk_run = 1'b1;
    logic rst_n;
    logic en;
    logic cmp = 1'b0;

    int failures = 0;
    int edges = 0;
    bit watching = 1'b0;

    `include "rotlyn_seq_harness.svh"

    always @(posedge clk) edges++;

    // no unknown output once reset has been applied
    // (Icarus 13 gets $isunknown of a concatenation wrong, so it takes a vector)
    always @(outputs, posedge clk)
        if (watching && $isunknown(outputs)) begin
            failures++;
            $display("FAIL unknown output at %0t: %b", $time, outputs);
        end

    // checks
    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at %0t", what, $time);
    endtask

    task automatic expect_out(input string what, input logic [4:0] want);
        if (outputs !== want)
            fail($sformatf("%s: bias amp pass discharge pg = %b, expected %b", what, outputs, want));
    endtask

    // stepping
    task automatic mid_cycle;
        @(negedge clk);
    endtask

    // en rises mid-cycle, then edge k of the wake-up is the k-th rising edge
    task automatic start_wake;
        mid_cycle();
        en = 1'b1;
    endtask

    task automatic wake_to(input int k, input int pg_edge, input string what);
        start_wake();
        for (int i = 1; i <= k; i++) begin
            next_edge();
            expect_out($sformatf("%s, edge %0d", what, i), wake_outputs(i, pg_edge));
        end
    endtask

    task automatic drop_en_and_check(input string what);
        #200;
        en = 1'b0;
        #1;
        expect_out({what, ", at once after en low"}, OUT_OFF);
        if (dut.state !== dut.OFF) fail({what, ", state not OFF after en low"});
        repeat (3) next_edge();
        expect_out({what, ", three edges after en low"}, OUT_OFF);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // reset, asserted after time 0 so that it is a real edge
        rst_n = 1'b1;
        en = 1'b1;
        #10;
        rst_n = 1'b0;
        #1;
        watching = 1'b1;
        expect_out("in reset", OUT_OFF);
        en = 1'b0;
        repeat (3) next_edge();
        expect_out("in reset, clock running", OUT_OFF);
        mid_cycle();
        rst_n = 1'b1;
        repeat (6) next_edge();
        expect_out("reset released, en low", OUT_OFF);

        // full wake-up: cmp rises between edges 15 and 16, pg at edge 19
        start_wake();
        for (int k = 1; k <= 22; k++) begin
            next_edge();
            expect_out($sformatf("wake-up, edge %0d", k), wake_outputs(k, 19));
            // the OFF minimum hides the en synchroniser, so it is read inside
            if (k <= 3 && dut.en_s !== (k >= 2))
                fail($sformatf("en synchroniser after edge %0d is %b", k, dut.en_s));
            if (k == 15) begin
                mid_cycle();
                cmp = 1'b1;
            end
        end
        if (dut.state !== dut.ON) fail("wake-up, state not ON");

        // a 3-cycle dip holds pg
        mid_cycle();
        cmp = 1'b0;
        repeat (3) begin
            next_edge();
            expect_out("3-cycle dip", OUT_ON);
        end
        mid_cycle();
        cmp = 1'b1;
        repeat (8) begin
            next_edge();
            expect_out("after 3-cycle dip", OUT_ON);
        end

        // a 5-cycle dip drops pg at edge 6 (fourth low sample after the
        // synchroniser), and 2 high cycles raise it again at edge 9
        mid_cycle();
        cmp = 1'b0;
        for (int k = 1; k <= 5; k++) begin
            next_edge();
            expect_out($sformatf("5-cycle dip, edge %0d", k), OUT_ON);
        end
        mid_cycle();
        cmp = 1'b1;
        for (int k = 6; k <= 12; k++) begin
            next_edge();
            expect_out($sformatf("after 5-cycle dip, edge %0d", k), k >= 9 ? OUT_ON : OUT_RAMP);
        end

        // en low in ON, then in every other state
        drop_en_and_check("en low in ON");
        cmp = 1'b0;

        wake_to(2, 0, "to OFF with en high");
        drop_en_and_check("en low in OFF");

        wake_to(8, 0, "to BIAS");
        if (dut.state !== dut.BIAS) fail("state not BIAS");
        drop_en_and_check("en low in BIAS");

        wake_to(12, 0, "to AMP");
        if (dut.state !== dut.AMP) fail("state not AMP");
        drop_en_and_check("en low in AMP");

        wake_to(15, 0, "to RAMP");
        if (dut.state !== dut.RAMP) fail("state not RAMP");
        drop_en_and_check("en low in RAMP");

        // RAMP time-out: 16 cycles from edge 13, ON at edge 29 with pg low;
        // a one-cycle cmp pulse on the way must not count
        start_wake();
        for (int k = 1; k <= 30; k++) begin
            next_edge();
            expect_out($sformatf("time-out, edge %0d", k), wake_outputs(k, 0));
            if (k == 28 && dut.state !== dut.RAMP) fail("time-out, state not RAMP at edge 28");
            if (k == 29 && dut.state !== dut.ON) fail("time-out, state not ON at edge 29");
            if (k == 20 || k == 21) begin
                mid_cycle();
                cmp = k == 20;
            end
        end
        mid_cycle();
        cmp = 1'b1;
        for (int k = 31; k <= 36; k++) begin
            next_edge();
            expect_out($sformatf("after time-out, edge %0d", k), k >= 34 ? OUT_ON : OUT_RAMP);
        end

        // rst_n in ON, release with en high goes through the synchroniser
        // again; cmp is already high, so pg follows two RAMP cycles later
        #200;
        rst_n = 1'b0;
        #1;
        expect_out("rst_n low in ON, at once", OUT_OFF);
        repeat (3) next_edge();
        expect_out("rst_n low, clock running", OUT_OFF);
        mid_cycle();
        rst_n = 1'b1;
        for (int k = 1; k <= 20; k++) begin
            next_edge();
            expect_out($sformatf("after rst_n, edge %0d", k), wake_outputs(k, 15));
        end
        drop_en_and_check("en low after rst_n wake-up");
        cmp = 1'b0;

        // rst_n in BIAS, then en low before the next wake-up
        wake_to(7, 0, "to BIAS for rst_n");
        #200;
        rst_n = 1'b0;
        #1;
        expect_out("rst_n low in BIAS, at once", OUT_OFF);
        mid_cycle();
        rst_n = 1'b1;
        en = 1'b0;

        // en falls with the clock stopped
        repeat (2) next_edge();
        mid_cycle();
        cmp = 1'b1;
        wake_to(22, 15, "to ON for clock stop");
        mid_cycle();
        clk_run = 1'b0;
        begin
            int edges_at_stop;
            edges_at_stop = edges;
            #2000;
            en = 1'b0;
            #1;
            expect_out("en low with clock stopped, at once", OUT_OFF);
            if (dut.state !== dut.OFF) fail("state not OFF with clock stopped");
            #10000;
            expect_out("en low with clock stopped, 10 us later", OUT_OFF);
            if (edges != edges_at_stop) fail("clock edges while stopped");
        end
        clk_run = 1'b1;
        repeat (5) next_edge();
        expect_out("clock back, en low", OUT_OFF);
        wake_to(22, 15, "wake-up after clock stop");

        $display("failures = %0d", failures);
        $finish_and_return(failures != 0);
    end

endmodule
