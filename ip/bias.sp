* bias: mirrors of the bench's IBIAS (1 uA from VDD, 10 Mohm across: about 1.12 uA reaches the diode). (doc/design.md)
.subckt bias VDD VSS VNEG IBIAS OK BOOST IB_CMP IB_BUF
* reference diode: nine units
XMD0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit: 0.125 uA, weak inversion
XMD1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMD2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMD3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMD4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMD5 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMD6 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMD7 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
XMD8 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit
* comparator branch: two units -> 0.25 uA into a PMOS diode, copied 1:1 to IB_CMP
XMC0 pc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2/9 of IBIAS
XMC1 pc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2/9 of IBIAS
XMPC pc pc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS diode, 0.25 uA; l 4 for matching
XMPO IB_CMP pc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy; Vds >= 0.9 V at ss with the comparator's diode at 0.7 V
* buffer branch: one unit (0.125 uA) in either state, through a switch opened while OK is low. The buffer's boost
* switches its own stages at constant current density (ip/buffer.sp), so its diode takes the same current in keep
* and boost, and BOOST is not used in this block.
XMB0 nb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/9 of IBIAS
XMSW IB_BUF OK nb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-switch: 1 mV at 0.125 uA, keeps the unit saturated
XMPU IB_BUF OK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ OK low: IB_BUF to VDD, buffer PMOS gates off
* wire loads (estimated, not drawn): met1/met2 over field at about 0.1 fF/um with fringe, to the substrate (VSS)
CWIBIAS IBIAS VSS 20f $ from the IBIAS pin, about 200 um
CWPC pc VSS 2f $ local
CWIBC IB_CMP VSS 15f $ to the comparator, about 150 um
CWNB nb VSS 3f $ the unit to the OK switch, about 30 um
CWIBB IB_BUF VSS 10f $ to the buffer, about 100 um
.ends bias
