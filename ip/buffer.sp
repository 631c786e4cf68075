* buffer: unity follower that drives the p-well PW (200 pF nominal, 50 to 500 pF), VDD to VNEG (-1.0 V rail).
* Two-stage Miller on g5v0d10v5: PMOS pair (n-well tied to the tail node, no body effect, for
* headroom at ss -40 C with the input at 0 V) into an NMOS mirror; NMOS common-source second stage
* with a PMOS current-source load; Miller capacitor with a res_high_po nulling resistor, which puts
* the zero in the left half plane under the output pole at 500 pF.
* Bias: IB is SUNK by the bias block (1 uA); PMOS unit w 4 l 2 carries 1 uA. Tail 2 units (2 uA);
* load 28 units (28 uA): rising slew 28 uA / 200 pF = 0.14 V/us. NMOS unit w 2 l 2 at 1 uA: the
* mirror units and the 28 second-stage units run at one current density, so the systematic
* offset is nil. Quiescent at tt: 90 uW with its 1 uA reference (transient, hand run; budget 100).
* While IB is held at VDD (OK low) the currents are cut: 47 nA left into VNEG at tt (was 31 uA).
.subckt buffer VDD VNEG IB INP INN OUT
XMP0 IB IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 1 uA from the bias block; l 2 for matching
* tail: two units
XMT0 tail IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA; Vdsat ~0.15 V, 0.3 V left at ss with INP at 0 V
XMT1 tail IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
* input pair: w 2 l 2, 1 uA each, moderate inversion (gm/I ~ 12 /V): GBW = gm1/Cc
XM1 o1a INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feedback input (OUT)
XM2 o1 INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM1; signal input (DAC)
* NMOS mirror load in a VNEG p-well: one unit each
XM3 o1a o1a VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, 1 uA
XM4 o1 o1a VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XM3; o1 drives the second stage
* second stage: 28 NMOS units (common source) and 28 PMOS units (load)
XM5_0 OUT o1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the output stage, 1 uA like XM3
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
XM6_0 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit, 1 uA like XMP0
XM6_1 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_2 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_3 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_4 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_5 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_6 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_7 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_8 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_9 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_10 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_11 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_12 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_13 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_14 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_15 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_16 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_17 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_18 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_19 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_20 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_21 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_22 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_23 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_24 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_25 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_26 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XM6_27 OUT IB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
* compensation: Cc from OUT through Rz to o1
XRZ o1 nz VNEG sky130_fd_pr__res_high_po w=0.5 l=200 $ Rz ~130 kohm (>> 1/gm5 = 1.2 kohm): left-half-plane zero near 160 kHz
XCC0 nz OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ Cc unit 1.3 pF; 6 units = 7.8 pF: GBW ~120 kHz
XCC1 nz OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ as above
XCC2 nz OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ as above
XCC3 nz OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ as above
XCC4 nz OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ as above
XCC5 nz OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ as above
.ends buffer
