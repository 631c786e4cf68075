# Attempts at CI's time (the whole .ci/run within 30 minutes on 8 cores)

The aim: `.ci/run` on a clean clone, faults included, within 30 minutes on the machine's 8 cores, so that it
would also fit 120 minutes on 2 cores (doc/design.md, "Budgets"), and its simulation CPU under about 9,000 s.
It was met on the machine of 2026-12-23's later runs (run ci4 below; the runs before were made on another
machine, whose wall times were about three times longer for the same work), lost with the rows and the
detector's stages added in ci6 to ci9, and met again in run ci10 (2026-12-24, the last section).
The runs that measured each attempt are named in it; "alone" means one run on an otherwise quiet machine,
"in CI" means inside a whole run, eight simulations sharing the eight cores.

## Where the time goes

In the clean-clone run of 7718d78 (2026-12-22 23:06, 3513 s) the run folders' file times add up to about
25,900 CPU seconds of simulation: inrange 9,550 (18 runs), dacbuf 6,680 (90 runs), leak_search 3,500 (6),
trip 2,940 (63), tester 1,170 (3), sequence 1,090 (3), settle 480, power 430, pm 15. On 8 cores that alone is
54 minutes, so the sign-off's scheduling is not what is slow: the simulations are. Each also runs about 1.9
times slower in CI than alone (inrange, tt, 125 C, level 1: 446 s in that run against 233 s alone on
2026-12-23), so eight at once give about four cores' worth of work.

## Attempts

1. **A smooth bench clock, xtrtol = 7, a cheaper trip and dacbuf** (2026-12-22; doc/failures.md, 46 and 47).
   4,753 s before, 3,513 s after (both clean-clone runs).
2. **The largest time step of the closed loops raised from 2 to 10 us, and 8 waits after the walk at 125 C in
   place of 24** (2026-12-23, `signoff sim` one bench at a time, alone or with one other run). CLK reaches no
   transistor, only the search's input bridge, so the solver may take long steps between its edges.
   - inrange, tt, 125 C, level 1: 190 s of loop with 2 us, 148 s with 10 us; the same decisions.
   - inrange, ss_cold, 25 C, level 1: the same settled codes (3/4, error 2) with 10 us.
   - leak_search, tt, 25 C: settled at 31, excess 0 %, ratio to zero bias 0.10503, the same sweep; 377 s.
   - power, tt: 94.725 uW (94.73 before); 279 s.
   - sequence, tt (10 us): pw_max 0.21385 V against 0.21397, VNEG current while OK is low 0.315 against
     0.308 uA, OK returns; 247 s.
   - tester, tt (smooth clock, 2 us in place of 0.5 us): the same three figures, 310 against 340 CPU s.
   - 125 C: every corner and level toggled at the balance from its first arrival in the run of 7718d78, so
     8 waits after the walk are enough there; 25 C keeps 24 (B's slow recovery at ss_cold).
   Kept. The whole run with them and with the model, logic, reset and flow benches added: see
   README.md, "Results" (run ci3).
3. **Cheaper dacbuf and trip sweeps, tried and not kept** (2026-12-23, scratch copies, `signoff sim`).
   - dacbuf as a .dc of the code in place of the transient: 19 s in place of 60 s at tt (1.25 mV nominal), but
     at ss_cold (-40 C) every point found no operating point (a singular matrix at the extracted sense array's
     inner nodes, where gmin is 1e-18 S) and fell back to a transient operating point, slower than the
     transient bench; pivtol 1e-24 and rshunt 1e15 ohm did not mend it.
   - dacbuf's bit edges: tanh of width 0.1 ns (kept) 143 s, 20 ns 183 s, 300 ns 195 s for two samples at
     ss_cold; largest step 2 us in place of 0.5 us: 141 s (no gain); Gear integration: 236 s.
   - trip's .dc with the code bits as ramps between codes and ten points a code, so that Newton could start
     from the point before: every point still ended in gmin stepping, with itl2 = 400 too. Stopped.

## Levers left

The cost is the per-point load of the whole core (about 2 ms a Newton iteration, 70 percent of dacbuf's
time at tt), which the benches must carry (design review F7). What is left: fewer time points per code step in
dacbuf (its 32 steps take some 115 accepted and 30 rejected points each), a core deck for the .dc sweeps that
starts each point from the one before, or fewer simulations in parallel if the cores' slowdown in CI is
memory-bound. None of these was measured.

## The run that meets it

**ci4**: `.ci/run` on a clean clone of 8b8f837 (the caps of ip/bcomp.sp added; otherwise the design of ci3),
HOME empty, 2026-12-23 11:45, 8 cores: 881 s of wall time (14.7 minutes), 5,905 s of user CPU (`time`'s
figure over the whole run, simulation, builds, layout, flow and tests together; the sign-off's spec check
took 796 s of the wall time). Every row was met; the run ended red only because the pending list still held
loop_in_range, under which nothing failed. The same sequence of benches as ci3 (2,927 s on the earlier
machine): the difference in wall time is the machine's, as the CPU figure of a clean-clone run of 9ddce75 on
this machine (about 6,200 s) shows. No further cut was made.

**ci5**: the same on a clean clone of ce5d7ea (ci4's design, documents and pending list brought up to date),
HOME unset, 12:42: 936 s of wall time and 6,394 s of user CPU, green, SIGNOFF PASS for the IP and its three cells.

## Run ci6 (2026-12-23 15:44, clean clone of f1f5e4c, 8 cores)

2,051 s wall and 13,830 CPU seconds (`time`'s user figure), against 936 s and 6,394 in ci5. Per bench (sum of
each run folder's first to last file time): inrange 4,058 s (24 runs), dacbuf 2,838 (90), trip 2,452 (63),
sequence 995 (9), leak_search 993 (6), follow 879 (3), model 453 (6), tester 429 (3), settle 187, power 130.
Two causes: the rows added since ci5 (the held-out levels, the moving balance, the VDD ripple, the sequence at
50 and 500 pF with two more cases, and `make run`: about 3,000 CPU s), and vneg_ok's bias, VDD and delay stages,
with which every .dc point of the core takes about three times as long (doc/failures.md, 68). Over the 9,000
CPU s that a 2-core machine needs: open (signoff/pending, ci-time).

## Run ci7 (2026-12-23 16:30, clean clone of c39fc94, 8 cores)

The design of ci6 with the three in-range items it failed on listed in signoff/pending, and documents. Green:
SIGNOFF OPEN for the IP (every miss listed), SIGNOFF PASS for the three cells. 1,766 s wall and 11,783 CPU
seconds. ci6 and ci7 differ by 2,000 CPU s on one design; hand runs of single decks shared the machine with
part of ci7 (16:27 to 16:36). Both are over 9,000: open.

## Run ci8 (2026-12-23 22:15, clean clone of 284b843, 8 cores)

vneg_ok's delay stages starved on their off legs (every .dc point of the core about half the Newton iterations of
ci6's) and the in-range bench's sizing sweeps on two codes. Green: SIGNOFF OPEN for the IP (the two VDD-ripple
items, listed), SIGNOFF PASS for the three cells. 1,646 s wall and 10,555 CPU seconds (`time`'s user figure).
Per bench (sum of each run folder's first to last file time, eight runs at once on eight cores, so close to
their CPU): inrange 2,681 s (24 runs; the loops 2,221, the sweeps 460), dacbuf 2,502 (90), trip 1,497 (63),
leak_search 1,155 (6), sequence 1,093 (9), follow 682 (3), tester 302, model 253, settle 211, power 110,
flow 76, pm 8; `make run`'s own leak_search besides. Over 9,000: open.

## Attempt 4: where a run's time goes, and the time step's tolerance (2026-12-23, 22:40 to 23:38)

Scratch copies of ci8's decks, run by hand with signoff's .spiceinit (SPICE_USERINIT_DIR), one at a time or a
few at once on the quiet machine; iteration counts from ngspice's `rusage`.
- **The closed loop.** 3 ms of the in-range loop at tt, 25 C, balance 15: 3,157 time points, 16.1 CPU s
  (about 5 ms a point, 3.4 Newton iterations a point, 21 % of the steps rejected). A quiet clock period takes 3
  points; the two periods of each decision take 200 to 430 points each: EQ's rise with the code's step (the
  level shifter's flip, the comparator's EQ inverter, A's kick) and EQ's fall (the auto-zero's release). About
  550 points a wait, so the loop's cost goes with its number of waits. ngspice's KLU solver (its default) and
  Sparse 1.3 cost the same; code bits with 10 ns edges in place of the bridge's 1 us cost 11 % more.
- **dacbuf.** ss_cold, sample 1: 5,501 points in 27 s; 1,120 in the first 80 us (the start from uic), about 105
  in the first 0.5 us of each code's slot (the bit's edge), 20 in the rest of it. A start from an operating
  point at tt gave the same 1.9419 mV for 15 % less CPU, but the operating point fails at ss_cold; not kept.
- **The .dc points.** Each point of the core's .dc ends in gmin stepping, even a point repeated at the same
  code (trip, tt, sample 1: 9 points of codes 0 to 2, 1,678 iterations with the bench's options); direct Newton
  from the point before runs out of iterations, and itl2 = 500 only spends more. With the buffer replaced by an
  ideal follower the same points took 166 iterations, and with its 28 load PMOS replaced by an ideal 28 uA
  source 379, so the direct solve fails in the buffer's loop with the core around it (the buffer alone
  converges at most points). vntol, abstol, reltol 1e-3, pivrel, pivtol, rshunt, source stepping in place of
  gmin stepping, true gmin stepping with 3 to 9 steps and gmin factors of 10 to 1000 did not help; source
  and true gmin stepping failed to transient operating points. Not mended: the .dc benches (trip, the in-range
  sweeps, model) keep their cost.
- **The drawn DAC and buffer.** Extracted in place of their schematics, the core's .dc points take 7 to 79 %
  more iterations (trip at tt, itest 0.6 and 0.3 nA and samples 1 and 2: 25,547 against 19,042, 27,873 against
  21,618, 25,113 against 14,004, 22,769 against 21,304); in sample 1 the buffer's layout is the cause (23,101
  with the buffer alone extracted, 15,910 with the DAC alone), and the
  in-range loops at ss_cold, 25 C (six runs) took 1,176 CPU s (run x7) against about 980 in ci8. Neither the
  devices' source and drain order, the dummies, the parasitic capacitors nor the load resistors' model
  explained the extra iterations; the fingers of the pair and the mirror (eight and four devices in place of
  two and two) were not tried apart.
- **The time step's tolerance.** trtol multiplies the truncation error that a step may leave (ngspice's
  default 7; with reltol 1e-4 the error is 7e-4 of each charge, ten times tighter than ngspice's default of
  reltol 1e-3). On the 3 ms loop: trtol 20 took 2,130 points (12.9 s), 50 took 1,400 (10.2 s), against 3,157
  (16.1 s); chgtol 1e-18 or 1e-17 took 2,637 and 2,199. V(A) - V(B) before each clock edge moved by about a
  millivolt between settings (median 0.7 to 1.9 mV against a run at reltol 1e-5 and chgtol 1e-20), as much as
  between reltol 1e-5 and 1e-4 themselves, so these trajectories do not rank the settings: the decisions do.
  With the drawn DAC and buffer extracted (`signoff sim`, runs x7 at trtol 7 and x50 at trtol 50):
  - inrange at ss_cold, 25 C, levels 1 to 5 and the VDD ripple: the same decisions at five points, one decision
    of 50 different at balance 26 (24 in place of 26 on the 43rd; 25/26 settled either way); 689 CPU s against
    1,176. At trtol 20: the same decisions at all six, 1,039 s.
  - dacbuf at tt, samples 1 and 2: 1.0865 and 2.8417 mV against 1.0863 and 2.8417; 46 CPU s against 112 (72 at
    trtol 20).
  - settle: 9.9242 us and 0.192616 V against 9.9242 and 0.192614; power at tt 95.234 against 95.208 uW; the
    sequence at ss_cold and ff_hot and the tester at tt met, within 5 % of ci8's figures (schematic DAC and
    buffer, trtol 7).
  Kept: trtol 50 (xtrtol 50 for the decks with the search), 5e-3 of each charge, still tighter than ngspice's
  default 7e-3; Newton's tolerances unchanged. The whole run with it: run ci9 below.

## Run ci9 (2026-12-23 23:39, clean clone of 4470a0f, 8 cores)

The DAC and the buffer drawn and extracted in every bench of the IP, trtol 50, the DAC's planted fault moved to
model_in_range. Green: SIGNOFF OPEN for the IP (the two VDD-ripple items, listed), SIGNOFF PASS for the five cells.
1,755 s wall and 10,316 CPU seconds. Per bench (folder times as above): inrange 2,524 (the loops 1,770, the
sweeps 730), trip 2,468 (63 runs, against 1,497 in ci8: the extracted buffer's .dc points), dacbuf 1,624 (against
2,502), sequence 838, leak_search 673 (against 1,155), follow 610, model 373, settle 295, tester 229, power 89;
the faults check 283 s of wall time (six model runs for the DAC's fault). The time step's tolerance took about
2,000 s off the transients and the drawn buffer put about 1,000 s onto the .dc benches. Over 9,000: open.

## Attempt 5: fewer .dc points (2026-12-24, 00:00 to 00:17)

- **The in-range bench's sweeps** go straight to gmin stepping, 100 a step, as trip and model do (the same
  operating points there), with a transient fallback of 1 s; and the balance is read on codes t-3..t+3, all 32
  only when the sign does not change inside them (a balance below the window would hold the loop there and
  fail the row, so the window cannot pass a loop that should fail). inrange at tt, 25 C, six points: the same
  test currents (to 4 digits), balances and decisions as ci9, 406 CPU s against about 634; follow at ss_cold:
  the same decisions, 153 s.
- **trip** sweeps the balance first and the flag only through codes 0 to balance + 3: a trip above those is
  more than 3 codes off, and fails the rows (limit 1) as the trip code 32 it then reads does. The trip_vs_balance
  samples (balance 32) still sweep all 32 codes; trip_in_range's (balance near 14) sweep 18. Seven runs at tt
  (nominal, thirds and two samples of each row): the same trip and balance codes as ci9, 245 CPU s against
  about 304. The closest approach (nominal, no test current, by hand) still runs.
- **The DAC's planted fault** moved from model_in_range (six model runs, some 370 CPU s) to model_pw_error at
  125 C (three runs) with a fault that the model's fit sees (doc/failures.md, 72).
The whole run with them: run ci10 below.

## Run ci10 (2026-12-24 00:18, clean clone of 8a65adf, 8 cores): met

The design of ci9 with attempt 5. Green: SIGNOFF OPEN for the IP (36 of 38 spec items; the two VDD-ripple
items, listed; 3 of 3 planted faults caught, 101 s), SIGNOFF PASS for the five cells. **1,245 s wall (20.8
minutes) and 7,590 CPU seconds**, under the 30 minutes and the 9,000 CPU seconds. Each of its 294 values equals
ci9's within one part in 10^4. Per bench (folder times): trip 1,882 s (against 2,468), inrange 1,540 (2,524),
dacbuf 1,402, leak_search 684, sequence 682, follow 398 (610), model 304, settle 214, tester 167, power 64,
flow 77; together 7,423 s of folder time against the run's 7,590 CPU seconds, which also hold `make run`, the
layouts, the cells' checks, the faults and the tests.

## Run ci11 (2026-12-24 00:51, clean clone of 1bd3cb0, 8 cores)

ci10's design with a 1 s transient operating point in trip and tester (doc/failures.md, 74) and the pending list
restated. Green, the same verdicts; 1,243 s wall and 7,791 CPU seconds; its 294 values equal ci10's within one
part in 10^4.
