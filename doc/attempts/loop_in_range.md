# Attempts at loop_in_range (and loop_in_range_settled)

The row: with a bench-only test current from SNSB that puts the balance at codes 5, 15 or 26, the closed loop
from reset settles to one code or a one-code toggle within one code of the balance, at every corner, 25 and
125 C (bench inrange). Each attempt below was run on the schematic with `signoff sim signoff/cuewell.toml
inrange --schematic` on 2026-12-22 (run folders build/signoff/me-*); the figures are the decisions' codes.

1. **Cascode between A and the singles, gates at B (with an equalising short of A to B).** Not run closed
   loop: the trip bench's .dc sweeps of the core landed on false solutions near the balance (doc/failures.md,
   entry 25), so neither trip nor balance could be trusted. Dropped.
2. **Equalising short of A to B for one clock after each decision, hysteresis about 4 mV** (14:40 to 15:33).
   tt, 25 C: balance 5: toggle 4/5 (met); balance 15 (13 after the first sizing of the current): toggle
   11/12 and 13/14, two codes low (missed). Cause: the short takes A's charge from the mirror's diode node
   and P1 returns it twice (entry 28).
3. **No equalising, hysteresis about 4 mV** (15:49 to 16:03). tt, 25 C, balance 15: toggle 14/15 (met).
   ss_cold at 25 C, balance 5: 7, 6, 5, 4, 3, 4 after the walk up, not settled (missed): A's time constant is
   longer than a wait there (entry 29).
4. **Auto-zero: the OTA closed onto INP for one clock after each decision, switch 0.42/0.5** (16:00 on).
   Met at tt and ff_hot, 25 and 125 C, and at ss_cold 25 C with the balance at 5. Missed at ss_cold, 25 C,
   with the balance at 15 (test current 31 pA: codes 13, 14, 15, 14 at the end, not settled) and at 26 (14 pA:
   still creeping up, 24/25 toggle at the end, two codes low). Cause: at ss and 25 C one code's step of the
   current difference is 2 to 4 pA, and the comparator's resolution, referred to A (0.4 pF) over the 400 us
   that A integrates, is of the same size: the switch's channel charge alone (about 1 fC, 2.5 mV on A) is
   worth 2.5 pA.
5. **Auto-zero with a minimum switch (0.42/0.15, a third of the channel charge)** (16:19 to 16:44). ss_cold,
   25 C, balance at 15: the same decisions as attempt 4 (missed).
6. **Auto-zero with the switch's charge cancelled by a half-size dummy on INP (switch 0.84/0.15, dummy
   0.42/0.15 driven by EQ)** (16:36 to 16:52, a copy of the project, not kept). ss_cold, 25 C, balance at 26:
   the same decisions as attempt 4 (24/25 at the end, missed). So the switch's charge is not what biases the
   decisions.

What is left. After the auto-zero the OTA's output Y sits near A, which the inverter (threshold set high)
reads as a low: OUT starts high (flag 1, "down"), and the hysteresis then holds it there until A falls
below B by half the hysteresis (about 1.5 mV at ss). One code's current difference moves A by only 1 to
2 mV in a wait at ss, 25 C (0.4 pF, 400 us), so the loop is biased a code low there. Next levers: take the
hysteresis out of the first clocks after the auto-zero (steer Ih only once the wait is under way), or a
longer integration at 25 C (WAIT 32, which doubles the closed-loop benches' time). Best figures: 2 codes
(ss_cold, 25 C, balances 15 and 26; the balance-15 loop not settled in its 23 waits).

On the extracted core (the drawn comparator, mirror and sense array; the bridges' edges 1 us), tt, 25 C, balance
at 15: toggle 13/14, two codes low (`signoff sim signoff/cuewell.toml inrange --corner tt --at temp=25 --at
level=2`, 17:31 to 17:48), where the schematic toggled 14/15: the same lean, a little larger.

7. **As delivered: the auto-zero held off (EQ at VSS), hysteresis about 3 to 7 mV, on the drawn core**
   (18:05 to 18:23, `signoff sim ... inrange --corner tt,ss_cold --at temp=25 --at level=1,2,3`). tt: balance 5
   met (4/5); balance 15 missed (14..16, not settled). ss_cold: balance 5 missed (overshoot to 9, then 8, 7,
   6); balance 15 missed (still walking, 19 to 22). The auto-zero (attempt 4) did better in range but made
   the loop wander at ss, 25 C with no balance in the range (doc/failures.md 41), which breaks the locked
   leak_at_settled; it is held off until that is understood.

8. **The comparator mended, the auto-zero in use, the hysteresis off in the loop** (2026-12-22, 20:30 to
   21:45, the extracted core). Three changes: the drawn comparator's INP shielded from OUT and EQB
   (doc/failures.md, 43); the inverter's threshold moved to V(B) at 25 C (entry 44); the hysteresis only in
   tester mode (HEN = TMODE, entry 45). The bench now runs 24 waits after the walk. Run with `signoff sim
   signoff/cuewell.toml inrange --corner C --at temp=T --at level=L`, in run folders build/signoff/hg-inr-*.
   - tt, 25 C: met at every level: 4/5 (balance 5), 14/15 (15) and 25/26 (26).
   - ss_cold, 25 C: one code low at every level: 3/4 (balance 5), 13/14 (15) and 24/25 (26). Each is
     settled, error 2.
   - leak_search at ss_cold, 25 C (no test current) rails at 31 again, with 0 % excess: the wander of
     entry 41 is gone.
   Cause of the code at ss, 25 C: each step of PW couples a charge C_jB x 20 mV into B (-1.8 mV), and P2
   restores it while P1 returns it twice into A. After a step up this reads as "down" and after a step down
   as "up", by 2 C_jB x 20 mV a wait, some 8 pA. The loop walks up from reset, so it reverses at the first
   code inside that dead band, one code below the balance, and then toggles there. At tt, 25 C the dead
   band is a fifth to a half of a code.
9. **The step one clock after the auto-zero** (a scratch copy of rtl/search.sv: the decision starts the
   auto-zero, and the code steps as it ends, so that A's own coupling to PW, -C_jA x 20 mV, meets B's,
   +2 C_jB x 20 mV; 21:36 to 21:44, ss_cold, 25 C, the extracted core). Balance 5: 4/5, met. Balances 15 and
   26: not settled, cycling over 13 to 15 and over 22 to 27. A's charge arrives at once; P1's comes as B
   recovers, over milliseconds there, so each step now pushes the loop on in its own direction. Not kept.

Best figure before attempt 11: 2 codes at ss_cold, 25 C (settled one code below the balance at 5, 15 and 26). Two levers remained
(a third, attempt 10, met the row; it waits for the tester bench).
- A longer wait. The dead band, 2 C_jB x 20 mV / T, is 2 pA with a WAIT of 64, about one code at 26 (1.9 pA).
  That is four times the closed-loop benches' time.
- A mirror that restores B within a wait. The mirror's diode carries only the stacks'
junction current plus the test current there, tens of pA, against the matched pair's 300 um2 of gate.

10. **B's kick cancelled: bcomp** (2026-12-23, the extracted core, a branch of the project not merged). Five
    binary-weighted metal caps, the kit's sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield (0.78 fF a unit) with
    m = 1, 2, 4, 8 and 16, from the level-shifted code bits D0..D4 to B, with 5 fF of estimated wire on each
    bit and 3 fF on B. Each step of the code then pushes B up by about what PW's step pulls it down through
    the stacks' junctions (doc/failures.md, 55). A scratch transient of the core at ss_cold, 25 C (code
    stepped 4 to 5, 5 to 7 and 7 to 8, test current 81 pA) put B's kick at -2.3 mV with no caps, +2.7 mV with
    a 2 fF unit, and its null at 0.87 to 0.92 fF a unit.
    - `signoff sim signoff/cuewell.toml inrange --corner C --at temp=T --at level=L`, every corner, 25 and
      125 C, every level (04:30 to 04:48): a one-code toggle at the balance at all 18 points (4/5, 14/15,
      25/26), settled at all 18. At ss_cold, 25 C the loop toggles from the 7th decision (balance 5), the
      21st (15) and, after creeping from 23, the 44th of 50 (26).
    - `.ci/run` on a clean clone of that branch (efbe81b, 04:52, 3054 s): loop_in_range met at all 18 points
      again, but the tester bench stopped at ss_cold (-40 C) with no operating point: gmin and source
      stepping failed on the extracted sense array's inner nodes and ngspice's transient operating point
      repeated through the search's d_cosim until "Too many iterations without convergence", as the power
      bench does there (doc/failures.md, 54). atest_error and tflag_mismatch had no value at ss_cold, so the
      run failed. The caps carry no DC current; why the start fails with them is not found (doc/failures.md,
      55). The caps' own mismatch draws also changed every row's samples: worst pwell_error 8.83 mV against
      6.55 (limit 15); tflag_levels 11 codes at tt against 13.
    - The tester bench started from its sources (uic) with the caps: at ss_cold alone (`signoff sim`, 05:48)
      atest 0.130 mV and 0 mismatches, as before the caps. In `.ci/run` on a clean clone of a second branch
      (caps and uic, fe975e8, 05:53, stopped at 06:32 once the tester runs were in) every corner started,
      but at tt one code's TFLAG differed from the comparator's flag (flag_mismatches 1, against 0) and the
      flag was high at 4 codes (13 before); ff_hot and ss_cold gave the figures of before. So the row
      tflag_mismatch would fail.
    Not kept for now: the caps come back once the tester bench starts at ss_cold with them and the flag's
    mismatch at tt is understood (a sample may fall on an edge of the flag, which TFLAG follows through the
    search's bridges a little later).

11. **Attempt 10's caps, as their capacitance alone: kept** (2026-12-23, the extracted core). The tester bench's
    lost start at ss_cold came from the kit's cap card itself: its metal and via resistors of 1 to 4 ohm put
    inner nodes on B through about 1 S, against B's 1e-12 S (doc/failures.md, 56). ip/bcomp.sp carries the same
    binary-weighted caps (0.7833 fF a unit times the kit's corner factor, m = 1, 2, 4, 8, 16 units, 5 fF of wire
    on each bit and 3 fF on B) as plain capacitors.
    - `signoff sim signoff/cuewell.toml inrange --corner C --at temp=25 --at level=L` (09:44 to 09:49, one
      run folder each): ss_cold, 25 C: 4/5 (balance 5, toggling from the 7th decision), 14/15 (15, from the
      21st), 25/26 (26, creeping over 22 to 26 from the 24th and toggling 25/26 from the 44th of 50); tt, 25 C,
      level 2: 14/15. All met and settled.
    - tester at ss_cold, tt and ff_hot (09:41 to 09:47): started at every corner with no help; atest 0.130,
      0.144 and 0.176 mV, 0 mismatches at each, flag high at 0, 11 and 13 codes.
    - Run ci4 (`.ci/run` on a clean clone of 8b8f837, 11:45, README.md, "Results"): loop_in_range met at all 18
      points, each a one-code toggle at the balance (4/5, 14/15, 25/26), all settled; every other row met,
      with the figures of ci3 but tflag_levels at tt (11 codes, 13 in ci3).

The row is met (run ci4). What the caps leave: the unit (0.78 fF) lies under the null measured at ss_cold,
25 C (0.87 to 0.92 fF), so some 10 to 15 percent of B's kick remains there; the balance at 26 is the slowest to
reach (from the 44th decision of 50, in attempt 10 and here alike), and a balance that moves down or a supply that
moves within a wait were not run here.

## The bench (benches/inrange.py): its method and the runs behind its wait counts

Moved here from the bench's header, as it stood at commit 312097d (2026-12-24):

```
inrange: the closed loop where the monitor decides, with a test current that puts the balance inside 0..31.

On these cards the mirrored currents never balance inside 0..31, so without help the loop rails at code 31.
This bench sinks a test current from SNSB (monitor.TEST_SOURCE, never part of the IP) sized at this corner
and temperature so that the balance falls at code TARGET[level] (lower, middle and upper third, and codes 10
and 20 between them), then runs the whole IP (ip/cuewell.sp, the search through d_cosim) from reset and
judges where it settles.

  1. calibration  .dc of the core at codes t-1 and t of the target t, A held at V(B), no test current:
                  inet0(c) = I(P1) - I(N1)
  2. the current  itest = |inet0(t-1) inet0(t)|^0.5 / 2: P1 mirrors twice what B sinks, so the balance falls
                  near codes t-1 and t; corrected (at most twice, by the same rule on the same two codes with
                  itest) until the sign changes between t-1 and t
  3. balance      the same .dc with itest over codes t-3..t+3: balance_code = the first code there where
                  I(P1) >= I(N1), when the window's first code is below the balance (or is code 0); else the
                  same over all 32 codes (32 if none). The codes below the window are not swept: a balance
                  there would hold the loop below the window and fail its row, not pass it. Every .dc point of
                  the whole core ends in gmin stepping (about 0.5 s), so steps 1 to 3 look at a few codes.
  4. loop         cuewell from reset (RST_N low to 100 us) for TARGET + EXTRA waits; the code after each
                  decision is read; settled = the codes after the last 4 decisions span one code at most
                  (with a ripple, the last 14: one beat of its edges against the decisions).
                  EXTRA = 24 at 25 C: at ss, 25 C the mirror's diode node B, pushed down 1.8 mV by each step
                  of PW while the loop walks up, takes some 20 waits to recover, and the loop creeps the last
                  codes only as it does (doc/failures.md). EXTRA = 8 at 125 C, where the leakage is about 100
                  times larger and B recovers within a wait: there every corner and level toggled at the
                  balance from its first arrival (clean-clone CI run of 7718d78, 24 waits after the walk)
                  EXTRA = 8 at tt and ff at 25 C too, where the leakage is larger than at ss: there every level
                  toggled at the balance from its first arrival with 24 waits after the walk (levels 1 to 3 in
                  the clean-clone run ci5 of ce5d7ea; levels 4 and 5 at tt, 2026-12-23 13:21; the ripple row at
                  tt from the 16th decision, 15:26); 24 stay at ss, 25 C alone (process from SIGNOFF_PROCESS)
  5. moving       with to = a lower level (bench follow sets level = 3, to = 2): a second test current, itest_to, is
                  sized as in steps 2 and 3 for TARGET[to], and the source moves from itest to itest_to (a tanh
                  step of 10 us) half a wait after TARGET + EXTRA_UP waits; the loop then runs TARGET -
                  TARGET[to] + EXTRA_DOWN waits more and is judged on the decisions after the move, against
                  the new balance. EXTRA_UP = 8 and EXTRA_DOWN = 12 at 25 C, from runs with 24 each (inrange,
                  tt, ss_cold and ff_hot at 25 C, 2026-12-23 13:29 to 13:38, on 2e78d33 with this bench): at tt
                  and ff_hot the loop toggled at the balance from its first arrival, up (25/26) and down
                  (14/15); at ss_cold it came within 1 code of 26 on the 32nd decision but toggled 24/25 until
                  the 43rd (B's recovery, as in step 4), and after the move it reached 15 on the 11th
                  decision, toggled 15/16 and then 14/15 from the 17th. With EXTRA_UP = 8 the balance moves
                  once the loop has reached the upper balance at every corner (at ss_cold toggling 24/25);
                  waiting there for the 25/26 toggle would cost 11 waits more at every corner. EXTRA_DOWN = 12
                  keeps the last 4 decisions clear of ss_cold's change from 15/16 to 14/15, whose 4 decisions
                  together span 2 codes: with 8 they would fall on it. Runs with these counts (follow, 13:53
                  to 13:59, on dde2bd1): 22 decisions after the move; 14/15 from the 11th at tt and ff_hot,
                  from the 15th at ss_cold.
                  With ripple (mV, the row's parameter) VDD carries a +-ripple square wave at 1.1 kHz in the loop,
                  and the judged decisions are one beat of its edges against the waits (14), not 4.
Printed: itest, balance_code, settled (1/0), settled_code (the lower one), settled_toggle, error_codes (the
settled code farthest from the balance, in codes; over the judged decisions if the loop did not settle).
With to set, the same four figures with the suffix _up judge the decisions before the move against the first
balance (printed only; that balance_code comes from the two codes of the sizing, step 2, when their sign
changes), then itest_to, balance_code_to, and settled, settled_code, settled_toggle and
error_codes judge the decisions after the move against the new balance.
Exits non-zero only when a simulation fails.
```
