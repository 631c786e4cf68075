* sense_array: the monitor's off nfet_01v8_lvt singles and stacks in one deep-n-well p-well (doc/design.md).
.subckt sense_array A B PW VSS VDD
* singles N1: 7/0.15, drain at A: the single's subthreshold plus one drain junction
XN1_1 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_2 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_3 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_4 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_5 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_6 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_7 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_8 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_9 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_10 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_11 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_12 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_13 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_14 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_15 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_16 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_17 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_18 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_19 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_20 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_21 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_22 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_23 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_24 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_25 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_26 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_27 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_28 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_29 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_30 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_31 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_32 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_33 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_34 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_35 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_36 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_37 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_38 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_39 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_40 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_41 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_42 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_43 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_44 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_45 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_46 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_47 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_48 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_49 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_50 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_51 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_52 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_53 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_54 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_55 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_56 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_57 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_58 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_59 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_60 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_61 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_62 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_63 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_64 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_65 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_66 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_67 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_68 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_69 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_70 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_71 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_72 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_73 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_74 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_75 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_76 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_77 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
XN1_78 A VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ single: L like logic NMOS, widest-leaking W bin
* stacks N2 over N3: 7/0.15 each, N2's drain at B; the shared middle node m<i> is split half and half
XN2_1 B VSS M1 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_1 M1 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_2 B VSS M2 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_2 M2 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_3 B VSS M3 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_3 M3 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_4 B VSS M4 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_4 M4 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_5 B VSS M5 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_5 M5 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_6 B VSS M6 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_6 M6 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_7 B VSS M7 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_7 M7 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_8 B VSS M8 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_8 M8 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_9 B VSS M9 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_9 M9 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_10 B VSS M10 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_10 M10 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_11 B VSS M11 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_11 M11 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_12 B VSS M12 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_12 M12 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_13 B VSS M13 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_13 M13 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_14 B VSS M14 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_14 M14 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_15 B VSS M15 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_15 M15 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_16 B VSS M16 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_16 M16 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_17 B VSS M17 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_17 M17 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_18 B VSS M18 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_18 M18 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_19 B VSS M19 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_19 M19 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_20 B VSS M20 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_20 M20 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_21 B VSS M21 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_21 M21 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_22 B VSS M22 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_22 M22 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_23 B VSS M23 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_23 M23 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_24 B VSS M24 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_24 M24 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_25 B VSS M25 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_25 M25 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_26 B VSS M26 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_26 M26 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_27 B VSS M27 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_27 M27 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_28 B VSS M28 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_28 M28 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_29 B VSS M29 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_29 M29 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
XN2_30 B VSS M30 PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21 $ stack top: as N1; source = half the middle diffusion
XN3_30 M30 VSS VSS PW sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58 $ stack foot: as N1; drain = half the middle diffusion
.ends sense_array
