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
* comparator branch: 0.42 of a unit (52 nA) into a PMOS diode, copied 1:1 to IB_CMP; the comparator's tail doubles
* it (doc/design.md, comparator): 0.1 uA from VDD here, 0.5 uA before. l 4 throughout, as the diode's units: a
* copy of l 8 (31 nA meant) gave 20 to 50 nA from -40 to 125 C against the units' l 4
XMC0 pc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 0.105 against the unit's 0.25: 52 nA
XMPC pc pc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS diode, 52 nA; l 4 for matching
XMPO IB_CMP pc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy; Vds >= 0.9 V at ss with the comparator's diode at 0.7 V
* buffer branch: one unit (keep bias, 0.125 uA) always, seven more (boost, 1 uA in all) while BOOST is high,
* all through a switch opened while OK is low
XMB0 nb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keep: 1/9 of IBIAS
XMB1 nbb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost: 1/9 of IBIAS
XMB2 nbb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost
XMB3 nbb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost
XMB4 nbb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost
XMB5 nbb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost
XMB6 nbb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost
XMB7 nbb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost
XMSB nb BOOST nbb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost switch: 9 mV at 0.875 uA
XMSW IB_BUF OK nb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-switch: 10 mV at 1 uA, keeps the units saturated
XMPU IB_BUF OK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ OK low: IB_BUF to VDD, buffer PMOS gates off
* wire loads (estimated, not drawn): met1/met2 over field at about 0.1 fF/um with fringe, to the substrate (VSS)
CWIBIAS IBIAS VSS 20f $ from the IBIAS pin, about 200 um
CWPC pc VSS 2f $ local
CWIBC IB_CMP VSS 15f $ to the comparator, about 150 um
CWNB nb VSS 3f $ the keep unit and the boost switch to the OK switch, about 30 um
CWNBB nbb VSS 3f $ seven units to the boost switch, about 30 um
CWIBB IB_BUF VSS 10f $ to the buffer, about 100 um
.ends bias
