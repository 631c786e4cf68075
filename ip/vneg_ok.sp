* vneg_ok: -1.0 V rail detector with hysteresis, and the p-well clamps. (doc/design.md)
.subckt vneg_ok VDD VSS VNEG PW OK BAD
* weak pull-up: five long PMOS in series (the kit's longest bin is 20 um), ~50 nA at tt
XMPU1 pu1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 100 in all: < 0.5 uW at ff
XMPU2 pu2 VSS pu1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit
XMPU3 pu3 VSS pu2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit
XMPU4 pu4 VSS pu3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit
XMPU5 X VSS pu4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit
* hysteresis pull-up, on while the rail is bad (XB at VNEG)
XMPH xh VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5x the weak pull-up: ~90 mV of hysteresis
XMPS X XB xh VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum
* power-up default: X follows VDD, so OK starts low whatever the pull-up's speed
XCX VDD X sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ ~0.8 pF: 1.4 nA at a 1 ms ramp, beats XMDET's 0.1 nA off-leakage at ff 125 C
* detector
XMDET X VSS xd VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ W/L 20, stacked on XMDET2: trips at -0.83 V (ss -40 C) .. -0.5 V (ff 125 C)
XMDET2 xd VSS VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ stack: Vgs = 0 leakage down ~10x (ff 125 C) for slow VDD ramps
* X -> XB -> BAD, VDD..VNEG inverters (long: little crowbar while X moves)
XMI1P XB X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on X
XMI1N XB X VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on X
XMI2P BAD XB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the clamp gates and the buffer's DIS switches
XMI2N BAD XB VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the clamp gates
* OK = NOT BAD, VDD..VSS (input swings VNEG..VDD: 5 V devices)
XMOP OK BAD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives bias switches and the logic
XMON OK BAD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
* active clamp: PW to VSS while OK is low
XMCL PW BAD VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ R_on < 2 kohm at VDD 1.62 V: 36 uA at < 0.1 V
* start-up clamp in PW
XMSU PW GSU VSS PW sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 18 uA at Vgs ~0.6 V, ss -40 C
XCG VDD GSU sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ ~1.8 pF: GSU follows ~85 % of VDD against XMSU's gate
XMGD GSU XB VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls GSU to VNEG once the rail is good
* wire loads (estimated, not drawn): met1/met2 over field at about 0.1 fF/um with fringe, to the substrate (VSS)
CWX X VSS 5f $ detector node: pull-up chain, detector and first inverter, about 50 um
CWXB XB VSS 3f $ local
CWBAD BAD VSS 15f $ to the clamp, the OK inverter and the buffer's DIS switches, about 150 um
CWOK OK VSS 20f $ to the bias block and the logic, about 200 um
CWGSU GSU VSS 3f $ local
.ends vneg_ok
