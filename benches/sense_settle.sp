sense_settle: how far A and B are from settled half a wait after the code steps from 30 to 31 (analog core)
* Design data, no row: the sense array's budget (doc/design.md, "Budgets"): A and B settle to 10 mV within half
* the wait (244 us) at 25 C, code 31, ss. Run it with `--corner ss_cold --at temp=25` (ss, 1.62 V, VNEG -0.95 V).
* The analog core with the drawn cells as signoff extracts them, no test current, tester mode off. The loop's

.include ../ip/cuewell_core.sp
.param vdd=1.8 vneg=-1.0
.param tclk={1/32768}
.param teq=30.5u
.param tdec={teq + 15/32768}
.param code0=30
.csparam tdec_cs={tdec}
.csparam tclk_cs={tclk}
.csparam tstop_cs={tdec + 16/32768 + 5u}

* bench environment (doc/design.md, "Bench environment")
vvdd vdd 0 {vdd}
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

* EQ high through the operating point, released at teq; high again for the clock after the decision at tdec
veq eq 0 pwl(0 {vdd} {teq - 0.5u} {vdd} {teq + 0.5u} 0 {tdec - 0.5u} 0 {tdec + 0.5u} {vdd}
+ {tdec + tclk - 0.5u} {vdd} {tdec + tclk + 0.5u} 0)
* BOOST high for the clock after the decision (the code moves there in the step run; in the held run it is the
* same waveform, so that the two differ only by the code)
vboost boost 0 pwl(0 0 {tdec - 0.5u} 0 {tdec + 0.5u} {vdd} {tdec + tclk - 0.5u} {vdd} {tdec + tclk + 0.5u} 0)
* code 30 = 11110 and 31 = 11111: only bit 0 moves; code0 = 30 (step) or 31 (held)
vc0 c0 0 pwl(0 {vdd*(code0 - 30)} {tdec - 0.5u} {vdd*(code0 - 30)} {tdec + 0.5u} {vdd})
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 {vdd}

xcore vdd vss vneg vrefn ibias pw atest snsa snsb c0 c1 c2 c3 c4 flag tmode ok eq boost cuewell_core

* How the figures are made:
* step is made as the search makes it (rtl/search.sv): at a decision the code moves and EQ (the auto-zero) and
* BOOST (the buffer's full bias) are high for the one clock after it, through the output bridge's 1 us edges.
* Two transients with the same EQ and BOOST waveforms and no mismatch (one run is one sample):
*   step  the operating point at code 30 with EQ high; EQ falls at teq; a wait at code 30; at the decision tdec
*         (teq + 15 clocks) the code steps to 31, EQ and BOOST are high for a clock; on to the next decision
*   held  the same at code 31 throughout, from the operating point at code 31: A and B as if the code had
*         always been 31
* What is left of code 30 is the difference of the two: at thalf = tdec + 244 us,
*   a_err_mv, b_err_mv   abs(V(A) step - V(A) held) and the same for B, mV (the budget: 10 mV)
* and where the next decision reads the flag (the synchroniser's first flop, two clocks before the decision:
* tdec + 14 clocks),
*   ab_err_mv            abs of the difference of V(A) - V(B) between the runs, mV
*   ab_step_mv, ab_held_mv  V(A) - V(B) there in each run, mV (the comparator's input)
*   a_eq_err_mv, b_eq_err_mv  abs of the differences of A and of B as EQ falls after the step, mV
* pw_err_mv: abs(V(PW) step - V(PW) held) at thalf, mV; a_dc_mv, b_dc_mv: the operating points' A and B at
* code 30 less those at code 31 (what the step has to move B by, and A with EQ high), mV. The deck quits with code 3, printing no figure, if
* either transient ends short of its stop time.
.control
set noaskquit
save v(snsa) v(snsb) v(pw)
let thalf = tdec_cs + 244u
let tread = tdec_cs + 14*tclk_cs
let teqf = tdec_cs + tclk_cs + 1u
* step: code 30, then 31
tran 0.5u $&tstop_cs 0 2u
if time[length(time) - 1] < tstop_cs - 1u
  echo ERROR: the step run ended short of its stop time
  quit 3
end
meas tran a1 find v(snsa) at=$&thalf
meas tran b1 find v(snsb) at=$&thalf
meas tran p1 find v(pw) at=$&thalf
meas tran ar1 find v(snsa) at=$&tread
meas tran br1 find v(snsb) at=$&tread
meas tran ae1 find v(snsa) at=$&teqf
meas tran be1 find v(snsb) at=$&teqf
let a01 = v(snsa)[0]
let b01 = v(snsb)[0]
* held: code 31 throughout
alterparam code0 = 31
reset
tran 0.5u $&tstop_cs 0 2u
if time[length(time) - 1] < tstop_cs - 1u
  echo ERROR: the held run ended short of its stop time
  quit 3
end
meas tran a2 find v(snsa) at=$&thalf
meas tran b2 find v(snsb) at=$&thalf
meas tran p2 find v(pw) at=$&thalf
meas tran ar2 find v(snsa) at=$&tread
meas tran br2 find v(snsb) at=$&tread
meas tran ae2 find v(snsa) at=$&teqf
meas tran be2 find v(snsb) at=$&teqf
let a_err_mv = 1000*abs(tran1.a1 - a2)
let b_err_mv = 1000*abs(tran1.b1 - b2)
let pw_err_mv = 1000*abs(tran1.p1 - p2)
let ab_step_mv = 1000*(tran1.ar1 - tran1.br1)
let ab_held_mv = 1000*(ar2 - br2)
let ab_err_mv = abs(ab_step_mv - ab_held_mv)
let a_eq_err_mv = 1000*abs(tran1.ae1 - ae2)
let b_eq_err_mv = 1000*abs(tran1.be1 - be2)
let a_dc_mv = 1000*(tran1.a01 - v(snsa)[0])
let b_dc_mv = 1000*(tran1.b01 - v(snsb)[0])
let a_half_v = a2
let b_half_v = b2
print a_err_mv b_err_mv pw_err_mv ab_err_mv ab_step_mv ab_held_mv a_eq_err_mv b_eq_err_mv a_dc_mv b_dc_mv a_half_v b_half_v
.endc
.end
