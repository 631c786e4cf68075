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
