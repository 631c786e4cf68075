# The in-range loop's lean of a code (study)

What was seen: with the balance placed just above a code boundary (a test current of the bench's choosing, not the
rows' sizing), the in-range loop at ss_cold, 25 C toggles one code below the static trip's toggle. Runs pl_ss_9 and
pl_ss_16 (bench inrange, parameters target, itest and probe, ss_cold, 25 C, 2026-12-24 05:08 and 05:10): itest
55.25 pA puts the balance at 9 (inet(8) = -0.2 of a step) and the loop toggles 7/8 from the walk's end to the last
of 33 decisions (error_codes 2); itest 29.59 pA puts it at 16 and the loop toggles 14/15 after the walk, touching
16 once near the end (error_codes 2). At 23 (itest 17.23 pA, run pl_ss_23, 05:11) it toggles 21/22 for a dozen
decisions and then creeps to 22/23 (error_codes 1). The probe prints V(A) - V(B) where the synchroniser takes the
flag: at code 8 of pl_ss_9 it reads -2.33 mV at every decision, above the comparator's static trip there (-2.74 mV,
run ln_ss_b), so the flag says "down" where a .dc of the core with A free says "up". At tt, 25 C the same shows
with inet 0.1 of a step below zero at the code under the balance (runs pl_tt_7, pl_tt_16, pl_tt_27, 05:14 to
05:18): balances 7, 16 and 27 give toggles 5/6, 14/15 and 25/26 (error_codes 2). The rows' own balances (sized to
the middle of a step) toggle at the static trip: run pr_tt (tt, 25 C, levels 1, 2, 3 with probe, 04:57) toggles
4/5, 14/15 and 25/26 with every decision's flag equal to the static flag.

## How the lean is measured (bench lean)

benches/lean.py finds, at a code c, the test current that balances inet(c) = I(P1) - I(N1) with A held at B, and
one code's step of inet there; the comparator's static trip v_trip (A held at B + v); and, from transients that
step the code as the search does (the step, EQ and BOOST for one clock, then 13 clocks of integration), the value
of inet(c) at which V(A) - V(B) at the synchroniser's sample meets v_trip. That threshold less the static one is
the lean, in fractions of a step: -0.4 says that a balance within 0.4 of a step above the boundary between c - 1
and c is decided as if it lay below it. Cases: up (entered from c - 1, as the upper code of a toggle), down
(entered from c + 1), az (no step), nb and nbd (up and down with BOOST held low), eq2 and eq2d (EQ two clocks, so
that BOOST ends inside the auto-zero), kb0, kb2 (bcomp's caps scaled by 0 and 2); the row parameters kb, cb and ca
scale bcomp, add a capacitor at B, add one at A. "tail" is the sense array alone, A and B held, PW stepped by one
code: the charge that the stacks draw from B (twice, as P1 mirrors it) less what the singles draw from A,
beyond their rest, between the release and the sample, as a share of one step over the same time.

## What the runs show

Leans in fractions of a step (bench lean, 25 C, 2026-12-24; runs ln_ss_b at 05:00 and ln_tt_b at 05:02; the
comparator as drawn now, INP to OUT 0.12 fF):

| corner, code | step (pA) | v_az - v_trip (mV) | up | down | az | nb | nbd | eq2 | eq2d | tail up | tail down |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold 8 | 12.1 | 0.42 | -0.44 | +0.11 | -0.04 | -0.35 | +0.21 | -0.38 | +0.17 | -0.45 | +0.40 |
| ss_cold 15 | 5.5 | 0.24 | -0.42 | +0.08 | -0.00 | -0.30 | +0.18 | -0.39 | +0.10 | -0.61 | +0.50 |
| ss_cold 22 | 2.8 | 0.08 | -0.34 | +0.09 | +0.07 | -0.24 | +0.21 | -0.36 | +0.05 | -0.73 | +0.58 |
| tt 6 | 102 | 1.21 | -0.11 | +0.03 | -0.02 | -0.09 | +0.06 | -0.07 | +0.07 | -0.06 | +0.07 |
| tt 15 | 41 | 0.96 | -0.22 | +0.05 | -0.04 | -0.19 | +0.10 | -0.17 | +0.12 | -0.16 | +0.16 |
| tt 26 | 16 | 0.74 | -0.33 | -0.00 | -0.08 | -0.27 | +0.06 | -0.27 | +0.07 | -0.30 | +0.28 |

- **The comparator and its auto-zero are not the cause.** With no step (az) the lean is -0.08 to +0.07 of a
  step: the auto-zero's point lies 0.08 to 1.2 mV above the static trip, and the release moves A - B by -0.18 to
  -0.27 mV, a few hundredths of a step even at ss_cold, 22 (1.4 mV a step there).
- **The lean follows the direction of entry.** Entered from below, every code leans low (-0.11 to -0.44);
  entered from above, it leans high or not at all (-0.00 to +0.11). A loop that walks up to the balance therefore
  toggles a code low when the balance lies less than the lean above a boundary, which is what pl_ss_9 and
  pl_ss_16 show.
- **Most of the direction's part is the stacks' lag.** The sense array alone, A and B held (tail), shows it: after
  PW steps down by one code the stacks draw more from B than at rest, and keep doing so for the whole wait. At ss,
  code 8, the extra current is 4.7 pA 5 us after the step (the stacks' rest current is 11.4 pA), 3.7 pA at 100 us
  and 1.7 pA at 430 us (ln_ss_b, tail8_up): the stacks' middle node follows PW through its junction and then
  settles through the off devices' own pA, with a time constant of about 0.4 ms at code 8, 0.7 ms at 15 and 1.3
  ms at 22 at ss, 25 C (from the extra current at 5 and 430 us). The tail's share of a step has the sign of the
  lean without BOOST (nb, nbd) in every case and is of its size or larger: -0.45 to -0.73 (up) and +0.40 to
  +0.58 (down) at ss, -0.06 to -0.30 and +0.07 to +0.28 at tt. bcomp's kick (B lifted by 0.4 to 0.6 mV at the
  end of EQ at ss, over the junction's kick alone) takes back part of it.
- **The lag adds up over a walk.** Sequences (run ln_ss_seq, ss_cold, 25 C, 05:17): after five steps up the
  decision at c leans -0.75 (code 8) and -1.24 (code 15) of a step; toggling c - 1 / c for five waits, -0.25 to
  -0.27 at c (and +0.03 to +0.07 at c toggling c / c + 1); one wait held after the step, -0.25 to -0.32. A walk up
  thus stops a code or more low and creeps up as the lag settles, as pl_ss_23 does.
- **The middle node, measured.** One stack alone (scratch deck mid8, the drawn array's first stack, ss_cold,
  25 C, A and B held at code 8's point, PW stepped from code 7's value to code 8's in 2 us): the middle node sits
  at 47.14 mV and its .dc value at the new PW is 47.31 mV (it hardly depends on PW), but the step pulls it to 36.5
  mV (0.53 of PW's 20 mV, through its junction), and it climbs back with a time constant of about 0.5 ms (38.5 mV
  at 100 us, 42.7 at 400 us, 46.7 at 1.4 ms). Meanwhile the array's current at B is 16.2 pA 3 us after the step
  against 12.7 pA before it and 11.4 pA at the new code's rest: a step meant to lower it by 10 % raises it by 28 %
  first.
- **BOOST adds about -0.1 of a step at ss_cold and -0.02 to -0.06 at tt, in both directions** (up against nb,
  down against nbd). BOOST falls with EQ, and the buffer, at the keep bias again, lets PW dip by 30 mV just after
  the release and recover within about 50 us (ln_ss_b, tr8_up_0: PW -159.6 mV before the release, -190.0 mV
  5 us after it, -159.7 mV 50 us after it). A - B jumps by -8 mV there and recovers within the window; what is left is the
  stacks' lag after that dip. The dip is the buffer's (its bias switched down by 8 at once).

## Attempts

1. **EQ held for two clocks, so that BOOST ends inside the auto-zero** (cases eq2, eq2d; runs ln_ss_b, ln_tt_b).
   PW's dip is then mostly over at the release (PW moves 0.9 mV across it, 0.3 mV in the window), but the lean
   is within 0.06 of a step of the one-clock cases (ss 8: -0.38 against -0.44; ss 22: -0.36 against -0.34),
   and the window is a clock shorter. Not kept: the dip acts through the stacks' lag, which the auto-zero does
   not see.
2. **bcomp scaled** (cases kb0, kb2 in ln_ss22 at 04:57, with the earlier layout, and ln_tt_b; kb = 1.5 for every
   case in ln_ss_kb15, 05:04). At ss, 22: up -1.11 (kb 0), -0.42 (1), +0.42 (2). With kb 1.5 at ss: up -0.25,
   -0.12, +0.07 and down -0.08, -0.22, -0.32 at codes 8, 15, 22. bcomp's charge is the same at every code, while
   the stacks' lag is a share of a step that changes little with the code, so a scale that cancels one code
   over-cancels another: 1.5 moves the worst lean from -0.44 (up, code 8) to -0.32 (down, code 22). At tt the
   scale moves the lean little (code 6: -0.15, -0.11, -0.07 at kb 0, 1, 2). Not kept; kb 1.5 is not a count of
   the kit's 0.78 fF unit either.
3. **2 pF more at B** (row parameter cb, run ln_ss_cb2, 05:10): up -0.36, -0.31, -0.24 and down +0.09, +0.10,
   +0.15 at ss 8, 15, 22. A fifth less, not a mend: B's own swing is not the main path.
4. **0.85 pF more at A** (row parameter ca, run ln_ss_ca, 05:14), so that A integrates with twice B's weight as
   P1 mirrors twice: code 8 up -0.60, down +0.14, az -0.10. Worse: A's signal per step halves (2.9 against
   6.0 mV) and the lag's share does not.
5. **10 fF from each stack's middle node to VSS** (row parameter cmid, a study of the cause; runs ln_ss_cmid at
   05:23 and ln_ss_cmid_seq at 05:32, ss_cold, 25 C). The middle node's share of PW's step falls, and so does the
   lean after one step: up -0.31, -0.25, -0.12 and down +0.02, -0.00, -0.00 at codes 8, 15, 22 (tail -0.26 to
   -0.32); toggling, -0.19 at c (codes 8 and 15). After a walk of five steps up it is still -0.70 and -0.94: the
   capacitor spreads the same charge (the junction's share of each step) over a longer time, and steps that follow
   each other add it up. Not a mend, and not in the comparator: a change of the drawn sense array that only
   halves the single step.
6. **The comparator's OUT column beside INP's** (a layout met on the way: INP to OUT 0.42 fF; run ln_ss22):
   ss 22, up -0.42 against -0.34 with the column moved away (0.12 fF, ln_ss_b). OUT's edge in the window adds
   to the lean; the layout keeps it away (doc/failures.md).

## The rows on the comparator as drawn now

The comparator's redrawn layout (the sink beside IB's diode, OUT and EQB in the last columns) was run through the
in-range rows, one corner at a time (2026-12-24, inrange with ripple 0 so that only the rows' loops run):
loop_in_range and its settled row, levels 1, 2, 3 at 25 and 125 C: met at every corner (runs rw_tt 05:26,
rw_ss 05:21, rw_ff 05:36, rw_tt125 05:35, rw_ss125 05:38; error_codes 1 and settled 1 in each, toggling one
code below the balance and the balance); loop_in_range_levels, levels 4 and 5 at tt and ss_cold, 25 C: met
(rw_tt, rw_ss); loop_follows_down, 25 C: met at tt and ss_cold (fw_tt 05:33, fw_ss 05:29: toggling 14/15 after
the move to 15).

## Where it stands

The lean's cause is the sense array's response to a step of PW: the stacks' middle node, coupled to PW by its
junction, settles over 0.4 to 1.3 ms at ss, 25 C, so the stacks' current seen in the wait after a step is not
their static current at the new code; the decision then leans against the direction of the step by up to 0.44
of a step at ss_cold, 25 C and 0.33 at tt, 25 C. BOOST's release dip of PW adds about 0.1 at ss_cold. Neither is
in the comparator. A mend at the cause is in the sense array: the middle node's DC value does not move with PW, so
whatever couples it to PW (its junction, 0.53 of the step) makes the lag; a capacitor to VSS only spreads the
same charge (C_j x 20 mV a stack) over a longer time, and a cancelling charge must come from a node that steps
against PW, per stack. A decision that waits out the lag needs waits of several ms at ss, 25 C. For the dip, the
mend is in the buffer's change of bias. None was made here. The rows' own levels are met (their sized balances lie mid-step); balances within 0.1
to 0.44 of a step above a boundary at ss_cold and tt, 25 C, are decided a code low.
