* lshift: down level shifter, 0/VDD logic in, complementary VNEG..VDD out, no static current. (doc/design.md)
.subckt lshift VDD VSS VNEG IN OUT OUTB
* input complement on 1.8 V devices (VDD..VSS only, at most 1.98 V)
XMPI inb IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the NMOS: symmetric edges
XMNI inb IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: drives two PMOS gates
* pull-ups: OUT high when IN high
XMPA OUT inb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ W/L 6: beats the latch NMOS 3x at ss -40 C
XMPB OUTB IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XMPA
* cross-coupled latch to VNEG
XMNA OUT OUTB VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 0.1: weak, loses to the PMOS; still ~10 uA, ns edges
XMNB OUTB OUT VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to XMNA
* wire loads (estimated, not drawn): met1/met2 over field at about 0.1 fF/um with fringe, to the substrate (VSS)
CWINB inb VSS 2f $ inverter to the two PMOS gates, about 15 um
CWOUT OUT VSS 15f $ to its tree level's gates (16 for bit 0) along the DAC, about 150 um
CWOUTB OUTB VSS 15f $ as OUT
.ends lshift
