cue-well dacbuf: buffered p-well voltage against -20 mV x code, all 32 codes, the whole analog core, keep state
.include ../ip/cuewell_core.sp
* Row pwell_error (dacbuf.err_max_mv, at most 15 mV, 30 mismatch samples at each corner). err_max_mv = max over the
* 32 codes of abs(V(PW) + 0.02 code), in mV, with BOOST low: the keep state, in which the loop decides and PW rests
* between steps. Each code is an operating point of the whole core (a .dc sweep of the code, as benches/trip.sp
* sweeps it): the settled PW itself, which a transient in the keep state (loop bandwidth about 1.5 kHz) would take
* milliseconds a code to reach. The sense array, the tswitch, the clamps' leakage and the DAC tree load PW and the
* DAC as they do in the IP. The code bits come from one swept source (bit k = VDD x (floor(code/2^k) mod 2)),
* TMODE and EQ low.
* Solve: each .dc point by Newton, then gmin stepping, then source stepping, then ngspice's transient operating
* point (optran 0 1 1: 5 ms in 100 us steps from zero, in which vneg_ok releases and the keep state brings PW to the
* code), at gmin 1e-13 S: 0.1 pA a node at 1 V, against 4 nA in each side of the buffer's pair in keep (1 uV at
* its input at most). At the kit's 1e-18 S, gmin stepping missed most points (a "singular matrix" at the sense
* array's inner stack nodes, fA at -40 C); with the transient operating point alone (optran 1 0 0), 3 of 6
* mismatch samples at tt stopped with "timestep too small" at one code or another, and at 1e-15 S one sample of
* three at ss_cold did (doc/failures.md). At 1e-13 S every point of those samples converged by gmin stepping, at
* the same values as 1e-15 S where that converged (tt, sample 70001: 4.5775 mV against 4.5798 mV, 2026-12-24), in
* about 15 CPU s a run. ok_min_v shows that vneg_ok had released at every point (with OK low the buffer is held
* off and the error reads large).
* Bench environment as in doc/design.md.
VDD vdd 0 {vdd}
VNEGS vnegs 0 {vneg}
RVNEG vnegs vneg 100
VREFS vrefs 0 -0.62
RREF vrefs vrefn 1k
IIB vdd ibias 1u
RIB vdd ibias 10meg
CPW pw 0 200p
RAT atest 0 1meg
VTM tmode 0 0
VEQ eq 0 0
* BOOST low: the keep state
VBST boost 0 0
* the code, swept
VCODE code 0 0
BC0 c0 0 v={vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
BC1 c1 0 v={vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
BC2 c2 0 v={vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
BC3 c3 0 v={vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
BC4 c4 0 v={vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
xcore vdd 0 vneg vrefn ibias pw atest snsa snsb c0 c1 c2 c3 c4 flag tmode ok eq boost cuewell_core
.control
set noaskquit
save v(pw) v(ok) v(code)
option gmin=1e-13 gminfactor=100
optran 0 1 1 100u 5m 0
dc vcode 0 31 1
let err = abs(v(pw) + 0.02*v(code))*1000
let emax = 0
let ecode = -1
let k = 0
while k < 32
  let pwk = v(pw)[k]
  let ek = err[k]
  echo code=$&k pw=$&pwk err_mv=$&ek
  if ek > emax
    let emax = ek
    let ecode = k
  end
  let k = k + 1
end
let okmin = vecmin(v(ok))
echo worst_code = $&ecode
echo ok_min_v = $&okmin
echo err_max_mv = $&emax
.endc
.end
