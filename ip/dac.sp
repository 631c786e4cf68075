* dac: 5-bit string DAC, OUT = -20 mV x code (code 0 -> VSS, code 31 -> VREFN = -0.62 V). (doc/design.md)
.subckt dac VDD VSS VNEG VREFN D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B OUT
* string: w 1 um, l 50 um: 50 squares at 325 ohm/sq plus the heads, about 16.6 kohm a segment
XR1 VSS t1 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 1: 20 mV
XR2 t1 t2 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 2: 20 mV
XR3 t2 t3 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 3: 20 mV
XR4 t3 t4 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 4: 20 mV
XR5 t4 t5 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 5: 20 mV
XR6 t5 t6 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 6: 20 mV
XR7 t6 t7 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 7: 20 mV
XR8 t7 t8 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 8: 20 mV
XR9 t8 t9 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 9: 20 mV
XR10 t9 t10 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 10: 20 mV
XR11 t10 t11 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 11: 20 mV
XR12 t11 t12 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 12: 20 mV
XR13 t12 t13 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 13: 20 mV
XR14 t13 t14 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 14: 20 mV
XR15 t14 t15 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 15: 20 mV
XR16 t15 t16 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 16: 20 mV
XR17 t16 t17 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 17: 20 mV
XR18 t17 t18 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 18: 20 mV
XR19 t18 t19 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 19: 20 mV
XR20 t19 t20 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 20: 20 mV
XR21 t20 t21 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 21: 20 mV
XR22 t21 t22 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 22: 20 mV
XR23 t22 t23 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 23: 20 mV
XR24 t23 t24 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 24: 20 mV
XR25 t24 t25 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 25: 20 mV
XR26 t25 t26 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 26: 20 mV
XR27 t26 t27 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 27: 20 mV
XR28 t27 t28 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 28: 20 mV
XR29 t28 t29 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 29: 20 mV
XR30 t29 t30 VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 30: 20 mV
XR31 t30 VREFN VSS sky130_fd_pr__res_high_po w=1 l=50 $ segment 31: 20 mV
* level 0: bit D0
XM0_0 VSS D0B n0_0 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: leakage, not speed
XM0_1 t1 D0 n0_0 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_2 t2 D0B n0_1 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_3 t3 D0 n0_1 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_4 t4 D0B n0_2 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_5 t5 D0 n0_2 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_6 t6 D0B n0_3 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_7 t7 D0 n0_3 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_8 t8 D0B n0_4 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_9 t9 D0 n0_4 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_10 t10 D0B n0_5 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_11 t11 D0 n0_5 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_12 t12 D0B n0_6 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_13 t13 D0 n0_6 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_14 t14 D0B n0_7 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_15 t15 D0 n0_7 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_16 t16 D0B n0_8 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_17 t17 D0 n0_8 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_18 t18 D0B n0_9 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_19 t19 D0 n0_9 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_20 t20 D0B n0_10 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_21 t21 D0 n0_10 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_22 t22 D0B n0_11 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_23 t23 D0 n0_11 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_24 t24 D0B n0_12 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_25 t25 D0 n0_12 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_26 t26 D0B n0_13 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_27 t27 D0 n0_13 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_28 t28 D0B n0_14 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_29 t29 D0 n0_14 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_30 t30 D0B n0_15 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM0_31 VREFN D0 n0_15 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
* level 1: bit D1
XM1_0 n0_0 D1B n1_0 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM1_1 n0_1 D1 n1_0 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM1_2 n0_2 D1B n1_1 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM1_3 n0_3 D1 n1_1 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM1_4 n0_4 D1B n1_2 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM1_5 n0_5 D1 n1_2 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM1_6 n0_6 D1B n1_3 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM1_7 n0_7 D1 n1_3 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM1_8 n0_8 D1B n1_4 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM1_9 n0_9 D1 n1_4 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM1_10 n0_10 D1B n1_5 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM1_11 n0_11 D1 n1_5 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM1_12 n0_12 D1B n1_6 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM1_13 n0_13 D1 n1_6 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM1_14 n0_14 D1B n1_7 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM1_15 n0_15 D1 n1_7 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
* level 2: bit D2
XM2_0 n1_0 D2B n2_0 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM2_1 n1_1 D2 n2_0 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM2_2 n1_2 D2B n2_1 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM2_3 n1_3 D2 n2_1 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM2_4 n1_4 D2B n2_2 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM2_5 n1_5 D2 n2_2 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM2_6 n1_6 D2B n2_3 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM2_7 n1_7 D2 n2_3 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
* level 3: bit D3
XM3_0 n2_0 D3B n3_0 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM3_1 n2_1 D3 n3_0 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM3_2 n2_2 D3B n3_1 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM3_3 n2_3 D3 n3_1 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
* level 4: bit D4
XM4_0 n3_0 D4B OUT VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
XM4_1 n3_1 D4 OUT VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
.ends dac
