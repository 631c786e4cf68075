# The in-range loop's lean of a code (study)

What is seen: with the balance placed just above a code boundary (a test current of the bench's choosing, not the
rows' sizing), the in-range loop toggles one code below the static trip's toggle at ss_cold and at tt, 25 C. On the
design with the low-power buffer (keep and boost), bench inrange with parameters target, itest and probe,
2026-12-24:

| run (start) | corner, 25 C | itest (pA) | inet at the code below, of a step | balance | toggles (last decisions) | error_codes |
|---|---|---|---|---|---|---|
| pl_ss_9 (06:34) | ss_cold | 55.48 | -0.2 at 8 | 9 | 7/8 from the walk's end to the last of 33 | 2 |
| pl_ss_16 (06:37) | ss_cold | 29.69 | -0.2 at 15 | 16 | 14/15, touching 16 every fourth decision near the end | 2 |
| pl_ss_23 (06:42) | ss_cold | 17.31 | -0.2 at 22 | 23 | 20/21, then 21/22 to the end (47 decisions) | 2 |
| pl_tt_7 (06:32) | tt | 523.9 | -0.1 at 6 | 7 | 5/6 | 2 |
| pl_tt_16 (06:40) | tt | 262.9 | -0.1 at 15 | 16 | 14/15 | 2 |
| pl_tt_27 (06:43) | tt | 134.9 | -0.1 at 26 | 27 | 25/26 | 2 |

The test currents come from bench lean's balance at the code below (run ln_ss_c, ln_tt_c: itest_bal less the stated
share of a step over inet's slope in itest, 2.09 to 2.14). The probe prints V(A) - V(B) where the synchroniser's
first flop takes the flag, and the comparator's static trip at that code (A held at B + v, the flag at VDD/2): at
code 8 of pl_ss_9 A - B reads -2.07 to -2.36 mV at each of the last four decisions, 0.37 to 0.67 mV above the trip
there (-2.73 mV), so the flag says "down" where a .dc of the core with A free says "up"; at code 6 of pl_tt_7, 1.9
to 2.4 mV above the trip; at code 22 of pl_ss_23 the margin falls from +1.26 to +0.02 mV over its last 17 decisions
(the loop creeps up as the stacks settle: see "The lag adds up over a walk"). The same study on the interim buffer
(runs pl_ss_9, pl_ss_16, pl_ss_23, pl_tt_7 to pl_tt_27 of 05:08 to 05:18) gave the same toggles, except pl_ss_23,
which crept to 22/23 within its run then.

The rows' own balances (sized to the middle of a step) toggle at the static trip with every decision's flag equal
to the static flag after the walk: runs pr_tt_d (tt, 06:23) and pr_ss_c (ss_cold, 06:22), 25 C, levels 1, 2, 3 with
probe:

| run | level, balance | decisions after the walk | A - B less the trip at the lower code / the balance (mV, last decisions) |
|---|---|---|---|
| pr_tt_d | 1, 5 | 4/5 | -16.2 to -20.2 / +20.4 to +20.6 |
| pr_tt_d | 2, 15 | 14/15 | -5.2 to -10.7 / +10.9 to +12.3 |
| pr_tt_d | 3, 26 | 25/26 | -0.9 to -3.9 / +4.7 to +6.9 |
| pr_ss_c | 1, 5 | 4, 3, 4, then 4/5 | -3.2 to -3.6 / +7.4 to +7.8 |
| pr_ss_c | 2, 15 | 12/13, 13/14 (four times), then 14/15 from the 24th decision | -1.1 to -1.4 / +2.0 to +2.3 |
| pr_ss_c | 3, 26 | 22/23, 23/24, 24/25 (13 decisions), then 25/26 from the 45th | -0.38 to -0.44 / +0.91 to +1.03 |

(The last eight decisions of each run; the trip at the toggle's codes is -2.66 to -2.85 mV.) At tt every decision
after the walk reads the static flag. At ss_cold the walk up first stops low: the flag is high at a code below the
balance for 1 (level 1, code 4), 4 (level 2, codes 13 and 14) and 6 decisions (level 3, code 25, at A - B 1.25 mV
above the trip falling to 0.05 mV), and once the loop holds the balance's toggle, the lower code keeps less than
half a step's margin (a step moves A - B at the sample by 2.8 mV at code 15 and 1.3 mV at 22 there: gain_mv of
ln_ss_c). The lean is there, inside the step; the rows are met because their balances lie mid-step. PW at each
sample lies 0.05 to 0.2 mV below its rest at that code (the .dc of bench lean at ss_cold) in every run: the end of
the boost's fall is almost over by then, and the release dip of the interim buffer is gone.

## How the lean is measured (bench lean)

benches/lean.py finds, at a code c, the test current that balances inet(c) = I(P1) - I(N1) with A held at B, and
one code's step of inet there; the comparator's static trip v_trip (A held at B + v); and, from transients that
step the code as the search does (the step, EQ and BOOST for one clock, then 13 clocks of integration), the value
of inet(c) at which V(A) - V(B) at the synchroniser's sample meets v_trip. That threshold less the static one is
the lean, in fractions of a step: -0.4 says that a balance within 0.4 of a step above the boundary between c - 1
and c is decided as if it lay below it. Cases: up (entered from c - 1, as the upper code of a toggle), down
(entered from c + 1), az (no step), eq2 and eq2d (EQ two clocks, so that BOOST ends inside the auto-zero), bh and
bhd (up and down with BOOST held high from the step to past the sample: no end of a boost in the window), nb and
nbd (BOOST held low; with the low-power buffer these no longer say what BOOST adds: in keep PW slews at about 1
mV/us and is still 16 mV from its new value at the release, so they are not used), and sequences (walk, tog_up,
tog_down, hold, tog_hold). Study parameters: kb, cb, ca and cmid (as before), mcomp (the stacks' middle nodes
joined, with binary-weighted caps of mcomp farads a unit from the level-shifted code bits to them: the mend studied
below) and cy (the side of the buffer's XCY in um, 4.75 as drawn). "tail" is the sense array alone, A and B held,
PW stepped by one code: the charge that the stacks draw from B (twice, as P1 mirrors it) less what the singles draw
from A, beyond their rest, between the release and the sample, as a share of one step over the same time.

## What the runs show

Leans in fractions of a step, on the design with the low-power buffer (bench lean, 25 C, 2026-12-24; runs ln_ss_c,
ss_cold, 06:07 to 06:12, and ln_tt_c, tt, 06:07 to 06:14):

| corner, code | step (pA) | v_az - v_trip (mV) | up | down | az | eq2 | eq2d | tail up | tail down |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold 8 | 12.2 | 0.45 | -0.46 | +0.09 | -0.04 | -0.54 | +0.03 | -0.45 | +0.39 |
| ss_cold 15 | 5.6 | 0.27 | -0.47 | +0.05 | -0.01 | -0.65 | -0.08 | -0.61 | +0.50 |
| ss_cold 22 | 2.8 | 0.12 | -0.47 | +0.03 | +0.08 | -0.84 | -0.29 | -0.74 | +0.59 |
| tt 6 | 102 | 1.24 | -0.14 | +0.01 | -0.02 | -0.13 | -0.00 | -0.06 | +0.07 |
| tt 15 | 41 | 0.99 | -0.25 | +0.03 | -0.04 | -0.28 | +0.01 | -0.16 | +0.16 |
| tt 26 | 16 | 0.77 | -0.37 | -0.04 | -0.08 | -0.46 | -0.11 | -0.30 | +0.28 |

With the interim buffer (runs ln_ss_b and ln_tt_b, 05:00 and 05:02) the same cases read up -0.44, -0.42, -0.34 and
down +0.11, +0.08, +0.09 at ss_cold 8, 15, 22, and up -0.11, -0.22, -0.33 at tt 6, 15, 26: the low-power buffer
leaves the lean as it was, 0.02 to 0.13 of a step larger entered from below.

- **The comparator and its auto-zero are not the cause.** With no step (az) the lean is -0.08 to +0.08 of a step:
  the auto-zero's point lies 0.12 to 1.24 mV above the static trip, and the release moves A - B by -0.06 to -0.29
  mV.
- **The lean follows the direction of entry.** Entered from below, every code leans low (-0.14 to -0.47); entered
  from above, it leans high or hardly (-0.04 to +0.09). A loop that walks up to the balance therefore toggles a
  code low when the balance lies less than the lean above a boundary, which is what the pl_ runs show.
- **Most of it is the stacks' lag, as before.** The sense array alone (tail) gives -0.45 to -0.74 of a step (up)
  and +0.39 to +0.59 (down) at ss_cold and -0.06 to -0.30, +0.07 to +0.28 at tt, the same figures as on the interim
  buffer (the sense array did not change): after PW steps down the stacks' middle node, coupled to PW by its
  junction (0.53 of the step), settles over 0.4 to 1.3 ms at ss, 25 C, and the stacks draw more than at either
  code's rest for the whole wait (the middle node measured: 36.5 mV 3 us after a step of 20 mV, 47.3 mV at rest,
  38.5 mV at 100 us, 42.7 at 400 us; scratch deck mid8 of the earlier study).
- **The release dip is gone; the end of a boost now pulls PW slowly.** With the interim buffer PW dipped 30 mV
  within 5 us of the release and recovered in about 50 us. With the low-power buffer PW moves by -0.02 to +0.31 mV
  across the release (pw_jump, cases up and down, every code, ss_cold and tt), but the end of the boost, 30.5 us
  after the step, starts a slower fall: at ss_cold, code 15, entered from below, PW is -299.2 mV at the release,
  -302.2 mV 87 us after the step (-302.9 mV at 79 us at tt), and back to -298.9 mV at the sample (rest -298.8 mV);
  the same in both directions and at every code (tr15_up_0, tr15_down_0, tr22_up_0 of ln_ss_c and ln_tt_c). A 3 mV
  dip in the window's first 300 us acts through the same junctions (a seventh of a step). With BOOST held high past
  the sample (cases bh, bhd, run ln_ss_bh, ss_cold, 06:49 to 06:53) the lean is -0.41, -0.36, -0.27 (up) and +0.14,
  +0.13, +0.17 (down) at codes 8, 15, 22: the end of the boost adds -0.05, -0.11, -0.20 (up) and -0.05, -0.08,
  -0.14 (down), in both directions and more where a step's current is smaller. It is the buffer's: the design
  notes' XCY takes o1a's charge at the end of a boost, and what is left moves PW by a few mV over the next 100 us
  ("buffer", doc/design.md).
- **EQ for two clocks is worse now** (eq2: -0.54 to -0.84 at ss_cold against -0.46 to -0.47 with one): BOOST still
  ends after one clock, the dip now falls in the window's first part either way, and the window is a clock shorter.
- **The lag adds up over a walk.** Sequences (run ln_ss_seq_c, ss_cold, 25 C, 06:53 to 06:56): after five steps up
  the decision at c leans -0.76 (code 8) and -1.25 (code 15) of a step; toggling c - 1 / c for five waits, -0.27
  and -0.30 at c (the interim buffer's: -0.75, -1.24, -0.25, -0.27). A walk up thus stops a code or more low and
  creeps up as the lag settles, as pl_ss_23 and the rows at ss_cold (pr_ss_c) do.

## Attempts

Attempts 1 to 6 were made on the interim buffer (class-A bias switched down by 8 at the end of a boost).

1. **EQ held for two clocks, so that BOOST ends inside the auto-zero** (cases eq2, eq2d; runs ln_ss_b, ln_tt_b).
   PW's dip was then mostly over at the release, but the lean was within 0.06 of a step of the one-clock cases (ss
   8: -0.38 against -0.44; ss 22: -0.36 against -0.34), and the window a clock shorter. Not kept; with the
   low-power buffer it is worse (above).
2. **bcomp scaled** (cases kb0, kb2; kb 1.5 for every case in ln_ss_kb15, 05:04). At ss, 22: up -1.11 (kb 0), -0.42
   (1), +0.42 (2). With kb 1.5 at ss: up -0.25, -0.12, +0.07 and down -0.08, -0.22, -0.32 at codes 8, 15, 22.
   bcomp's charge is the same at every code while the lag's share of a step changes with the code, so a scale that
   cancels one code over-cancels another. Not kept; kb 1.5 is not a count of the kit's 0.78 fF unit.
3. **2 pF more at B** (ln_ss_cb2, 05:10): up -0.36, -0.31, -0.24 and down +0.09, +0.10, +0.15 at ss 8, 15, 22. A
   fifth less, not a mend: B's own swing is not the main path.
4. **0.85 pF more at A** (ln_ss_ca, 05:14): code 8 up -0.60, down +0.14. Worse: A's signal per step halves.
5. **10 fF from each stack's middle node to VSS** (ln_ss_cmid 05:23, ln_ss_cmid_seq 05:32). Up -0.31, -0.25, -0.12
   after one step, but -0.70 and -0.94 after a walk of five steps up (against -0.75 and -1.24): the capacitor
   spreads the same charge (the junction's share of each step) over a longer time.
6. **The comparator's OUT column beside INP's** (INP to OUT 0.42 fF; ln_ss22): ss 22 up -0.42 against -0.34. The
   layout keeps it away (doc/failures.md).

On the design with the low-power buffer (ss_cold, 25 C, 2026-12-24):

7. **The stacks' middle nodes joined, with the middle node's charge cancelled from the code bits** (study parameter
   mcomp; run ln_ss_mc1, 06:14 to 06:19, cases up and down, mcomp 0.78 fF, one unit of the kit's
   cap_vpp_01p8x01p8_m1m2_noshield). The cause is a charge: each step of PW takes C_j x 20 mV through the 30 middle
   diffusions' junctions (about 100 fF together, area and gate-edge sidewall at the middle node's bias), and the
   middle node's DC value does not move with PW, so all of it must come back through the off devices. bcomp already
   answers the same charge at B with the level-shifted bits (2.57 V at ss_cold, a step of the code moves their
   weighted sum by one unit). Joined into one node, the 30 middle nodes take a second such ladder, 1, 2, 4, 8 and
   16 units from D0..D4: 100 fF x 20 mV / 2.57 V = 0.78 fF a unit, one kit unit. Result: the tail falls from -0.45,
   -0.61, -0.74 to -0.10, -0.08, -0.06 (up) and from +0.39, +0.50, +0.59 to +0.09, +0.08, +0.06 (down) at codes 8,
   15, 22; the lean up from -0.46, -0.47, -0.47 to -0.26, -0.23, -0.12, and down from +0.09, +0.05, +0.03 to -0.08,
   -0.16, -0.23. With BOOST held past the sample as well (cases bh, bhd, run ln_ss_mc1bh, 06:19 to 06:23): up
   -0.19, -0.09, +0.07 and down -0.03, -0.03, -0.02. What mcomp leaves is the end of the boost's pull on PW, which
   grows with the code (its share -0.06, -0.14, -0.19 up and -0.05, -0.13, -0.21 down), and the rest of the tail.
   Over a walk the ladder matters most, since it answers each step's charge as the step comes (run ln_ss_mc1_seq,
   06:52 to 06:56): after five steps up -0.32 and -0.32 at codes 8 and 15 (against -0.76 and -1.25), toggling -0.17
   and -0.14 (against -0.27 and -0.30). In the loop (bench inrange with the same parameter, ss_cold, 25 C): the
   placed balance 9 toggles 7/8 for six decisions and then 8/9 to the end (run pl_ss_9_mc, 06:53, error_codes 1,
   against 7/8 throughout in pl_ss_9); balance 16 toggles 14/15 for four decisions, then 15/16 with 14 twice
   (pl_ss_16_mc, 06:56, error_codes 1, against 14/15 in pl_ss_16); balance 23 toggles 21/22 for four decisions,
   then 22/23 with 21 three times (pl_ss_23_mc, 06:59, error_codes 2, against 21/22 to the end in pl_ss_23). The
   rows' balances at ss_cold, levels 1, 2, 3, walk straight to the balance and toggle 4/5, 14/15 and 25/26 from the
   first decision there (run rw_ss_mc, 06:56 to 07:01, settled 1, error_codes 1 each, against the early stops of
   pr_ss_c), and the follow row's case at ss_cold (balance 26, then 15) toggles 25/26 and then 14/15 (run fw_ss_mc,
   07:04 to 07:07, error_codes 1, settled 1). At tt, 25 C (run ln_tt_mc1, 07:01 to 07:05, codes 6, 15, 26) the unit
   nulls the lag (tail -0.005, +0.007, +0.048 up), and the lean reads -0.07, -0.10, -0.11 up and -0.06, -0.14,
   -0.31 down: what is left leans low in both directions and grows with the code, the end of the boost's part
   (about -0.2 of a step at 26, where PW falls 3.5 mV after the boost at tt). Not kept: it is a change of the drawn
   sense array and of the core. The middle diffusion is uncontacted now (0.21 um, minimum poly spacing); joining
   the 30 middle nodes needs a contact on each (0.29 um between the gates, or a contacted tab beyond the gates'
   ends), which moves the stacks' junction area, and so the composition (rho k, the sense_ratio row's units), and
   the sense array and bcomp gain a port (the joined middle node) that ip/cuewell_core.sp must wire. The figures
   above are the extracted array with its 30 middle nodes joined in the netlist and ideal caps; the contacted
   layout, its extraction and the rows on it are not made.
8. **The buffer's XCY at 25 C** (study parameter cy; run ln_ss_cy4, 06:49 to 06:53, cases up and down, XCY 4.2 um
   square, about 37 fF against 48). At ss_cold, 25 C, 48 fF takes more than o1a's charge at the end of a boost: PW
   falls 2.9 mV below its rest 60 us after the boost (code 8, entered from below: -162.35 mV at 87 us after the
   step, rest -158.98). With 37 fF the fall is about 1.0 mV at codes 8, 15 and 22 (-159.99 mV at 75 us at code 8),
   and the lean up reads -0.40, -0.39, -0.37 and down +0.16, +0.12, +0.09 at codes 8, 15, 22 (against -0.46, -0.47,
   -0.47 and +0.09, +0.05, +0.03): about what BOOST held high gives (ln_ss_bh), so the end of the boost's share is
   then mostly gone at 8 and halved at 22. Not changed: XCY's size was set by the settling rows at ss_cold, -40 C,
   and ff_hot (34 fF left PW 5.6 mV high there, "buffer" in doc/design.md), which were not rerun with 37 fF; o1a's
   fall grows with temperature, so a fixed XCY cancels at one temperature. It does not touch the stacks' lag, which
   is most of the lean.
9. **Both: the middle nodes' ladder and XCY at 37 fF** (study parameters mcomp 0.78 fF and cy 4.2; runs ln_ss_mccy,
   ss_cold, 07:08 to 07:12, and ln_tt_mccy, tt, 07:12 to 07:16, cases up and down, 25 C). ss_cold, codes 8, 15, 22:
   up -0.19, -0.14, -0.03, down -0.01, -0.06, -0.12; tt, codes 6, 15, 26: up -0.04, -0.05, -0.03, down -0.03,
   -0.09, -0.25. PW's fall after the boost is 0.6 to 0.7 mV at ss_cold and 0.8 to 1.2 mV at tt (from the release to
   its lowest, against 3.4 to 3.7 mV at tt with 48 fF). What is left is within a fifth of a step but at tt, 26,
   entered from above (-0.25), where the ladder over-cancels the lag (tail +0.05 up, -0.05 down) and a step's
   current is least. A study only, as attempts 7 and 8; the rows with mcomp alone stay met at tt too (levels 1, 2,
   3 toggle 4/5, 14/15, 25/26 straight after the walk, run rw_tt_mc, 07:10 to 07:14) and at 125 C (level 2 at tt,
   ff_hot and ss_cold: 14/15, run rw125_mc, 07:19 to 07:22), and the follow row's case at ss_cold is met on the
   design as it is (run fw_ss_c, 07:07 to 07:10: 24/25 before the move, 15/16 for eight decisions and then 14/15
   after it, error_codes 1, settled 1).

## Where it stands

On the design with the low-power buffer the lean is as it was. A code entered from below is decided as if the
balance lay lower by up to 0.47 of a step at ss_cold, 25 C (0.46 to 0.47 at codes 8, 15, 22) and 0.14 to 0.37 at
tt, 25 C (codes 6, 15, 26); entered from above, -0.04 to +0.09. After a walk of five steps up it reaches -0.76 and
-1.25 at ss_cold (codes 8 and 15). In the loop this shows at ss_cold as a walk up that stops one or two codes low
and creeps to the balance, and as a toggle a code low for balances placed up to 0.2 (ss_cold) or 0.1 (tt) of a step
above a boundary; the rows' own balances, mid-step, are met at tt and ss_cold (pr_tt_d, pr_ss_c), with the lower
code's margin at ss_cold down to 0.4 mV.

Its cause is the sense array's response to a step of PW: the stacks' middle node, coupled to PW by its junction
(0.53 of each step) and not moved by PW at DC, settles over 0.4 to 1.3 ms at ss, 25 C (tail: -0.45 to -0.74 of a
step at ss_cold, -0.06 to -0.30 at tt). The release dip of the interim buffer is gone (PW moves by less than 0.3 mV
across the release); what the buffer still adds is a fall of PW of about 3 mV in the 60 us after each boost, back
by the sample, worth -0.05 to -0.20 of a step at ss_cold (ln_ss_bh), from XCY taking more than o1a's charge at 25 C
(about 37 fF nulls it there: attempt 8).

What removes most of it, in study form only (attempt 7): the 30 middle nodes joined and given a binary ladder of
caps from the level-shifted code bits, one kit unit (0.78 fF) for bit 0, as bcomp does for B. It brings the lag to
a tenth of a step or less, the walk's lean from -1.25 to -0.32, the rows at ss_cold straight to the balance, and
two of the three placed balances at ss_cold to their toggle; with XCY near 37 fF as well (attempt 9) what is left
is within a fifth of a step except at tt, code 26, entered from above (-0.25). It is not in the design: the middle
diffusion must be contacted (its junction, and the stacks' composition, change, and the unit must then be sized to
the drawn junction: the residual tail at ss_cold, a fifth of the lag with the same sign, puts the null nearer 0.95
fF there, while 0.78 fF nulls it at tt), the sense array gains a port for the joined node, bcomp five caps to it,
and ip/cuewell_core.sp the wire between them. Without it, a balance within about half a step above a boundary at
ss_cold, 25 C, and within 0.1 to 0.4 of a step at tt, 25 C, is decided a code low.
