* buffer: unity follower that drives the p-well PW (200 pF nominal, 50 to 500 pF), VDD to VNEG (-1.0 V rail). (doc/design.md)
* Drawn by layout/buffer.tcl (the pair and the mirror split into equal fingers there, with dummies); its wiring
* comes from the extracted layout.
.subckt buffer VDD VNEG IB INP INN OUT DIS
XMP0 IB IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 1 uA from the bias block; l 2 for matching
* tail: two units
XMT0 tail IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA; Vdsat ~0.15 V
XMT1 tail IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
* input pair: w 16 l 4 (W/L 4 as before, weak to moderate inversion at 1 uA), 64 um2 for the offset
XM1 o1a INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ feedback input (OUT); 64 um2
XM2 o1 INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to XM1; signal input (DAC)
* NMOS mirror load in a VNEG p-well: w 8 l 8, 64 um2, W/L 1 like the output units
XM3 o1a o1a VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode, 1 uA; long: low gm, small input-referred offset
XM4 o1 o1a VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XM3; o1 drives the second stage
* rail loss: o1 and o1a to VNEG while DIS is high
XMDIS1 o1 DIS VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small: o1 carries ~1 uA; off leakage pA against it
XMDIS2 o1a DIS VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMDIS1, keeps the pair's side balanced
* second stage: 28 NMOS units (common source) and 28 PMOS units (load)
XM5_0 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the output stage, 1 uA at W/L 1 like XM3
XM5_1 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_2 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_3 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_4 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_5 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_6 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_7 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_8 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_9 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_10 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_11 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_12 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_13 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_14 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_15 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_16 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_17 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_18 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_19 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_20 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_21 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_22 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_23 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_24 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_25 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_26 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM5_27 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XM6_0 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit, 1 uA like XMP0
XM6_1 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_2 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_3 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_4 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_5 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_6 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_7 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_8 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_9 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_10 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_11 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_12 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_13 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_14 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_15 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_16 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_17 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_18 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_19 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_20 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_21 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_22 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_23 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_24 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_25 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_26 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_27 OUT ibl VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
* the load's gates follow IB through an RC of about 3 us: at release (OK rising) the tail comes on at once
* and lifts o1 from VNEG before the 28 uA load does, so that the load does not drive PW positive while
* the output stage is still off (the release lifted PW by +0.27 V at tt with the load on IB directly)
XRL0 IB rl1 VNEG sky130_fd_pr__res_high_po w=0.35 l=200 $ 5 x 190 kohm: ~0.95 Mohm
XRL1 rl1 rl2 VNEG sky130_fd_pr__res_high_po w=0.35 l=200 $ as above
XRL2 rl2 rl3 VNEG sky130_fd_pr__res_high_po w=0.35 l=200 $ as above
XRL3 rl3 rl4 VNEG sky130_fd_pr__res_high_po w=0.35 l=200 $ as above
XRL4 rl4 ibl VNEG sky130_fd_pr__res_high_po w=0.35 l=200 $ as above
XCL ibl VDD sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ ~3 pF to VDD (the loads' sources): tau ~3 us; holds Vsg on VDD steps
* compensation: Cc from OUT through Rz to o1
XRZ o1 nz VNEG sky130_fd_pr__res_high_po w=0.5 l=200 $ Rz ~130 kohm (>> 1/gm5 = 1.2 kohm): left-half-plane zero near 160 kHz
XCC0 nz OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ Cc unit 1.3 pF; 6 units = 7.8 pF
XCC1 nz OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ as above
XCC2 nz OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ as above
XCC3 nz OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ as above
XCC4 nz OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ as above
XCC5 nz OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ as above
.ends buffer
