# Attempts at CI's time (the whole .ci/run within 30 minutes on 8 cores)

The aim: `.ci/run` on a clean clone, faults included, within 30 minutes on the machine's 8 cores, so that it
would also fit 120 minutes on 2 cores (doc/design.md, "Budgets"), and its simulation CPU under about 9,000 s.
It is met on the machine of 2026-12-23's later runs (run ci4 below); the runs before were made on another
machine, whose wall times were about three times longer for the same work.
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
