// search_tb: the search through its d_cosim wrapper (so the vector order is checked too).
// The clock is driven edge by edge, so that it can stop: tester mode and vneg_ok must act with no edge.
// HOLD and TMODE reach the loop's register through 2-flop synchronisers, the flag too.
// Built with --timescale 1ns/1ps. Prints "check NAME ok" or "check NAME FAILED ..." per check, then "N passed, N failed".
module search_tb;
    localparam int WAIT = 16;

    logic       clk = 0, rst_n = 0, hold = 0, tmode = 0, vneg_ok = 1, flag = 0;
    logic [4:0] tcode = '0;
    logic [7:0] out;
    wire  [4:0] code  = out[4:0];
    wire        tflag = out[5];
    wire        eq    = out[6];
    wire        boost = out[7];
    int         passed = 0, failed = 0;

    search_cosim dut (.in({clk, rst_n, hold, tmode, vneg_ok, tcode, flag}), .out(out));

    task automatic clocks(input int n);
        repeat (n) begin
            #15000 clk = 1;
            #15000 clk = 0;
        end
    endtask

    task automatic check(input string name, input logic ok, input string detail);
        if (ok) begin
            passed++;
            $display("check %s ok", name);
        end else begin
            failed++;
            $display("check %s FAILED: %s", name, detail);
        end
    endtask

    // Clocks until the code changes, at most limit; returns the count (limit + 1 if it never did).
    task automatic clocks_to_change(input int limit, output int n);
        logic [4:0] was;
        was = code;
        n = 0;
        while (code == was && n <= limit) begin
            clocks(1);
            n++;
        end
    endtask

    int n, steps, bad;
    logic [4:0] seen;

    initial begin
        // Reset: code 0, and it stays 0 while rst_n is low whatever the clock and flag do.
        #100;
        check("reset_code_0", code == 0, $sformatf("code %0d", code));
        clocks(40);
        check("reset_holds_0", code == 0, $sformatf("code %0d", code));
        check("boost_in_reset", boost == 1, $sformatf("boost %b", boost));

        // Release: the first step comes after the 2-clock release synchroniser and one whole wait.
        rst_n = 1;
        clocks_to_change(3 * WAIT, n);
        check("first_step_after_wait", n == WAIT + 2 && code == 1, $sformatf("%0d clocks, code %0d", n, code));
        // boost: on for the one clock after a change of the code, off for the rest of the wait
        check("boost_after_change", boost == 1, $sformatf("boost %b", boost));
        clocks(1);
        check("boost_one_clock", boost == 0, $sformatf("boost %b", boost));
        clocks_to_change(2 * WAIT, n);
        check("second_step_after_wait", n == WAIT - 1 && code == 2, $sformatf("%0d clocks, code %0d", n + 1, code));

        // flag 0: up by one every WAIT clocks, to 31, and no further.
        steps = 2;
        bad = 0;
        while (code != 31 && steps < 40) begin
            seen = code;
            clocks_to_change(2 * WAIT, n);
            if (n != WAIT || code != seen + 1)
                bad++;
            steps++;
        end
        check("up_one_per_wait", bad == 0, $sformatf("%0d steps not one code in WAIT clocks", bad));
        check("up_to_31_in_31_steps", code == 31 && steps == 31, $sformatf("code %0d after %0d steps", code, steps));
        steps = 0;
        for (int k = 0; k < 5 * WAIT; k++) begin
            clocks(1);
            steps += boost;
        end
        check("saturates_at_31", code == 31, $sformatf("code %0d", code));
        check("no_boost_at_rail", steps == 0, $sformatf("boost high for %0d clocks at code 31", steps));

        // eq: high for the one clock after each decision (also at the rails), low for the rest of the wait.
        clocks_to_change(2 * WAIT, n);           // no change at 31: n runs out, ending just after some edge
        bad = 0;
        steps = 0;
        for (int k = 0; k < 3 * WAIT; k++) begin
            clocks(1);
            steps += eq;
        end
        check("eq_one_clock_a_wait", steps == 3, $sformatf("eq high for %0d of %0d clocks", steps, 3 * WAIT));

        // flag 1: down; the flag reaches the decision through 2 flops.
        flag = 1;
        clocks_to_change(2 * WAIT, n);
        check("down_on_flag_1", code == 30, $sformatf("code %0d", code));

        // HOLD freezes the code, and a whole wait follows its release; both reach the loop through 2 flops.
        hold = 1;
        clocks(5 * WAIT);
        check("hold_freezes", code == 30, $sformatf("code %0d", code));
        hold = 0;
        clocks_to_change(3 * WAIT, n);
        check("wait_after_hold", n == WAIT + 2 && code == 29, $sformatf("%0d clocks, code %0d", n, code));

        // HOLD synchroniser: HOLD raised one clock before a decision is not yet seen by it.
        clocks(WAIT - 1);
        hold = 1;
        clocks(1);
        check("hold_sync_two_flops", code == 28, $sformatf("code %0d", code));
        clocks(3 * WAIT);
        check("hold_sync_then_frozen", code == 28, $sformatf("code %0d", code));
        hold = 0;
        clocks_to_change(3 * WAIT, n);
        check("wait_after_hold_sync", n == WAIT + 2 && code == 27, $sformatf("%0d clocks, code %0d", n, code));

        // TMODE synchroniser: TMODE raised one clock before a decision freezes the loop only after it.
        clocks(WAIT - 1);
        tmode = 1;
        tcode = 5'd9;
        clocks(1);
        check("tmode_code_at_once", code == 9, $sformatf("code %0d", code));
        clocks(3 * WAIT);
        tmode = 0;
        #10;
        check("tmode_sync_two_flops", code == 26, $sformatf("code %0d (the loop's, one decision after 27)", code));
        clocks_to_change(3 * WAIT, n);
        check("wait_after_tmode_sync", n == WAIT + 2 && code == 25, $sformatf("%0d clocks, code %0d", n, code));

        // Down to 0, and no further.
        clocks(31 * WAIT);
        check("down_to_0", code == 0, $sformatf("code %0d", code));
        clocks(5 * WAIT);
        check("saturates_at_0", code == 0, $sformatf("code %0d", code));

        // Synchroniser: a flag that changes one clock before a decision is not yet seen by it.
        flag = 0;
        clocks_to_change(2 * WAIT, n);          // now 1, a decision just made
        clocks(WAIT - 1);                        // one clock before the next decision
        flag = 1;
        clocks(1);
        check("sync_two_flops", code == 2, $sformatf("code %0d", code));
        clocks(WAIT);
        check("sync_then_seen", code == 1, $sformatf("code %0d", code));

        // Tester mode with the clock stopped (DR8): code = TCODE and TFLAG = flag, at once.
        tmode = 1;
        bad = 0;
        for (int c = 0; c < 32; c++) begin
            tcode = 5'(c);
            flag  = c[0];
            #10;
            if (code != 5'(c) || tflag != c[0])
                bad++;
        end
        check("tester_no_clock", bad == 0, $sformatf("%0d of 32 codes wrong", bad));
        check("eq_low_in_tester", eq == 0, $sformatf("eq %b", eq));
        check("boost_in_tester", boost == 1, $sformatf("boost %b", boost));
        // The loop's own code is frozen meanwhile and comes back when tester mode ends.
        clocks(3 * WAIT);
        tmode = 0;
        #10;
        check("tester_leaves_loop_code", code == 1, $sformatf("code %0d", code));
        check("tflag_0_out_of_tester", tflag == 0, $sformatf("tflag %b", tflag));
        check("boost_after_tester", boost == 1, $sformatf("boost %b with no clock edge since", boost));
        clocks(3);
        check("boost_after_tester_ends", boost == 0, $sformatf("boost %b 3 clocks after tester mode", boost));
        flag = 0;
        clocks(3 * WAIT + 4);
        seen = code;

        // vneg_ok low with the clock stopped: code 0 at once, also in tester mode.
        vneg_ok = 0;
        #10;
        check("vneg_ok_forces_0", code == 0, $sformatf("code %0d (loop was %0d)", code, seen));
        check("vneg_ok_boost", boost == 1, $sformatf("boost %b", boost));
        tmode = 1;
        tcode = 5'd17;
        #10;
        check("vneg_ok_over_tester", code == 0, $sformatf("code %0d", code));
        tmode = 0;
        clocks(3 * WAIT);
        check("vneg_ok_holds_0", code == 0, $sformatf("code %0d", code));
        // Release: synchronised, the loop starts again from 0 after 2 clocks and a wait.
        vneg_ok = 1;
        #10;
        check("vneg_ok_cleared_loop", code == 0, $sformatf("code %0d", code));
        clocks_to_change(3 * WAIT, n);
        check("vneg_ok_release_sync", n == WAIT + 2 && code == 1, $sformatf("%0d clocks, code %0d", n, code));

        // Asynchronous reset with the clock stopped.
        clocks(4 * WAIT);
        rst_n = 0;
        #10;
        check("async_reset", code == 0, $sformatf("code %0d", code));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
