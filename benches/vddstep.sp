vddstep: V(A) - V(B) at the decision after a step of VDD within a wait (analog core)
* Design data, no row: how much of a supply step inside a wait the comparator reads as leakage
* (doc/crossings.md, "Supply movement within a wait").
* The analog core at a fixed code (the balance's, with the bench's test current itest sunk from SNSB as the
* inrange bench sizes it), tester mode off. The operating point is taken with EQ high, so every wait starts
* from the auto-zero with B settled; EQ falls at teq (one clock, 1 us edges, as the search's output bridge
* gives it), and the decision reads the flag 13 clocks later (two-flop synchroniser: tdec = teq + 396.7 us).
* VDD steps by vstep (1 us edge) tstep after EQ falls. Two transients, vstep = 0 and vstep as set:
*   ab_mv       V(A) - V(B) at the decision without the step, mV
*   ab_step_mv  the same with the step
*   shift_mv    their difference, and gain = shift_mv / vstep (V/V)
*   ja_mv, jb_mv  how far A and B follow the step 5 us after it (step run minus plain run), mV
*   f0, f1      the flag at the decision, plain and with the step (V)
* A run is one sample: the two transients share the mismatch draw.

.include ../ip/cuewell_core.sp
.param vdd=1.8 vneg=-1.0
.param itest=0 code=15 vstep=-10m tstep=170u
.param teq=30.5u tdec={teq + 13/32768}
.param vstep_now=0
.csparam vstep_cs={vstep}
.csparam tstep_cs={teq + tstep}
.csparam tdec_cs={tdec}
.csparam tstop_cs={tdec + 5u}

* bench environment, VDD with its step, 10 to 90 % in 1 us (each brace holds one name: ngspice's B source
* misread {teq + tstep} and stepped VDD at time 0)
bvdd vdd 0 V = {vdd} + {vstep_now}*0.5*(1 + tanh(2.197e6*(time - {teq} - {tstep})))
vss vss 0 0
vneg vnegs 0 {vneg}
rneg vnegs vneg 100
vrefn vrefns 0 -0.62
rrefn vrefns vrefn 1k
ibias vdd ibias 1u
rbias vdd ibias 10meg
cpw pw 0 200p
ratest atest 0 1meg
vtmode tmode 0 0
btest snsb 0 I = itest*(1 - exp(-max(v(snsb), 0)/0.1)) + 1e-12*sgn(itest)*v(snsb)

* EQ high through the operating point, released at teq with a 1 us edge
veq eq 0 pwl(0 {vdd} {teq - 0.5u} {vdd} {teq + 0.5u} 0)
* BOOST low: the buffer's keep bias, as between the loop's steps
vboost boost 0 0

* the code, fixed: bit k = vdd x (floor(code/2^k) mod 2)
vc0 c0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}

xcore vdd vss vneg vrefn ibias pw atest snsa snsb c0 c1 c2 c3 c4 flag tmode ok eq boost cuewell_core

.control
save v(snsa) v(snsb) v(flag)
let tj = tstep_cs + 5u
let tb = tstep_cs - 1u
* plain run
tran 0.5u $&tstop_cs 0 2u
meas tran a0 find v(snsa) at=$&tdec_cs
meas tran b0 find v(snsb) at=$&tdec_cs
meas tran aj0 find v(snsa) at=$&tj
meas tran bj0 find v(snsb) at=$&tj
meas tran f0 find v(flag) at=$&tdec_cs
* with the step
alterparam vstep_now = $&vstep_cs
reset
tran 0.5u $&tstop_cs 0 2u
meas tran a1 find v(snsa) at=$&tdec_cs
meas tran b1 find v(snsb) at=$&tdec_cs
meas tran aj1 find v(snsa) at=$&tj
meas tran bj1 find v(snsb) at=$&tj
meas tran f1 find v(flag) at=$&tdec_cs
let ab_mv = 1000*(tran1.a0 - tran1.b0)
let ab_step_mv = 1000*(a1 - b1)
let shift_mv = ab_step_mv - ab_mv
let gain = shift_mv/(1000*vstep_cs)
let ja_mv = 1000*(aj1 - tran1.aj0)
let jb_mv = 1000*(bj1 - tran1.bj0)
print ab_mv ab_step_mv shift_mv gain ja_mv jb_mv
.endc
.end
