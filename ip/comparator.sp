* comparator: 5T OTA, a current-limited output stage, hysteresis by current steering while HEN is high, auto-zero on
* EQ (doc/design.md).
.subckt comparator VDD VSS INP INN IB EQ HEN OUT
* bias: IB's diode and the tail, a 1:2 mirror
XMN0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=4 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ 52 nA from the bias block; half MT's width, long for the copy
XMT T IB VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=4 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ twice MN0: tail 104 nA, which still slews A (0.85 pF) 0.12 V/us in the auto-zero
* input pair: weak inversion (W/L 4 at 52 nA), 4 um2 each: sigma(Vos) = 3.356 mV um x sqrt(2/4) = 2.4 mV
* before the auto-zero; drawn as two fingers of 2 um (pd = ps = 2 x 2 x 2.29), as is the load
XM1 X INN T VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ INN side, into the diode load
XM2 Y INP T VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ INP side, drives Y; matched to M1
* mirror load
XM3 X X VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ diode load, 8 um2 for the mirror's match
XM4 Y X VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ equal to M3
* hysteresis: Ih from MH while HEN is high (tester mode, where the flag is read as it stands), steered by OUT.
* In the loop (HEN low) the auto-zero starts every wait at the trip point; a hysteresis there latches on the
* auto-zero's release and then asks A to move by its width before the flag changes (doc/failures.md).
XMH H IB HS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 0.0525 against MN0's 0.9375 (MT's 1.875): Ih = 0.028 It, a few mV of hysteresis
XMHE HS HEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum: Ih on with HEN high
XMSY Y OUT H VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum: on with OUT high (Y side)
XMSX X Y H VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum: on with Y high = OUT low (X side)
* output stage: a PMOS common source into a current sink (12 nA, a copy of IB), so that Y resting at the stage's
* threshold costs 12 nA, not the microampere of an inverter's crowbar. Its threshold lies near V(B) at 25 C, where
* the auto-zero leaves Y (Y = A = about B): the comparator then starts each wait at its trip point (a threshold
* 0.24 V lower put the first trip 2.2 mV off at ss, 25 C). MPI at 12 nA puts it within 6 to 41 mV of the former
* inverter's (PMOS 8/0.15 against NMOS 0.42/8) at every corner, -40 to 125 C: 0.96 V at ss, 1.18 V at tt, 25 C.
XMPI OUT Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short: Vsg at 12 nA = VDD - V(B) at 25 C (0.64 V at tt)
XMNI OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 $ sink, W/L 0.21 against MN0's 0.9375, l 4 as MN0: 12 nA, OUT's fall 0.6 V/us into 20 fF
* auto-zero: EQB = NOT EQ; the PMOS switch closes Y onto INP while EQ is high
XMEP EQB EQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter: drives one gate
XMEN EQB EQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMEQ INP EQB Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 70 kohm on, against the OTA's MOhm output; 1 fC of channel charge, 3 mV on A
.ends comparator
