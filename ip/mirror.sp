* mirror: cascoded 2:1 PMOS current mirror of the leakage monitor (pfet_01v8).
* P2 (1 unit) is diode-connected at B and carries the stacks' leakage; P1 (2 units, separate instances)
* sources twice that into A against the singles. Each unit is a self-cascode (Vittoz): a long device MA
* at VDD and a wide cascode MB below it, both gates on B. No bias pin: MB's 20 times larger W/L sets
* MA's drop near Ut ln(1 + 20) (60 to 150 mV from 10 pA to 100 nA), so the cascode works from deep weak
* inversion up to 100 nA with no bias current, and the x nodes of P1 and P2 sit at equal voltages.
* Matching: MA holds the ratio (MB takes about 1/20 of it): sigma(Vt) = 5.856 mV um / sqrt(100 um2) =
* 0.59 mV; sigma of the 2:1 ratio = sqrt(1 + 1/2) x 0.59 mV / (n Ut = 33 mV) = 2.2 % in weak inversion.
* Measured (30 seeds, tt and ss, 25 C): 2.7 % at 10 pA, 1.9 % at 1 nA, 1.6 % at 100 nA.
* Floor: at 125 C the units' own drain-junction and off currents (about 0.1 to 1 nA at ff) set the
* least current that is mirrored; the stacks carry 15 nA or more there.
* Drains at A and B are MB's: one finger, the junction kept to one W = 20 um diffusion.
* Common centroid (layout, later issue): P1a P2 P1b in a row, MA over MB in each column, dummies at both
* ends: A's two units straddle B's.
.subckt mirror VDD A B
* P2: the diode unit at B
XMA2 X2 B VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 um2: 0.59 mV sigma(Vt), ratio sigma under 3 %
XMB2 B B X2 VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ W/L 20 x MA's: MA's drop 60-150 mV, cascode at 1 um
* P1a, P1b: the two output units at A
XMA1A X1A B VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ equal to XMA2: ratio 2:1 by unit count
XMB1A A B X1A VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ equal to XMB2: same x voltage, high output resistance
XMA1B X1B B VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ equal to XMA2: ratio 2:1 by unit count
XMB1B A B X1B VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ equal to XMB2: same x voltage, high output resistance
.ends mirror
