# Leakage composition of the sense units

Run: `signoff sim signoff/cuewell.toml composition --corner tt --at temp=25,125` (bench benches/composition.sp,
schematic, tt, 2026-12-22). Figures are per unit (one single N1, one stack N2/N3), nfet_01v8_lvt W = 7 um,
L = 0.15 um, with the drawn junctions of ip/sense_array.sp. Code c sets PW = -20 mV x c. The table of every
corner at the end comes from the same bench at ss_cold and ff_hot (`--corner ss_cold` and `--corner ff_hot`,
`--at temp=25,125`, 2026-12-22). Every corner was run again on 2026-12-23 at 13:01 (`signoff sim
signoff/cuewell.toml composition --corner tt,ss_cold,ff_hot --at temp=25,125`, a clean clone of ce5d7ea), with
the sizes written as numbers: the ff_hot rows below are from that run (the earlier sizes, written as
expressions, had picked the neighbouring model bin at ff: s 1 to 2 % higher). tt and ss_cold gave the same
figures to the printed digit but two, which the table now takes from the new run: s max at ss_cold, 25 C (6.28,
was 6.29) and the gmin shift at ss_cold, 125 C (1.2e-05 %, was 3.4e-06 %).

Method (in the deck's header): BSIM4's operating-point outputs split each terminal current into channel
current and junction currents; these cards have agidl = 0 and no gate current, so the split is exact. The
stack's junction current at B includes N2's share of the middle node (DR2): a copy of the stack has the middle
node's junction current put back by a replica, so its N2 channel current is the junction-free subthreshold.

| figure | 25 C | 125 C |
|---|---|---|
| I_sub single, code 0 / code 31 | 43.6 pA / 4.30 pA | 3.81 nA / 0.724 nA |
| I_j single (drain junction), any code | 5.47 fA | 76.7 pA |
| I_sub stack, code 31 | 0.383 pA | 112 pA |
| I_j stack at B, code 31 | 7.52 fA | 104 pA |
| s = I_sub1 / I_sub2, least .. most over codes | 9.88 .. 11.2 | 5.81 .. 6.45 |
| k = I_j stack at B / I_j single | 1.33 .. 1.38 | 1.29 .. 1.36 |
| rho k (rho = 2 x 30 / 78 = 0.769) | 1.024 .. 1.058 | 0.991 .. 1.044 |
| rho / s_min | 0.078 | 0.132 |
| junction current against jss ad + jsws pd (temperature-scaled), error | 0.022 % | 0.024 % |
| largest move of any leakage figure when gmin drops from 1e-18 to 1e-21 S | 0.042 % | 3e-6 % |
| closest approach, least I_N1 / (rho I_N2) over codes | 12.8 | 4.81 |
| balance code (32 = none in 0..31) | 32 | 32 |

What follows:
- DR1 holds: with gmin = 1e-18 S the junction current is the card's own within 0.03 %, and a further 1000-fold
  drop of gmin moves nothing by more than 0.05 % (limits 5 % and 1 %).
- The stack factor is 5.8 to 11 at L = 0.15 um (more than the 2 to 2.7 feared for longer devices), so
  rho = 0.769 sits far below 0.8 s_min (DR3; s_min = 3.93 over every corner, below). k = 1.29 to 1.38 (the middle node adds about a third to N2's drain
  junction, DR2). rho k lies in 1.0 to 1.06 but for 0.991 at 125 C, code 0 (1 % below the 1.0 to 1.1 window).
- The mirrored currents do not balance inside 0..31 at 25 C or at 125 C on tt: subthreshold dominates the single
  by 800 times at 25 C and 9 times at 125 C, so A is pulled below B at every code and the loop rails at code 31,
  which is also the leakage minimum (total leakage falls with code on these cards). trip_vs_balance therefore
  holds only by the convention "no trip in 0..31 = code 32"; the datasheet must say so.

## Every corner

| corner | T (C) | s min | s max | k min | k max | rho k | rho/s_min | balance code | closest I_N1/(rho I_N2) | jeq err % | jtwin err % | gmin shift % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 25 | 9.88 | 11.2 | 1.331 | 1.375 | 1.024-1.058 | 0.078 | 32 | 12.8 | 0.022 | 0.074 | 0.042 |
| tt | 125 | 5.81 | 6.45 | 1.288 | 1.357 | 0.991-1.044 | 0.132 | 32 | 4.81 | 0.024 | 8.3e-05 | 2.9e-06 |
| ss_cold | 25 | 5.54 | 6.28 | 1.274 | 1.352 | 0.980-1.040 | 0.139 | 32 | 7.16 | 0.25 | 0.071 | 0.039 |
| ss_cold | 125 | 3.93 | 4.32 | 1.222 | 1.324 | 0.940-1.018 | 0.196 | 32 | 2 | 0.24 | 7.6e-06 | 1.2e-05 |
| ff_hot | 25 | 38.0 | 40.3 | 1.374 | 1.385 | 1.057-1.065 | 0.020 | 32 | 49.4 | 0.29 | 0.077 | 0.045 |
| ff_hot | 125 | 15.1 | 16.0 | 1.353 | 1.379 | 1.041-1.061 | 0.051 | 32 | 17.3 | 0.29 | 0.0007 | 3.2e-06 |

- s_min over corners, temperatures and codes = 3.93 (ss_cold process at 125 C, code 0): rho/s_min = 0.196 < 0.8.
- k = 1.22 to 1.385: rho k = 0.940 to 1.065; below 1.0 only at ss (25 and 125 C) and tt 125 C at the lowest codes.
- No balance in 0..31 at any corner or temperature. Closest approach 2.0 at ss_cold process, 125 C, code 31.
  Balance would need I_j1/I_sub1 >= (1 - rho/s)/(rho k - 1), about 10; the most it reaches is 0.62 (same point).
- DR1 everywhere: junction current within 0.3 % of jss ad + jsws (pd - Weff) (BSIM4 permod = 1, jswgs = 0;
  temperature-scaled with njs, xtis, the BSIM4 Eg law), within 0.08 % of a gate-at-minus-1-V twin; gmin 1e-18
  to 1e-21 moves no leakage figure by more than 0.045 %.
- Note on DR1's wording: jss ad + jsws pd with the drawn pd (gate edge included) is 30 % above the card's own
  current; BSIM4 with permod = 1 removes the gate edge from the sidewall term and jswgs is 0 on these cards.

With rho = 0.769, rho k falls to 0.94 at ss, 125 C, lowest codes: outside the 1.0 to 1.1 window. This does not
move the loop (no corner balances inside 0..31, so it rails at code 31, the minimum), but the window is not
held at every corner; it stays open in signoff/pending.


## Standard Vt (nfet_01v8)

Run cstd: `signoff sim signoff/cuewell.toml composition_std --corner tt,ss_cold,ff_hot --at temp=25,125 -j 1`
(bench benches/composition_std.sp, commit b91da3d, schematic devices of the kit, 2026-12-24 03:27:58 UTC; 3.0 s
wall, 3.0 CPU s for the six points). The same units, sizes, drawn junctions, drain voltage (VDD - 0.5 V) and method
as the lvt figures above, with nfet_01v8 in place of nfet_01v8_lvt; two differences, both in the deck's header:
each device is 1000 in parallel and the currents are divided back to one unit (a standard-Vt stack carries
fractions of a fA at ss, 25 C, a few times abstol; doc/failures.md, 75), and the stack's junction-free copy has
no middle junction (1e-6 um2, no perimeter) in place of one whose current a controlled source puts back, which
failed Newton at 25 C with these units. On the lvt units the two copies give the same isub2 within 0.0003 % (tt,
25 C; ss, 125 C; ff, 25 C; scratch runs of the same deck with the lvt device, 2026-12-24).

| corner | T (C) | s min | s max | k min | k max | rho k | rho/s_min | balance code | closest I_N1/(rho I_N2) | the same from the ammeters | jeq err % | jtwin err % | gmin shift % | stack split err % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 25 | 9.49 | 23.7 | 1.299 | 1.402 | 0.999-1.079 | 0.081 | 32 | 3.57 | 3.58 | 0.24 | 0.045 | 0.26 | 0.87 |
| tt | 125 | 6.35 | 12.1 | 1.211 | 1.409 | 0.932-1.084 | 0.121 | 32 | 1.05 | 1.07 | 0.23 | 6e-06 | 0.0003 | 1.3 |
| ss_cold | 25 | 6.73 | 13.3 | 1.276 | 1.391 | 0.981-1.070 | 0.114 | 32 | 2.20 | 2.22 | 0.50 | 0.31 | 0.23 | 0.66 |
| ss_cold | 125 | 4.69 | 7.46 | 1.182 | 1.408 | 0.909-1.083 | 0.164 | 30 | 0.991 | 1.02 | 0.50 | 3e-05 | 0.0002 | 3.1 |
| ff_hot | 25 | 14.4 | 33.4 | 1.308 | 1.405 | 1.006-1.080 | 0.053 | 32 | 4.81 | 4.85 | 0.033 | 0.042 | 0.23 | 0.99 |
| ff_hot | 125 | 9.70 | 17.7 | 1.224 | 1.412 | 0.942-1.086 | 0.079 | 32 | 1.10 | 1.11 | 0.032 | 6e-06 | 0.0002 | 0.75 |

"Stack split err" is the deck's stack_kcl_err_pct: the real stack's current at B against isub2 + ij2 (the
copy's subthreshold plus N2's small-signal share of the middle junction); it is 0.04 % for the lvt units and up to
3.1 % here, where the stack's subthreshold is a few percent of its junction current at 125 C. "The same from
the ammeters" takes the units' whole currents at A and B, with no split.

What follows:
- The single's subthreshold is 21 (ss) to 6,100 (ff) times below the lvt unit's at 25 C and 9.6 to 590 times
  at 125 C, over the codes (runs cstd and comp_b91, the lvt bench rerun on b91da3d at 03:27:56 with the
  figures of the tables above); its drain junction is the lvt card's to 0.3 % (the same jss, jsws, njs and
  xtis). At 25 C subthreshold still leads the junction at every code (2.5 to 40 fA/um against 0.78 fA/um at
  tt); at 125 C the junction leads from code 2 (ss), 3 (ff) and 4 (tt).
- The mirrored currents come within 1 % to 10 % of balancing at 125 C (closest 0.99 to 1.10). At ss, 125 C the
  split's sum crosses 1 at code 30 (balance code 30), while the ammeters' currents come to 1.02 and do not: the
  margin is inside the split's 3.1 % error, so a standard-Vt array would sit at its balance's edge there and
  would still rail at code 31 elsewhere. rho k falls to 0.91 at ss, 125 C, code 0. The array stays lvt.
- DR1 holds for these units too: junction current within 0.5 % of the card's equation, gmin 1e-18 to 1e-21 S
  moves no figure by more than 0.26 %.

The single's subthreshold per um of W (isub1 / 7 um, fA/um), drain at VDD - 0.5 V, at every code (run cstd):

| code | PW (V) | tt 25 C | tt 125 C | ss_cold 25 C | ss_cold 125 C | ff_hot 25 C | ff_hot 125 C |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 40.3 | 1.47e+04 | 37.9 | 1.24e+04 | 33.5 | 1.39e+04 |
| 1 | -0.02 | 35.6 | 1.34e+04 | 32.7 | 1.11e+04 | 29.6 | 1.26e+04 |
| 2 | -0.04 | 31.5 | 1.22e+04 | 28.3 | 9.94e+03 | 26.2 | 1.14e+04 |
| 3 | -0.06 | 28 | 1.12e+04 | 24.6 | 8.94e+03 | 23.3 | 1.04e+04 |
| 4 | -0.08 | 24.9 | 1.02e+04 | 21.4 | 8.06e+03 | 20.7 | 9.45e+03 |
| 5 | -0.10 | 22.3 | 9.35e+03 | 18.7 | 7.28e+03 | 18.5 | 8.63e+03 |
| 6 | -0.12 | 20 | 8.59e+03 | 16.4 | 6.59e+03 | 16.5 | 7.89e+03 |
| 7 | -0.14 | 17.9 | 7.9e+03 | 14.4 | 5.97e+03 | 14.8 | 7.24e+03 |
| 8 | -0.16 | 16.1 | 7.29e+03 | 12.7 | 5.42e+03 | 13.3 | 6.64e+03 |
| 9 | -0.18 | 14.6 | 6.73e+03 | 11.2 | 4.94e+03 | 12 | 6.11e+03 |
| 10 | -0.20 | 13.2 | 6.22e+03 | 9.91 | 4.5e+03 | 10.8 | 5.63e+03 |
| 11 | -0.22 | 11.9 | 5.77e+03 | 8.79 | 4.11e+03 | 9.8 | 5.19e+03 |
| 12 | -0.24 | 10.9 | 5.35e+03 | 7.82 | 3.76e+03 | 8.89 | 4.79e+03 |
| 13 | -0.26 | 9.88 | 4.97e+03 | 6.97 | 3.44e+03 | 8.07 | 4.43e+03 |
| 14 | -0.28 | 9.02 | 4.63e+03 | 6.22 | 3.15e+03 | 7.34 | 4.11e+03 |
| 15 | -0.30 | 8.25 | 4.32e+03 | 5.57 | 2.9e+03 | 6.86 | 3.88e+03 |
| 16 | -0.32 | 7.56 | 4.03e+03 | 5 | 2.67e+03 | 6.52 | 3.72e+03 |
| 17 | -0.34 | 6.94 | 3.77e+03 | 4.49 | 2.46e+03 | 6.2 | 3.57e+03 |
| 18 | -0.36 | 6.38 | 3.53e+03 | 4.04 | 2.27e+03 | 5.92 | 3.43e+03 |
| 19 | -0.38 | 5.88 | 3.31e+03 | 3.65 | 2.09e+03 | 5.65 | 3.29e+03 |
| 20 | -0.40 | 5.43 | 3.11e+03 | 3.3 | 1.94e+03 | 5.41 | 3.17e+03 |
| 21 | -0.42 | 5.02 | 2.92e+03 | 2.99 | 1.79e+03 | 5.18 | 3.06e+03 |
| 22 | -0.44 | 4.65 | 2.75e+03 | 2.71 | 1.66e+03 | 4.98 | 2.95e+03 |
| 23 | -0.46 | 4.32 | 2.59e+03 | 2.46 | 1.54e+03 | 4.78 | 2.85e+03 |
| 24 | -0.48 | 4.02 | 2.44e+03 | 2.24 | 1.44e+03 | 4.61 | 2.76e+03 |
| 25 | -0.50 | 3.74 | 2.31e+03 | 2.04 | 1.34e+03 | 4.44 | 2.67e+03 |
| 26 | -0.52 | 3.49 | 2.18e+03 | 1.87 | 1.25e+03 | 4.29 | 2.59e+03 |
| 27 | -0.54 | 3.26 | 2.06e+03 | 1.71 | 1.16e+03 | 4.15 | 2.51e+03 |
| 28 | -0.56 | 3.05 | 1.96e+03 | 1.56 | 1.09e+03 | 4.02 | 2.44e+03 |
| 29 | -0.58 | 2.85 | 1.86e+03 | 1.43 | 1.01e+03 | 3.89 | 2.37e+03 |
| 30 | -0.60 | 2.68 | 1.76e+03 | 1.32 | 950 | 3.78 | 2.31e+03 |
| 31 | -0.62 | 2.51 | 1.67e+03 | 1.21 | 890 | 3.67 | 2.25e+03 |
| I_j single (drain junction), any code | | 0.779 | 1.09e+04 | 0.779 | 1.09e+04 | 0.779 | 1.09e+04 |

## The logic's off NMOS

The break-even table (doc/datasheet.md, "Break-even"; doc/breakeven.py) needs the leakage that the bias
saves in the domain, not in the sense units: one off NMOS as an inverter's with its input low, drain at VDD
(the sense units' drains sit at VDD - 0.5 V). Run dleak: `signoff sim signoff/cuewell.toml domain_leak --corner
tt,ss_cold,ff_hot --at temp=25,125 -j 1` (bench benches/domain_leak.sp, commit b91da3d, schematic devices of
the kit, 2026-12-24 03:28:01 UTC; 2.8 s wall, 2.7 CPU s for the six points; every code is in its log).

What a logic domain's NMOS looks like: the kit's sky130_fd_sc_hd netlist (libs.ref/sky130_fd_sc_hd/spice,
437 cells) draws its NMOS as nfet_01v8 (3,973 devices) and special_nfet_01v8 (209), with no nfet_01v8_lvt, all
at L = 0.15 um but a few, and W = 0.65 um (2,630 devices) or 0.42 um (1,143) but a few hundred; its PMOS are
pfet_01v8_hvt. The assumption here: the domain's off NMOS are nfet_01v8 at W = 0.65 um, L = 0.15 um, with the
sense array's junction rule (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)); 0.42 um and 7 um, and lvt at each,
are given beside it. A domain of lvt devices is not what the library builds.

Per um of W (pA/um), codes 0 and 31, drain at the corner's VDD (1.8, 1.62, 1.98 V); I_leak is the whole drain
current from VDD, I_sub the channel's, I_jd the drain junction's, I_well both junctions' current into PW:

| device | figure | tt 25 C | tt 125 C | ss_cold 25 C | ss_cold 125 C | ff_hot 25 C | ff_hot 125 C |
|---|---|---|---|---|---|---|---|
| nfet_01v8, 0.65 um | I_leak code 0 / code 31 | 0.175 / 0.00915 | 52.7 / 18.4 | 0.0481 / 0.00252 | 28.3 / 15.6 | 1.19 / 0.0613 | 176 / 31.8 |
| | I_sub code 0 / 31; I_jd | 0.174 / 0.0081; 0.00104 | 38.1 / 3.78; 14.6 | 0.047 / 0.00147; 0.00104 | 13.7 / 1.01; 14.6 | 1.18 / 0.0602; 0.00104 | 162 / 17.2; 14.6 |
| | I_well code 31 | 0.00209 | 29.2 | 0.00209 | 29.2 | 0.00209 | 29.2 |
| nfet_01v8, 0.42 um | I_leak code 0 / code 31 | 0.0731 / 0.00342 | 39.9 / 18.5 | 0.00213 / 0.00122 | 17.7 / 16.9 | 0.992 / 0.0432 | 192 / 33.1 |
| | I_sub code 0 / 31; I_jd | 0.0719 / 0.00222; 0.0012 | 23.1 / 1.67; 16.8 | 0.000928 / 1.66e-05; 0.0012 | 0.912 / 0.0422; 16.8 | 0.991 / 0.042; 0.0012 | 176 / 16.3; 16.8 |
| | I_well code 31 | 0.0024 | 33.6 | 0.0024 | 33.6 | 0.0024 | 33.6 |
| nfet_01v8, 7 um | I_leak code 0 / code 31 | 0.069 / 0.00709 | 33.5 / 14.3 | 0.0681 / 0.00381 | 30.3 / 12.7 | 0.054 / 0.00902 | 31.4 / 15.2 |
| | I_sub code 0 / 31; I_jd | 0.0682 / 0.00631; 0.000779 | 22.5 / 3.41; 10.9 | 0.0673 / 0.00303; 0.000779 | 19.4 / 1.78; 10.9 | 0.0531 / 0.00822; 0.000779 | 20.4 / 4.29; 10.9 |
| | I_well code 31 | 0.00156 | 21.9 | 0.00156 | 21.9 | 0.00156 | 21.9 |
| nfet_01v8_lvt, 0.65 um | I_leak code 0 / code 31 | 2.52 / 0.244 | 301 / 69.5 | 0.287 / 0.0206 | 70.3 / 23 | 20.4 / 2.59 | 1.39e+03 / 342 |
| | I_sub code 0 / 31; I_jd | 2.52 / 0.243; 0.00107 | 286 / 54.5; 15 | 0.286 / 0.0196; 0.00107 | 55.3 / 8; 15 | 20.4 / 2.59; 0.00107 | 1.37e+03 / 327; 15 |
| | I_well code 31 | 0.00214 | 29.9 | 0.00214 | 29.9 | 0.00214 | 29.9 |
| nfet_01v8_lvt, 0.42 um | I_leak code 0 / code 31 | 1.98 / 0.153 | 261 / 56.8 | 0.169 / 0.0121 | 54.5 / 22.4 | 13.3 / 1 | 1.03e+03 / 186 |
| | I_sub code 0 / 31; I_jd | 1.97 / 0.152; 0.00124 | 243 / 39.4; 17.4 | 0.167 / 0.0108; 0.00124 | 37.1 / 4.99; 17.4 | 13.3 / 0.999; 0.00124 | 1.01e+03 / 168; 17.4 |
| | I_well code 31 | 0.00248 | 34.7 | 0.00248 | 34.7 | 0.00248 | 34.7 |
| nfet_01v8_lvt, 7 um | I_leak code 0 / code 31 | 14.6 / 1.53 | 1.03e+03 / 214 | 1.53 / 0.115 | 207 / 41.7 | 476 / 63.3 | 1.3e+04 / 3.12e+03 |
| | I_sub code 0 / 31; I_jd | 14.6 / 1.53; 0.000782 | 1.02e+03 / 203; 11 | 1.53 / 0.114; 0.000782 | 196 / 30.7; 11 | 475 / 63.2; 0.000782 | 1.29e+04 / 3.11e+03; 11 |
| | I_well code 31 | 0.00156 | 21.9 | 0.00156 | 21.9 | 0.00156 | 21.9 |

Checks: channel plus drain junction equals the ammeter's current within 0.49 %, and gmin 1e-18 to 1e-21 S moves
no current by more than 0.52 % (ss, 25 C, where the 0.42 um standard-Vt device carries about 0.5 fA at code 31).

What follows:
- The drain at VDD, not VDD - 0.5 V, raises the lvt unit's leakage by DIBL: 14.6 against 6.2 pA/um at tt, 25 C,
  code 0 (7 um), and 1.03 against 0.55 nA/um at 125 C. The saving the bias buys per um (VDD x dI) is
  23.6 pW/um at 25 C and 1.47 nW/um at 125 C for the lvt 7 um unit (tt), against 10 pW and 0.79 nW/um taken from
  the sense conditions.
- Per um the cards depend on the width's bin: at tt, 25 C the lvt device leaks 14.6 pA/um at 7 um and 2.5 at
  0.65 um; the standard-Vt device 0.069 at 7 um and 0.175 at 0.65 um. nfet_01v8 at 7 um even leaks less at
  ff than at tt (0.054 against 0.069 pA/um at 25 C, code 0), which its 0.65 um bin does not (1.19 against 0.175).
  The break-even is therefore given for the hd cells' own width.
- At 125 C reverse bias adds the source junction's current: at code 0 the source sits at PW's voltage and
  carries nothing; at code 31 both junctions carry their saturation current into PW (29 pA/um at 0.65 um), and
  the p-well's driver takes it to VNEG. For the standard-Vt 0.65 um device this is as large as the channel
  current saved: at tt, 125 C, 1.8 V x 34.3 pA/um saved against 1.0 V x 29.2 pA/um sent to VNEG; at ss, 125 C the
  second is the larger (20.6 against 27.7 pW/um), so there the bias costs more than it saves. At 25 C the
  junctions carry 2 fA/um and do not count.
