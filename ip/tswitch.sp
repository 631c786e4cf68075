* tswitch: tester-mode pass gate from the p-well PW to the analog test pin ATEST. (doc/design.md)
.subckt tswitch VDD VSS VNEG EN PW ATEST
XMT PW EN ATEST VNEG sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ W/L 24: R_on 0.44 kohm worst (ss -40 C, PW 0 V) against 5 kohm; 0.6 uA into 1 Mohm gives 0.3 mV
* wire loads (estimated, not drawn): met1/met2 over field at about 0.1 fF/um with fringe, to the substrate (VSS)
CWEN EN VSS 5f $ from its lshift, about 50 um
CWAT ATEST VSS 20f $ to the ATEST pin, about 200 um
.ends tswitch
