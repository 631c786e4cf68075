* tswitch: tester-mode pass gate from the p-well PW to the analog test pin ATEST.
* One g5v0d10v5 NMOS in a VNEG p-well (deep n-well at VDD): closed with EN at VDD, open with EN at VNEG
* (Vgs <= VNEG - PW = -0.33 V at code 31, ss). EN comes from an lshift in the core (VNEG..VDD).
* Worst on-resistance: ss -40 C, VDD 1.62 V, PW = 0 V with the body at VNEG (0.95 V of back bias):
* 0.44 kohm (tt 0.38, ff 125 C 0.41; 0.21-0.28 kohm at PW = -0.62 V), hand run of the pass gate alone.
.subckt tswitch VDD VSS VNEG EN PW ATEST
XMT PW EN ATEST VNEG sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ W/L 24: R_on 0.44 kohm worst (ss -40 C, PW 0 V) against 5 kohm; 0.6 uA into 1 Mohm gives 0.3 mV
* wire loads (estimated, not drawn): met1/met2 over field at about 0.1 fF/um with fringe, to the substrate (VSS)
CWEN EN VSS 5f $ from its lshift, about 50 um
CWAT ATEST VSS 20f $ to the ATEST pin, about 200 um
.ends tswitch
