cue-well kick: the p-well under a domain's kick, VDD stepped by 100 mV with the load split half to VDD, keep state
.include ../ip/cuewell_core.sp
* Row pwell_kick_recovery (kick.kick_recover_us, at most 200 us, every corner): the whole analog core settled at code
* 15 and at code 31 with BOOST low (the keep state, in which the loop decides), the p-well load {cload} split half
* to VDD (a domain's deep n-well and wells) and half to VSS. VDD steps up by 100 mV in 1 us at 300 us and back 300 us
* later. For each code, v0 is V(PW) just before the step; the recovery of each edge is the time from the edge to
* the last time abs(V(PW) - v0) exceeds 5 mV before the next edge (or the end of the run, 200 us after the second
* edge, so that a recovery that takes longer reads 200 us and more). kick_recover_us is the worse of both edges
* and both codes; kick_peak_mv the largest abs(V(PW) - v0) (no limit: design data).
* Start: the operating point with BOOST low, 300 us before the first edge. Where gmin stepping misses it (ss_cold),
* ngspice's transient operating point runs 1 s in 1 ms steps (optran, as benches/trip.sp), long enough for
* vneg_ok's release and for the keep state to settle PW at the code. gmin 1e-15 S as in benches/settle.sp (1e-15 S x 1 V is a
* billionth of the buffer's keep current). The code bits are sources at 0 or VDD; EQ and TMODE low.
* The recoveries come from the waveform itself (the last sample outside the band in each window), not from a
* measure that can fail.
* Bench environment as in doc/design.md (VNEG through 100 ohm, VREFN through 1 kohm, IBIAS 1 uA with 10 Mohm
* across).
.param cload=200p
.param code=15
.param t1=300u
VDD vdd 0 pwl(0 {vdd} {t1} {vdd} {t1+1u} {vdd+0.1} {t1+300u} {vdd+0.1} {t1+301u} {vdd})
VNEGS vnegs 0 {vneg}
RVNEG vnegs vneg 100
VREFS vrefs 0 -0.62
RREF vrefs vrefn 1k
IIB vdd ibias 1u
RIB vdd ibias 10meg
CPWD pw vdd {cload/2}
CPWS pw 0 {cload/2}
RAT atest 0 1meg
VTM tmode 0 0
REQ eq 0 1k
VBST boost 0 0
* the code's bits: bit k = VDD x (floor(code/2^k) mod 2)
VC0 c0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
VC1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VC2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VC3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
VC4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
xcore vdd 0 vneg vrefn ibias pw atest snsa snsb c0 c1 c2 c3 c4 flag tmode ok eq boost cuewell_core
.control
set noaskquit
save v(pw) v(ok)
option gmin=1e-15 noopiter gminfactor=100
optran 0 1 1 1m 1 0
* made before any analysis, in the const plot, so that every later plot sees them
let rmax = 0
let pmax = 0
foreach cd 15 31
  alterparam code = $cd
  reset
  tran 0.1u 821u 0 1u
* a failed measure keeps its old value: v0 and okv start at values that fail the row
  let v0 = 1
  let okv = 0
  meas tran v0 find v(pw) at=299u
  meas tran okv find v(ok) at=299u
  let e = abs(v(pw) - v0)
* the last time outside the 5 mV band in each window, from its edge (0: never left it; a window's length: not
* back by its end, a fail)
  let out1 = (e gt 5m)*(time ge 300u)*(time le 599u)
  let out2 = (e gt 5m)*(time ge 600u)*(time le 820u)
  let r1 = vecmax(out1*(time - 300u))/1u
  let r2 = vecmax(out2*(time - 600u))/1u
  let emax = vecmax(e*(time ge 300u))
  let pk = emax*1000
  echo code=$cd ok=$&okv v0=$&v0 peak_mv=$&pk recover_up_us=$&r1 recover_down_us=$&r2
  if r1 > rmax
    let rmax = r1
  end
  if r2 > rmax
    let rmax = r2
  end
  if pk > pmax
    let pmax = pk
  end
  if okv < 1
    let rmax = 1000
  end
end
echo kick_peak_mv = $&pmax
echo kick_recover_us = $&rmax
.endc
.end
