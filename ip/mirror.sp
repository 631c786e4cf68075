* mirror: cascoded 2:1 PMOS mirror of the stacks' current at B into the singles' node A (doc/design.md).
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
