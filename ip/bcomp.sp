* bcomp: B's charge compensation, binary-weighted metal caps from the level-shifted code bits to B (doc/design.md).
* Each is the kit's sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield (0.78 fF a unit, with its corner factor) as its
* capacitance alone: the card's metal and via resistors (1 to 4 ohm) tie inner nodes to B, which carries pA,
* and the start fails (doc/failures.md). Wire loads estimated, not drawn (met1/met2 at about 0.1 fF/um).
.subckt bcomp D0 D1 D2 D3 D4 B VSS
.param cu={7.833e-16*sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield__cor}
C0 D0 B {1*cu} $ one unit: 2.8 V x 0.78 fF meets B's kick by one PW step (C_jB x 20 mV)
C1 D1 B {2*cu} $ twice bit 0's
C2 D2 B {4*cu} $ 4 x bit 0's
C3 D3 B {8*cu} $ 8 x bit 0's
C4 D4 B {16*cu} $ 16 x bit 0's
CWD0 D0 VSS 5f $ bit wire to the caps beside the mirror, about 50 um
CWD1 D1 VSS 5f $ as CWD0
CWD2 D2 VSS 5f $ as CWD0
CWD3 D3 VSS 5f $ as CWD0
CWD4 D4 VSS 5f $ as CWD0
CWB B VSS 3f $ the caps' plate to B, about 30 um
.ends bcomp
