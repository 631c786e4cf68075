* buffer: unity follower that drives the p-well PW (200 pF nominal, 50 to 500 pF), VDD to VNEG (-1.0 V rail),
* in two states: keep (BST low: the loop decides, about 0.8 uA) and boost (BST high: a step lands, ten times the
* output stage and 1.0 uA of tail). (doc/design.md)
* Drawn by layout/buffer.tcl (the pair and the mirror split into equal fingers there, with dummies); its wiring
* comes from the extracted layout.
* Units: every PMOS of the bias mirror and output stage is the unit w 2 l 1 (XMP0's size), every output NMOS the
* unit w 2 l 1; a group of N units is written m=N mult=N (its mismatch is that of N units). The boost groups are
* switched at their gates (XM5B, XM6B) or at their drain (XMTB), never at a node that would float in keep, and
* each runs at its keep group's current density, so that o1 and ibl rest at the same voltages in both states.
* BST, BSTB: the boost line and its complement on VNEG..VDD (a level shifter in the core).
* IBR: the class AB chain's reference, a diode of its own at IB's level (XMP0's unit on 0.125 uA, in the bias
* block), so that the chain's current never flows into IB (doc/failures.md).
.subckt buffer VDD VNEG IB INP INN OUT DIS BST BSTB IBR
XMP0 IB IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode: 0.125 uA from the bias block, the unit of every PMOS mirror here
* tail: sixteen units in series for keep (one sixteenth of XMP0's W/L, so that it tracks the unit over the corners)
* and eight boost units behind a drain switch
XMTK0 ts1 IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keep tail ~8 nA: gm1/Cc (UGF 0.8 to 2.2 kHz) under gm2/CL at 500 pF
XMTK1 ts2 IB ts1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
XMTK2 ts3 IB ts2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
XMTK3 ts4 IB ts3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
XMTK4 ts5 IB ts4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
XMTK5 ts6 IB ts5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
XMTK6 ts7 IB ts6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
XMTK7 ts8 IB ts7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
XMTK8 ts9 IB ts8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
XMTK9 ts10 IB ts9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
XMTK10 ts11 IB ts10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
XMTK11 ts12 IB ts11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
XMTK12 ts13 IB ts12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
XMTK13 ts14 IB ts13 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
XMTK14 ts15 IB ts14 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
XMTK15 tail IB ts15 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
XMTB dtb IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ boost tail 1.0 uA: slew 0.13 V/us into Cc; twelve (1.5 uA) left 59 deg at ff_hot, 500 pF, drawn
XSWT tail BSTB dtb VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain switch, on while BSTB is at VNEG; off, dtb rests at VDD (defined, no current)
* input pair: w 16 l 4 (W/L 4, weak inversion), 64 um2 for the offset
XM1 o1a INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ feedback input (OUT); 64 um2
XM2 o1 INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XM1; signal input (DAC)
* NMOS mirror load in a VNEG p-well: w 8 l 8, 64 um2
XM3 o1a o1a VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode; long: low gm, small input-referred offset
XM4 o1 o1a VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XM3; o1 drives the output stage
* o1a's charge at the end of a boost: the tail falls 125-fold, o1a falls about 0.22 V (ss_cold), and XM4 would mirror
* the charge that XM3 takes from o1a out of o1; the keep loop (1.5 kHz) takes some 100 us to take back what that does
* to PW. The falling BST takes it first. o1a's fall grows with temperature (n kT/q ln 125) and BST's swing with the
* corner's supplies, so one size cannot serve every corner (settle, 200 pF, extracted, the step's memory cut as
* below): 20 fF leaves PW within 1.5 mV of its keep level after a boost at ss_cold and 3 mV (tt) to 8 mV (ff_hot)
* high; 34 fF pushed the step up at ss_cold past 20 us (20.2: PW 2 mV low after the boost); 48 fF, with the class
* AB memory of the first cut, put o1a 0.28 V under its keep level and PW 8 mV low after the step down at ss_cold.
XCY o1a BST sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF
* rail loss: o1 and o1a to VNEG and the output PMOS gate ibl to VDD while DIS is high
XMDIS1 o1 DIS VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small: its off leakage (pA) against o1's nA
XMDIS2 o1a DIS VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMDIS1, keeps the pair's side balanced
XMIP disb DIS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ DIS inverted: disb at VNEG while the rail is bad
XMIN disb DIS VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMIP
XMDIS3 ibl disb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ibl to VDD at once: o1's fall through Cq must not turn the output PMOS on
* gates for the NMOS switches, never both high: the level shifter raises BST before BSTB falls and raises BSTB
* before BST falls, so bb = NOT BSTB is high only inside BST's high time, kk = NOT BST only inside BSTB's (with
* BST and BSTB on two NMOS switches of one node, o1 was pulled 0.15 V down at each end of a boost)
XIBP bb BSTB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter: drives two small gates
XIBN bb BSTB VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XIBP
XIKP kk BST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter: drives two small gates
XIKN kk BST VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XIKP
* output stage, NMOS: keep group on o1; boost group's gate g5b on o1 (boost) or VNEG (keep)
XM5K OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5 $ keep: 0.67 uA, deep in weak inversion (gm/Id ~ 22)
XM5B OUT g5b VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=50 mult=50 $ boost: ten times the keep group, same density
XSN1 g5b bb o1 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass; long: its off leakage onto o1 at 125 C
XSN2 g5b kk VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in keep: g5b to VNEG
* output stage, PMOS: keep group on ibl; boost group's gate g6b on ibl (boost) or VDD (keep)
XM6K OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5 $ keep: 5 units of XMP0, 0.63 uA
XM6B OUT g6b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=50 mult=50 $ boost: 50 units, 6.3 uA
XSP1 g6b BSTB ibl VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass
XSP2 g6b BST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in keep: g6b to VDD
* class AB in boost: ibl follows IBR (IB's level) through 1.8 Mohm and follows o1 through Cq above 1/(2 pi tau), tau
* ~ 7 us at tt, so that a falling o1 turns the output PMOS on (sourcing on demand) and a rising one turns it off. In
* keep ibl is tied to IB (XSR), and Cq's other plate q sits on o1r, a replica of o1's level (one output unit pair as
* a diode), so that Cq neither loads o1 nor carries a VDD step's charge into it.
* The chain ends on IBR, not on IB: on IB, Cq's current as o1 climbed after the release from DIS (80 to 100 nA)
* flowed back into IB against its 0.125 uA, IB stayed 50 to 65 mV high and the tail far under 1 uA, and PW rose to
* 0.44 V (sequence, ss_cold, 50 pF). IBR's diode takes that current and the tail keeps its bias.
XRL0 IBR rl1 VNEG sky130_fd_pr__res_high_po w=0.35 l=200 $ 9 x 200 kohm: 1.8 Mohm, from IBR
XRL1 rl1 rl2 VNEG sky130_fd_pr__res_high_po w=0.35 l=200 $ as above
XRL2 rl2 rl3 VNEG sky130_fd_pr__res_high_po w=0.35 l=200 $ as above
XRL3 rl3 rl4 VNEG sky130_fd_pr__res_high_po w=0.35 l=200 $ as above
XRL4 rl4 rl5 VNEG sky130_fd_pr__res_high_po w=0.35 l=200 $ as above
XRL5 rl5 rl6 VNEG sky130_fd_pr__res_high_po w=0.35 l=200 $ as above
XRL6 rl6 rl7 VNEG sky130_fd_pr__res_high_po w=0.35 l=200 $ as above
XRL7 rl7 rl8 VNEG sky130_fd_pr__res_high_po w=0.35 l=200 $ as above
XRL8 rl8 ibl VNEG sky130_fd_pr__res_high_po w=0.35 l=200 $ as above
XSR ibl BST IB VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keep: ibl tied to IB, which follows VDD
XSR2 ibl kkd rl3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ late boost: ibl on rl3, three resistors (600 kohm) from IBR, enough class AB for a full step that arrives in late boost (tester mode; doc/failures.md, 99)
XCQ q ibl sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ Cq 3.2 pF, about 8 times ibl's gate load in boost: 0.85 of o1's swing reaches ibl
XQ1 q bb o1 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ boost: q on o1
XQ2 q kk o1r VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keep: q on o1r
XMRP o1r ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica: one PMOS unit
XMRN o1r o1r VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ into one NMOS unit as a diode: o1r ~ o1 (same density)
* late boost: the class AB network keeps a memory of each step (Cq's charge, taken through the load resistors while
* o1 was away from its level), which decayed over about 10 us at ss_cold with 1 Mohm; the loop holds o1 off its level
* to make up for it, and at the end of a boost the keep loop took some 100 us to take that back (PW 4 to 9 mV off
* after the step up, ss_cold, 200 and 500 pF). A delay shortens the memory early in each boost: bstd starts from
* VNEG, takes the charge of the source's inner nodes (held at VDD in keep) as XDSW closes and then ramps on a third
* of a unit; where it crosses XIDN's threshold (about 5 us into the boost at ss_cold, 200 pF) kkd falls and XSR2
* joins ibl to rl3, three resistors from IBR: R Cq falls by half, what is left of the step's memory is gone long before
* the clock ends, and Cq still reaches ibl at the crossing (class AB for the loop's margin; with ibl tied to IB and q
* on o1r the boost loop at 500 pF kept 45 deg at ff_hot). The 1.8 Mohm before the cut takes less memory during the
* step than 1 Mohm did. In keep XDCR holds bstd at VNEG and XDSW cuts the source: no current.
XDDB bstd DIS VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rail bad: bstd at VNEG; with IB at VDD and BOOST high the delay's source and XDCR are both off, bstd floated to 0.65 V at 125 C and XIDP/XIDN took 1.4 uA into VNEG
XDC0 dc1 IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay's source: three units in series, 42 nA (a third of XMP0's)
XDC1 dc2 IB dc1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
XDC2 dc3 IB dc2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series unit
XDSW bstd BSTB dc3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drain switch, on in boost; in keep dc1..dc3 rest at VDD
XDCAP VDD bstd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay's capacitor: 16 um2 of gate, about as much again in the wiring and the gates on bstd
XDCR bstd kk VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keep: bstd at VNEG
XIDP kkd bstd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter on the ramp; long: little current while bstd crosses; kkd drives one gate
XIDN kkd bstd VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XIDP
* compensation: Cc from OUT through Rz to o1; Rz sets the zero for the boost state (in keep the loop crosses far
* below it)
XRZ o1 nz VNEG sky130_fd_pr__res_high_po w=0.35 l=150 $ Rz 150 kohm at tt: zero near 140 kHz, under the output pole at 500 pF in boost; more lifts the crossing at 50 pF (ss_cold)
XCC0 nz OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ Cc unit 1.3 pF; 6 units = 7.6 pF
XCC1 nz OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ as above
XCC2 nz OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ as above
XCC3 nz OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ as above
XCC4 nz OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ as above
XCC5 nz OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ as above
.ends buffer
