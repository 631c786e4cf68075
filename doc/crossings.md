# Crossings: each block's shortest bench off the sign-off's corners

The sign-off judges cue-well at three corners that move everything together: tt (1.8 V, 25 C, VNEG -1.0 V);
ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high, VNEG -0.95 V); ff_hot (ff, 1.98 V, 125 C,
resistors and capacitors low, VNEG -1.05 V). A die need not sit on that line: a fast die can run from the low
supply, and the poly resistors and the capacitors come from other process steps than the transistors, so they
can lean the other way. These runs put each block's shortest bench once at crossings that the three corners
leave out. They gate nothing: their configuration, signoff/crossings.toml, includes no limits and holds no
rows, and CI does not run it. Each figure below is read from its run and set against the specification row, or the
project's own row, that holds it at the sign-off's corners.

| crossing | process | VDD | VNEG | T | res, cap | why |
|---|---|---|---|---|---|---|
| ss_cold_ref | ss | 1.62 V | -0.95 V | -40 C | high | the sign-off's ss_cold itself: the reference of every table, so that a miss at a crossing can be told from a miss of the design |
| ff_hot_lowv | ff | 1.62 V | -0.95 V | 125 C | low | fast and hot with the lowest supply and the weakest negative rail |
| ff_rchi_25, ff_rchi_125 | ff | 1.8 V | -1.0 V | 25 C, 125 C | high | fast transistors, slow passives |
| ss_rclo_25, ss_rclo_m40 | ss | 1.8 V | -1.0 V | 25 C, -40 C | low | slow transistors, fast passives |

How: `signoff sim signoff/crossings.toml BENCH --corner CROSSING --schematic -j 1 --out
build/signoff/hd-BENCH-CROSSING` (with `--samples 0` where a bench's rows take samples, and the `--at` values
given in each table), one run at a time on each of two cores. Every run is on the schematic netlists, nominal
(no mismatch sample). Date 2026-12-22, times UTC; a time in the tables is the start of the run.

Design state. Blocks were still being changed while these runs were made, and no freeze of the design had
been declared by 16:45, so the runs went ahead on the work tree as it stood. From 16:45 the tree did not
change again before the end of the runs: it is commit d2202d0 (16:49). Runs started from 16:48 are of that
commit. The sequence runs (16:19 to 16:38) are of it too: the deck is the committed one, and the only
netlist change after them moved the p-well to deep-n-well junction (the same diode line and model) from the
sense array's cell into the analog core. Runs marked "earlier tree" are from 15:50 to 16:19, before that
junction was in the netlists at all (added at 16:17), and before the comparator's input pair and load took
their drawn perimeters (pd = ps = 9.16, 16:01). At 17:02 the header comments of six leaf netlists (bias,
buffer, dac, lshift, tswitch, vneg_ok) moved out of them, with no device line changed: the runs from then on
simulate the same circuit as the commit.

Limits: the specification's locked rows (pwell_error, buffer_settling, buffer_phase_margin, atest_error,
tflag_mismatch, trip_vs_balance, sequence_pw, sequence_vneg) and the project's rows (trip_in_range,
trip_balance_in_range, settle_pw_peak, sequence_vneg_current, sequence_ok_returns, and the drawn blocks' rows
mirror_ratio_error, comparator_offset, comparator_hysteresis, sense_ratio_error). A row set at fewer corners
or conditions (buffer_settling at ss_cold only; the trip rows at tt only; sense_ratio_error at 25 C) is
applied here to every crossing for comparison, and the table says so.

## Sense array, mirror and comparator

### trip (analog core, .dc of the code; `--samples 0 --at itest=0,3e-10`)

Rows trip_vs_balance (trip code minus balance code at most 1; set at tt with 30 mismatch samples),
trip_in_range (the same at itest = 0.3 nA, tt) and trip_balance_in_range (balance code in 1..31 at the trip
rows' test currents, tt). Code 32 is "no trip" or "no balance" in 0..31. itest is the bench's test current
sunk from SNSB; 0.3 nA puts the balance mid-range at tt, 25 C only.

| crossing | itest | trip_code | balance_code | error_codes | closest I_N1 / (rho I_N2) (code) | verdict | run |
|---|---|---|---|---|---|---|---|
| ss_cold_ref | 0, 0.3 nA | | | | | not run: see below (about 85 minutes a run at -40 C) | 15:28 (stopped) |
| ff_hot_lowv | 0 | 32 | 32 | 0 | 6.28 (0) | met only by the convention "32 = none" | 16:59 |
| ff_hot_lowv | 0.3 nA | 32 | 32 | 0 | 6.24 (0) | met only by the convention; balance outside 1..31 (that row is set at tt) | 16:59 |
| ff_rchi_25 | 0 | 32 | 32 | 0 | 18.3 (0) | met only by the convention | 16:59 |
| ff_rchi_25 | 0.3 nA | 32 | 32 | 0 | 4.25 (31) | met only by the convention; balance outside 1..31 | 16:59 |
| ff_rchi_125 | 0 | 32 | 32 | 0 | 8.23 (0) | met only by the convention | 17:01 |
| ff_rchi_125 | 0.3 nA | 32 | 32 | 0 | 8.19 (0) | met only by the convention; balance outside 1..31 | 17:01 |
| ss_rclo_25 | 0 | 32 | 32 | 0 | 7.37 (0) | met only by the convention | 17:02 |
| ss_rclo_25 | 0.3 nA | 0 | 0 | 0 | 0.046 (31) | met: trip and balance both at code 0 (the test current outweighs the singles at every code); balance outside 1..31 | 17:02 |
| ss_rclo_m40 | 0, 0.3 nA | | | | | not run (-40 C, as ss_cold_ref) | |

At every crossing that ran, the comparator agrees with the balance, but nowhere does the monitor decide
inside the range: 0.3 nA is far below the singles' leakage at ff (35 nA at code 0 and 4.6 nA at code 31 for
the array at ff, 25 C, sense_ratio bench) and, doubled by the mirror, above it at ss, 25 C (0.48 nA at code 0). The in-range rows are set at tt only; at these crossings a test current sized for each
(as the closed-loop bench inrange sizes its own) would be needed to see the comparator decide.

### composition (sense units alone, PW swept 0 to -0.62 V; no row)

No specification row holds this bench; it is design data. Its own checks (design review DR1 and DR3): the
junction current within 5 % of the card's equation (jeq_err_pct), no figure moving by 1 % when gmin drops
1000 times (gmin_shift_pct), rho / s_min below 0.8; rho k in the window 1.0 to 1.1 is the design's aim.

| crossing | s min | k | rho k | rho / s_min | closest I_N1 / (rho I_N2) | balance code | jeq err % | gmin shift % | verdict | run |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_ref | | | | | | | | | crashed: `doAnalyses: DC: Timestep too small; vpw = -0.42: trouble with node "mc"` (and at vpw = -0.34 V in the second sweep) | 16:48 |
| ff_hot_lowv | 8.37 | 1.32 .. 1.37 | 1.015 .. 1.050 | 0.092 | 9.46 | 32 | 0.29 | 3e-6 | checks met; rho k in the window | 16:48 |
| ff_rchi_25 | 25.2 | 1.36 .. 1.38 | 1.05 .. 1.06 | 0.031 | 32.7 | 32 | 0.29 | 0.043 | checks met; rho k in the window | 16:48 |
| ff_rchi_125 | 11.2 | 1.34 .. 1.37 | 1.03 .. 1.06 | 0.069 | 12.7 | 32 | 0.29 | 3e-6 | checks met; rho k in the window | 16:48 |
| ss_rclo_25 | 6.76 | 1.30 .. 1.37 | 0.998 .. 1.05 | 0.114 | 8.73 | 32 | 0.24 | 0.041 | checks met; rho k down to 0.998, 0.2 % below the window | 16:48 |
| ss_rclo_m40 | | | | | | | | | crashed: `doAnalyses: DC: Timestep too small; vpw = -0.32: trouble with node "mc"` (and at vpw = -0.36 V) | 16:48 |

### mirror_ratio (mirror alone, A held at V(B); `--samples 0`)

Row mirror_ratio_error: abs(I_A / (2 I_B) - 1) at most 1 %, worse of 10 pA and 100 nA a unit.

| crossing | err_pct_max (%) | V(B) at 10 pA, 100 nA (V) | verdict | run |
|---|---|---|---|---|
| ss_cold_ref | 8.3e-6 | 0.849, 0.454 | met | 16:49 |
| ff_hot_lowv | 8.3e-6 | 1.617, 0.759 | met | 16:49 |
| ff_rchi_25 | 2.2e-4 | 1.205, 0.766 | met | 16:49 |
| ff_rchi_125 | 2.7e-4 | 1.797, 0.939 | met | 16:49 |
| ss_rclo_25 | 1.3e-4 | 1.185, 0.745 | met | 16:49 |
| ss_rclo_m40 | 3.6e-4 | 1.029, 0.634 | met | 16:49 |

At 125 C and 10 pA a unit, B sits 3 mV below VDD (ff_hot_lowv, ff_rchi_125): the mirror's own leakage there
exceeds 10 pA, so that end of the range is not reached; the monitor's currents at 125 C are nanoamperes.

### comparator_trip (comparator alone, slow ramps, EQ low)

Rows comparator_offset (at most 5 mV) and comparator_hysteresis (1 to 10 mV).

| crossing | rising, falling trip (mV) | offset_mv | hyst_mv | verdict | run |
|---|---|---|---|---|---|
| ss_cold_ref | -0.96, -3.54 | 2.25 | 2.58 | met | 16:49 |
| ff_hot_lowv | 3.33, -3.70 | 0.18 | 7.02 | met | 16:49 |
| ff_rchi_25 | 2.76, -3.17 | 0.21 | 5.92 | met | 16:49 |
| ff_rchi_125 | 3.74, -3.14 | 0.30 | 6.88 | met | 16:49 |
| ss_rclo_25 | 1.38, -2.18 | 0.40 | 3.56 | met | 16:49 |
| ss_rclo_m40 | 0.50, -2.47 | 0.99 | 2.97 | met | 16:49 |

### sense_ratio (sense array alone against its own units; `--at temp=25`)

Row sense_ratio_error: at most 2 %, at 25 C (the row's temperature; the crossings' other temperatures are
below). On the schematic the array is compared with its own units, so this checks the bench more than the
array; it stays in the table because the drawn array is judged by it.

| crossing (at 25 C) | I_A / I_B at PW 0, -0.62 V | err_pct | verdict | run |
|---|---|---|---|---|
| ss_cold_ref | 12.9, 13.1 | 0.013 | met | 16:48 |
| ff_hot_lowv | 34.6, 35.3 | 0.0005 | met | 16:48 |
| ff_rchi_25, ff_rchi_125 | 52.1, 53.2 | 0.0023 | met | 16:48 |
| ss_rclo_25, ss_rclo_m40 | 15.6, 16.3 | 0.0094 | met | 16:48 |

At the crossings' own temperatures (runs of 15:56 on the earlier tree; the array's devices are the same,
and PW is driven by a source here, so the junction added later does not enter): 125 C as at 25 C within
0.005 %; at -40 C the bench does not measure. ss_cold_ref, -40 C: err_pct 54 % (I_A / I_B 5.93 against 13.0
at PW -0.62 V, where I_B is 7.5 fA, a few times the 1e-16 A abstol). ss_rclo_m40, -40 C: a false solution,
I_A = -9.24 uA and I_B = -3.45 uA out of off devices at PW -0.62 V (err_pct 0.25 % only because both
the array and its reference units went wrong alike). The row is set at 25 C, so neither is a miss.

## Buffer and DAC

### pm (bias and buffer, loop broken for AC; `--at cload=5e-10,5e-11`)

Row buffer_phase_margin: at least 55 deg, 50 to 500 pF, every corner; pm_deg is the worse of code 0 and 31.

| crossing | pm_deg at 500 pF | UGF at 500 pF | pm_deg at 50 pF | UGF at 50 pF | verdict | run |
|---|---|---|---|---|---|---|
| ss_cold_ref | 84.0 | 259 kHz | 68.5 | 2.35 MHz | met | 16:48 |
| ff_hot_lowv | 63.5 | 157 kHz | 106.4 | 886 kHz | met | 16:48 |
| ff_rchi_25 | 82.4 | 232 kHz | 70.2 | 2.08 MHz | met | 16:48 |
| ff_rchi_125 | 78.7 | 172 kHz | 82.1 | 1.48 MHz | met | 16:49 |
| ss_rclo_25 | 67.0 | 198 kHz | 100.1 | 1.28 MHz | met | 16:49 |
| ss_rclo_m40 | 71.5 | 243 kHz | 90.4 | 1.82 MHz | met | 16:49 |

### dacbuf (whole analog core, all 32 codes; `--samples 0`)

Row pwell_error: abs(V(PW) + 20 mV x code) at most 15 mV at every code (the row takes 30 mismatch samples at
each sign-off corner; here the nominal run only).

| crossing | err_max_mv | worst code | OK's lowest level (V) | verdict | run |
|---|---|---|---|---|---|
| ss_cold_ref | 1.18 | 30 | 1.62 | met | 16:54 |
| ff_hot_lowv | 1.38 | 31 | 1.62 | met | 16:55 |
| ff_rchi_25 | 1.15 | 24 | 1.80 | met | 16:56 |
| ff_rchi_125 | 1.31 | 24 | 1.80 | met | 16:57 |
| ss_rclo_25 | 1.52 | 31 | 1.80 | met | 16:57 |
| ss_rclo_m40 | 1.53 | 31 | 1.80 | met | 16:58 |

The passives' skew moves the nominal error by 0.4 mV at most; what the row's mismatch samples add is not run
here.

### settle (whole analog core, code 0 to 31 to 0; `--at cload=2e-10,5e-10`)

Rows buffer_settling (5 mV within 20 us, 200 pF, set at ss_cold only) and settle_pw_peak (highest V(PW)
after the full step down at most 0.3 V, 200 and 500 pF, every corner).

| crossing | t_settle_us, 200 pF (down, up) | pw_peak_v 200 pF | pw_peak_v 500 pF | t_settle_us 500 pF (no row) | verdict | run |
|---|---|---|---|---|---|---|
| ss_cold_ref | 9.88 (6.49, 9.88) | 0.070 | 0.189 | 20.2 | met | 16:49 |
| ff_hot_lowv | 9.56 (4.60, 9.56) | 0.136 | 0.145 | 19.0 | met | 16:49 |
| ff_rchi_25 | 10.1 (6.67, 10.1) | 0.076 | 0.157 | 19.0 | met | 16:50 |
| ff_rchi_125 | 10.3 (7.21, 10.3) | 0.068 | 0.138 | 18.6 | met | 16:51 |
| ss_rclo_25 | 9.0 (4.33, 9.0) | 0.141 | 0.176 | 16.6 | met | 16:52 |
| ss_rclo_m40 | 8.94 (4.25, 8.94) | 0.142 | 0.185 | 16.9 | met | 16:52 |

## vneg_ok, bias, level shifters and test switch (the whole IP, the search through d_cosim)

### sequence (seven power-up, power-down and rail-loss cases)

Rows sequence_pw (highest V(PW) at most 0.3 V), sequence_vneg (highest V(VNEG) while missing or open at most
0.05 V), sequence_vneg_current (current into VNEG while OK is low at most 1 uA) and sequence_ok_returns (OK
high again after the weak rail's droop, at least 1).

| crossing | pw_max (V) and its case | vneg_max (V) | vneg_current_ua | ok_returns | verdict | run |
|---|---|---|---|---|---|---|
| ss_cold_ref | 0.246 (case 1, VDD 10 us ramp, VNEG missing) | 2.1e-6 | 0.198 | 1 | met | 16:19 |
| ff_hot_lowv | 0.285 (case 7, weak rail droop at code 31) | 2.3e-4 | 0.256 | 1 | met, 15 mV from the limit | 16:19 |
| ff_rchi_25 | 0.203 (case 1) | 4.2e-6 | 0.351 | 1 | met | 16:28 |
| ff_rchi_125 | 0.280 (case 7) | 2.4e-4 | 0.351 | 1 | met, 20 mV from the limit | 16:28 |
| ss_rclo_25 | 0.226 (case 1) | 2.3e-6 | 0.272 | 1 | met | 16:38 |
| ss_rclo_m40 | 0.250 (case 1) | 2.1e-6 | 0.291 | 1 | met | 16:38 |

### tester (tester mode, 32 codes with CLK running and held low)

Rows atest_error (abs(V(ATEST) - V(PW)) at most 10 mV) and tflag_mismatch (0 codes). flag_high_codes (no
row) counts the codes with the flag high in the first sweep: the monitor decides inside 0..31 only if it lies
in 1..31.

| crossing | atest_err_mv | flag_mismatches | flag_high_codes | verdict | run |
|---|---|---|---|---|---|
| ss_cold_ref | 0.130 | 0 | 0 | met; the flag never rises (item 4 below) | 17:04 (and 15:56, earlier tree: the same figures) |
| ff_hot_lowv | 0.201 | 0 | 15 | met | 17:07 (and 15:57, earlier tree: the same figures) |
| ff_rchi_25 | 0.136 | 0 | 19 | met | 16:03, earlier tree |
| ff_rchi_125 | 0.187 | 0 | 14 | met | 16:04, earlier tree |
| ss_rclo_25 | 0.153 | 0 | 0 | met; the flag never rises | 16:11, earlier tree |
| ss_rclo_m40 | | | | crashed at its first time point: `doAnalyses: Too many iterations without convergence` (item 3 below) | 16:11, earlier tree |

The other four are runs of the earlier tree (no p-well to deep-n-well junction); at ss_cold_ref and
ff_hot_lowv the junction moved no printed figure, but the four were not run again within the time of these runs.

## What was seen

No locked row and no project row was missed at a crossing that ran. What did not run, or ran without
measuring, is below; each is a fault of a bench or of the simulator's convergence at -40 C, not a miss of a
figure, and each stays open until it is mended.

1. **composition crashes at -40 C, at the reference crossing too** (ss_cold_ref and ss_rclo_m40, 16:48).
   Both .dc sweeps of PW stop: `doAnalyses: DC: Timestep too small; vpw = -0.42: trouble with node "mc"`
   (ss_cold_ref; -0.34 V in the second sweep) and at vpw = -0.32 and -0.36 V (ss_rclo_m40). Node mc is the
   middle node of the stack copy whose junction current is put back by a current-controlled source; at
   -40 C every current there is femtoamperes. Since ss_cold_ref is the sign-off's ss_cold, this is the
   bench's own limit, not the crossing's. The bench still prints s_min, rho k and closest_ratio from the 16
   to 21 points that ran; the run is void (exit 1) and those figures are not used here. The composition is
   set at 25 and 125 C elsewhere (the leakage rows' temperatures); at 25 C and 125 C every crossing ran.
2. **trip was not run at -40 C** (ss_cold_ref, ss_rclo_m40). At ss_cold_ref (run of 15:28 on the earlier
   tree, stopped at 15:50) every .dc point of the code sweep failed dynamic gmin, true gmin and source
   stepping and fell back to a transient operating point: 40 of the bench's 160 points in 21 minutes, about
   85 minutes a run and 170 for the two test currents, beyond the time of these runs. No sign-off row runs
   trip below 25 C (its rows are set at tt), and the search is frozen by HOLD below 25 C, but tester mode
   reads the flag there.
3. **tester crashes at ss_rclo_m40** (ss, 1.8 V, -40 C, res and cap low; run of 16:11 on the earlier tree):
   the transient stops at its first point, `doAnalyses: Too many iterations without convergence`, `tran
   simulation(s) aborted`, no data rows; the node table printed with it has no node more than 1 uV from its
   previous iteration (the largest, 1 uV, in the buffer, xdut.xcore.xbuf.rl4). The same bench at ss_cold_ref
   (1.62 V, res high, -40 C) ran. It was not run again on the final tree within the time of these runs, so it
   is open whether the junction added since changes it.
4. **At ss the tester's flag never rises** (ss_cold_ref and ss_rclo_25: flag_high_codes = 0 of 32).
   tflag_mismatch holds there with the flag low at every code, so that row shows nothing of the flag's path
   at ss. The bench's test current (13 singles at zero body bias) follows the singles with process and
   temperature but does not bring the balance inside 0..31 at ss. ss_cold_ref shows the same, so it is the
   bench's reach at the sign-off's ss_cold as well.
5. **The monitor does not decide at the trip crossings.** With 0.3 nA the balance leaves 1..31 at every
   crossing that ran (table above): trip_vs_balance holds there only by the convention "32 = none" (and at
   ss_rclo_25 by trip and balance both at code 0).
6. **sense_ratio is not a measurement at -40 C** (see its table): a 54 % ratio error from femtoampere
   currents at ss_cold_ref, and a false operating point of microamperes at ss_rclo_m40. Its row is set at
   25 C, where every crossing met it.
7. Closest to a limit: sequence_pw at ff_hot_lowv, 0.285 V against 0.3 V (case 7: the weak rail drooping
   at code 31, OK low from 0.673 ms to 1.002 ms), and 0.280 V at ff_rchi_125 (same case); settle's 500 pF
   step at ss_cold_ref takes 20.2 us to 5 mV (buffer_settling is set at 200 pF, where it is 9.9 us).

## Supply movement within a wait

The sign-off's corners hold VDD still. Here VDD steps by 10 mV (1 us edge) inside a wait of the monitor, at the
corners' process and supply but 25 C, where the restoring currents at A and B are least. Bench vddstep
(benches/vddstep.sp, design data, no row): the analog core at code 15 with the in-range bench's test current for
a balance at 15 (itest 31.5 pA at ss_cold, 271 pA at tt, as the inrange runs sized it), its operating point
taken with EQ high (the auto-zero, B at rest), EQ released at 30.5 us, the decision 13 clocks (396.7 us) later.
VDD steps tstep after the release; the figure is V(A) - V(B) at the decision with the step less without it.
Runs: `signoff sim signoff/cuewell.toml vddstep --corner C --at temp=25 --at itest=I --at vstep=-0.01,0.01
--at tstep=... -j 2`, the drawn cells extracted, 2026-12-23, about 6 CPU s a run.

Before: the design of commit 7a43f47 (runs step1s, 14:19).

| corner, 25 C | step | tstep (us) | shift at the decision (mV) | A, B 5 us after the step (mV) | one code at the balance (mV of A - B) |
|---|---|---|---|---|---|
| ss_cold | -10 mV | -20 (during the auto-zero) | -1.0 | | 2.7 |
| ss_cold | -10 mV | 2, 20, 50 | +3.9, +3.9, +4.0 | -2.3, -7.4 | |
| ss_cold | -10 mV | 170 | +4.4 (0.44 V/V) | -2.3, -7.4 | |
| ss_cold | -10 mV | 390 | +5.3 | -2.1, -7.4 | |
| ss_cold | +10 mV | 170 | -4.1 (the flag at the decision falls from high to low) | +2.0, +7.3 | |
| tt | -10 mV | -20 | +1.6 | | |
| tt | -10 mV | 20, 170, 390 | +4.4, +3.6, +6.1 | -2.5, -7.7 at 20 us | |
| tt | +10 mV | 170 | -3.5 | +2.4, +7.7 | |

B follows 74 to 77 % of a step at once (the mirror's gates, whose sources and n-well are at VDD), A 19 to 25 %
(its capacitance is the singles' junctions to PW and their gates at VSS). One code at ss_cold is 2.7 mV of A - B
(codes 14 and 15, vddstep with no step, 15:04, commit 70e6b10, the same core), so a 10 mV step is worth about 1.6
codes there, and each 20 mV edge of a +-10 mV ripple about three.

The closed loop with that ripple (bench inrange, balance 15, `--at ripple=10`, row loop_vdd_ripple, the last 14
decisions judged; doc/attempts/loop_vdd_ripple.md): tt 14/15, met (run rip3, 15:26, commit 40fc91b, 165 CPU s);
ss_cold 2 codes, not settled: 13/14 and 14/15 by turns over each beat of the ripple against the waits (run
rip2, 15:16, commit b4b6c50, 182 CPU s).

After: no change is kept. With the mirror's gates imaged at A (a pfet_01v8 gate load to VDD of six mirror units,
attempt 1) the shift at 170 us fell to +0.26 mV at ss_cold and +1.0 mV at tt (runs step-m6, 14:51), and with
three units (attempt 2) to +1.3 and +1.7 mV (runs step-m3, 15:22); the loop at ss_cold still missed by 2 codes
with either, and the six-unit image lost the plain in-range row at ss_cold, level 2 (the attempts' record).

## The auto-zero's release with a flop's edge (EQ at 5 ns)

Every bench drives EQ from the search through an XSPICE bridge whose edges are 1 us (ip/cuewell.sp), where the
search's flop gives nanoseconds; a faster turn-off of the auto-zero's PMOS switch puts more of its channel charge
on A. One run of the in-range loop with EQ's edges at 5 ns, at the weakest point (ss_cold, 25 C, the balance at
26, about 0.9 mV of A - B a code): a copy of the project at 2e78d33 whose ip/cuewell.sp gives EQ a bridge of its
own with t_rise = t_fall = 5 ns, the rest unchanged (`signoff sim signoff/cuewell.toml inrange --corner ss_cold
--at temp=25 --at level=3`, 2026-12-23 13:27, drawn cells extracted).

| EQ's edges | decisions (the last 18 of 50) | settled | error | run |
|---|---|---|---|---|
| 1 us (the benches') | 24 25 24 25 24 25 24 25 26 25 24 25 26 25 26 25 26 25 | 1 (25/26) | 1 | ci5, clean clone of ce5d7ea |
| 5 ns | 24 25 24 25 24 25 24 25 24 25 24 25 26 25 24 25 26 25 | 0 (24..26) | 2 | eq5n_ss3, 13:27 |
| 5 ns, the release slowed in the IP (a weak inverter into 0.8 pF between EQ and the comparator: EQ's fall 0.5 to 1.8 us over the corners) | 24 25 24 25 24 25 24 25 24 25 26 25 26 25 26 25 26 25 | 1 (25/26) | 1 | eqs_ss3, 14:04 |
| 5 ns, on 1bd3cb0 (the DAC and buffer drawn and extracted, trtol 50) | 24 25 24 25 24 25 24 25 24 25 24 25 26 25 24 25 26 25 | 0 (24..26) | 2 | eq5n_1bd, 2026-12-24 01:13 |

So the row loop_in_range holds at this point with the bench's 1 us edges and with a slowed release, and not
with a bare 5 ns edge: at ss, 25 C the loop reaches 25/26 late (from the 42nd to the 44th decision of 50 in the
runs that settle) and the extra charge on A is enough to keep it wandering over 24..26. The slowed release
costs CPU: the in-range loop at tt, 25 C, level 2 took 111 CPU s with the 1 us bridge, 130 s with 5 ns edges
and 160 to 171 s with 5 ns edges and the slowed release (`/usr/bin/time` of `signoff sim`, 14:58 to 15:06, on
an idle machine), about 1,500 CPU s more over CI's closed-loop runs, which CI's budget does not hold. It is
not in the design; signoff/pending lists the miss (eq-edges-ns).
