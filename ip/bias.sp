* bias: mirrors of the bench's IBIAS (1 uA from VDD, 10 Mohm across: about 1.12 uA reaches the diode). (doc/design.md)
.subckt bias VDD VSS VNEG IBIAS OK BOOST IB_CMP IB_BUF IB_BR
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
* comparator branch: a quarter of 0.42 unit (13 nA meant) into a PMOS diode, copied 1:4 to IB_CMP (52 nA meant); the
* comparator's tail doubles it (doc/design.md, comparator): 80 nA from VDD here at tt where a 1:1 copy took 130 nA.
* l 4 throughout, as the diode's units: the reference is four of w 0.42 l 4 in series (one device of l 16 in
* effect, with the units' threshold and drift); a single copy of l 8 gave 20 to 50 nA from -40 to 125 C against
* the units' l 4
XMC0 pc IBIAS pc1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of four: W/L 0.026 against the unit's 0.25
XMC1 pc1 IBIAS pc2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
XMC2 pc2 IBIAS pc3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
XMC3 pc3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack
XMPC pc pc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PMOS diode, one unit; l 4 for matching
XMPO0 IB_CMP pc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:4 copy, four units; Vds >= 0.9 V at ss with the comparator's diode at 0.7 V
XMPO1 IB_CMP pc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy unit
XMPO2 IB_CMP pc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy unit
XMPO3 IB_CMP pc VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy unit
* buffer branch: one unit (0.125 uA) in either state, through a switch opened while OK is low. The buffer's boost
* switches its own stages at constant current density (ip/buffer.sp), so its diode takes the same current in keep
* and boost, and BOOST is not used in this block.
XMB0 nb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/9 of IBIAS
XMSW IB_BUF OK nb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-switch: 1 mV at 0.125 uA, keeps the unit saturated
XMPU IB_BUF OK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ OK low: IB_BUF to VDD, buffer PMOS gates off
* the buffer's class AB reference IB_BR (its IBR): a 5 V PMOS diode as the buffer's XMP0 (w 2 l 1) on a second unit,
* switched as IB_BUF, so that it sits at IB_BUF's level; the buffer's class AB chain ends on it, not on IB_BUF, and
* what Cq drives through the chain (80 to 100 nA while o1 climbs after the release from DIS) lands here and not in
* the buffer's tail bias (doc/failures.md). 0.125 uA more from VDD while OK is high (0.23 uW at tt).
XMB1 nbr IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/9 of IBIAS, as XMB0
XMSW2 IB_BR OK nbr VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-switch, as XMSW
XMPU2 IB_BR OK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ OK low: IB_BR to VDD, as XMPU
XMPR IB_BR IB_BR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode: the buffer's XMP0 unit at the same current, so IB_BR ~ IB_BUF
* wire loads (estimated, not drawn): met1/met2 over field at about 0.1 fF/um with fringe, to the substrate (VSS)
CWIBIAS IBIAS VSS 20f $ from the IBIAS pin, about 200 um
CWPC pc VSS 3f $ local
CWPCS pc1 VSS 1f $ the stack, local
CWIBC IB_CMP VSS 15f $ to the comparator, about 150 um
CWNB nb VSS 3f $ the unit to the OK switch, about 30 um
CWIBB IB_BUF VSS 10f $ to the buffer, about 100 um
CWNBR nbr VSS 3f $ the unit to its switch, about 30 um
CWIBR IB_BR VSS 10f $ to the buffer, about 100 um
.ends bias
