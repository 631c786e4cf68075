// search: the tracking search of cue-well (doc/design.md, "The search" and "The principle").
//
// Every WAIT clocks the code moves one step on the synchronised comparator flag:
//   flag = 1 (V(A) > V(B), junction share above the set point): code down, less reverse bias;
//   flag = 0 (subthreshold dominates):                          code up, more reverse bias.
// The code saturates at 0 and 31. HOLD (asserted below 25 C) freezes it, and so does tester mode,
// where the flag answers TCODE and not the loop's own code. HOLD and TMODE come from another clock
// domain (or a tester) and reach the loop's register through 2-flop synchronisers each, as the flag does;
// the tester's own paths below take TMODE as it stands.
// rst_n low (asynchronous) puts code 0. vneg_ok low (the -1.0 V rail is not good) clears the loop
// asynchronously and its release is synchronised; it forces the output code to 0 at once, with no
// clock, since VNEG can collapse with CLK stopped (DR6).
// Tester paths are combinational after the register (DR8): wafer sort has no 32 kHz clock.
// eq is high for the one clock after each decision: the comparator's inputs are shorted, so that every
// wait starts with A at B and the sense node integrates only the new code's current difference (the loop
// then forgets where A was left, and settles to one code or a one-code toggle wherever the balance lies).
// boost is high for BOOST clocks after each decision that moves the code, while the loop is cleared (reset or
// vneg_ok low) and for BOOST clocks after its release, and in tester mode and for BOOST clocks after it: the
// p-well's buffer runs on its full bias while PW steps and on a keep bias between steps, where the loop decides.
module search #(
    parameter int WAIT  = 16,                // clocks a decision: 16 = 488 us at 32.768 kHz
    parameter int BOOST = 1                  // clocks of full bias after each change of the code
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hold,
    input  logic       tmode,
    input  logic       vneg_ok,
    input  logic [4:0] tcode,
    input  logic       flag,
    output logic [4:0] code,
    output logic       tflag,
    output logic       eq,
    output logic       boost
);
    localparam int CW = (WAIT > 1) ? $clog2(WAIT) : 1;  // wait counter: 0 .. WAIT-1
    localparam int BW = $clog2(BOOST + 1);               // boost counter: 0 .. BOOST

    logic          clr_n;                    // asynchronous clear of the whole loop
    logic          bload_n;                  // asynchronous load of boost's window: cleared or in tester mode
    logic [1:0]    ok_sync;                  // release synchroniser of vneg_ok
    logic [1:0]    flag_sync;                // 2-flop synchroniser of the comparator's flag
    logic [1:0]    hold_sync;                // 2-flop synchroniser of HOLD, for the loop's register
    logic [1:0]    tmode_sync;               // 2-flop synchroniser of TMODE, for the loop's register
    logic [CW-1:0] count;                    // clocks since the last decision
    logic [4:0]    code_q;
    logic          eq_q;                     // one clock after each decision
    logic [BW-1:0] boost_q;                  // clocks of full bias left
    logic          frozen, decide, moves;

    assign clr_n   = rst_n & vneg_ok;
    assign bload_n = clr_n & ~tmode;
    assign frozen  = !ok_sync[1] || hold_sync[1] || tmode_sync[1];
    assign decide  = !frozen && count == CW'(WAIT - 1);
    assign moves   = decide && (flag_sync[1] ? code_q != 5'd0 : code_q != 5'd31);

    always_ff @(posedge clk or negedge clr_n) begin
        if (!clr_n) begin
            ok_sync    <= 2'b00;
            flag_sync  <= 2'b00;
            hold_sync  <= 2'b00;
            tmode_sync <= 2'b00;
            count      <= '0;
            code_q     <= 5'd0;
            eq_q       <= 1'b0;
        end else begin
            ok_sync    <= {ok_sync[0], 1'b1};
            flag_sync  <= {flag_sync[0], flag};
            hold_sync  <= {hold_sync[0], hold};
            tmode_sync <= {tmode_sync[0], tmode};
            eq_q       <= decide;
            if (frozen || decide)
                count <= '0;                 // frozen: a full wait follows the release
            else
                count <= count + 1'b1;
            if (moves)
                code_q <= flag_sync[1] ? code_q - 1'b1 : code_q + 1'b1;
        end
    end

    // boost's window: loaded at once while the loop is cleared or in tester mode (so that with CLK stopped it
    // stays on after tester mode until clocks come), through the release synchronisers of both, and at each
    // decision that moves the code; then BOOST clocks.
    always_ff @(posedge clk or negedge bload_n) begin
        if (!bload_n)
            boost_q <= BW'(BOOST);
        else if (!ok_sync[1] || tmode_sync[1] || moves)
            boost_q <= BW'(BOOST);
        else if (boost_q != '0)
            boost_q <= boost_q - 1'b1;
    end

    assign code  = !vneg_ok ? 5'd0 : (tmode ? tcode : code_q);
    assign tflag = tmode & flag;
    assign eq    = eq_q & ~tmode;            // never in tester mode: the tester reads the free flag
    assign boost = boost_q != '0;
endmodule
