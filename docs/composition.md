# Leakage composition of the sense units

Run: `signoff sim signoff/cuewell.toml composition --corner tt --at temp=25,125` (bench benches/composition.sp,
schematic, tt, 2026-12-22). Figures are per unit (one single N1, one stack N2/N3), nfet_01v8_lvt W = 7 um,
L = 0.15 um, with the drawn junctions of ip/sense_array.sp. Code c sets PW = -20 mV x c. The ss_cold and ff_hot
corners were not run for this note; s_min over corners is therefore still open (see signoff/pending).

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
- The stack factor is 5.8 to 11 at L = 0.15 um (more than the 2 to 2.7 the plan feared for longer devices), so
  rho = 0.769 sits far below 0.8 s_min (DR3). k = 1.29 to 1.38 (the middle node adds about a third to N2's drain
  junction, DR2). rho k lies in 1.0 to 1.06 but for 0.991 at 125 C, code 0 (1 % below the 1.0 to 1.1 window).
- The mirrored currents do not balance inside 0..31 at 25 C or at 125 C on tt: subthreshold dominates the single
  by 800 times at 25 C and 9 times at 125 C, so A is pulled below B at every code and the loop rails at code 31,
  which is also the leakage minimum (total leakage falls with code on these cards). trip_vs_balance therefore
  holds only by the convention "no trip in 0..31 = code 32"; the datasheet must say so.
