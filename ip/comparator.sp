* comparator: continuous-time comparator of the leakage monitor: a five-transistor OTA (nfet_01v8
* input pair, pfet_01v8 mirror load), an inverter, and hysteresis by current steering.
* OUT = VDD when V(INP) > V(INN) (INP = A, INN = B in the core). IB: 0.25 uA from the bias block, taken by
* the diode MN0 and mirrored 1:1 into the tail.
* Orientation: INN's device feeds the diode load M3, INP's device drives the output node Y, so Y falls
* when INP rises. With INP far above INN, INP's device can carry no more than M4 mirrors from INN's, so
* both carry It/2 and Y rests just above the tail node, at V(INN) - Vgs(It/2) (0.3 to 0.95 V over the
* corners): the inverter's threshold is set high (wide PMOS, long NMOS) to read that as a low.
* Hysteresis: MH sinks Ih = 0.028 It (W/L ratio 0.0525 : 1.875), steered into Y while OUT is high (holds Y
* low) or into X while Y is high, i.e. OUT low (raises M4's current, holds Y high). Both switches are NMOS:
* a PMOS switch from X (VDD - 0.8 V at ss) would not turn on at ss. Flipping then needs I1 - I2 = +-Ih, i.e.
* V(INP) - V(INN) = +-2 n Ut atanh(0.028), about +-2 mV at 25 C in weak inversion: a few mV wide, well
* below A's step per code near the balance (20 to 30 mV), so the flag keeps no memory of the last decision
* but for inputs within a few mV.
* Equaliser: while EQ is high (one clock after each decision) a PMOS switch shorts INP to INN, so that the
* sense node A starts every wait at B and moves only by the new code's current difference; off, its gate
* sits at VDD, above both inputs.
* Budget at tt: IB 0.25 uA + tail 0.25 uA + Ih 7 nA, about 0.9 uW, and the inverter off in either rest.
.subckt comparator VDD VSS INP INN IB EQ OUT
* bias: IB's diode and the tail, a 1:1 mirror
XMN0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 7.5/4: moderate inversion at 0.25 uA, long for the 1:1 copy
XMT T IB VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ equal to MN0: tail 0.25 uA (<= 1 uA)
* input pair: weak inversion (W/L 4 at 125 nA), 4 um2 each: sigma(Vos) = 3.356 mV um x sqrt(2/4) = 2.4 mV,
* small against A's swing; small gate (about 10 fF) on the sense node A, whose capacitance sets its slew
XM1 X INN T VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ INN side, into the diode load
XM2 Y INP T VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ INP side, drives Y; matched to M1
* mirror load
XM3 X X VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode load, 8 um2 for the mirror's match
XM4 Y X VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to M3
* hysteresis: Ih from MH, steered by OUT
XMH H IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 0.0525 against MN0's 1.875: Ih = 0.028 It, a few mV of hysteresis
XMSY Y OUT H VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum: on with OUT high (Y side)
XMSX X Y H VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum: on with Y high = OUT low (X side)
* inverter: threshold about 1.2 V, above Y's low rest
XMPI OUT Y VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide: wins while Y is at its low rest
XMNI OUT Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, narrow: raises the threshold, limits the crowbar
* equaliser: EQB = NOT EQ; the PMOS switch conducts while EQ is high
XMEP EQB EQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter: drives one gate
XMEN EQB EQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMEQ INP EQB INN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 70 kohm on: shorts A (0.4 pF) in 30 ns, softly; 1 fC of channel charge, 3 mV on A
.ends comparator
