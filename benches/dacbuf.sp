cue-well dacbuf: buffered p-well voltage against -20 mV x code, all 32 codes, the whole analog core
.include ../ip/cuewell_core.sp
* The code bits C0..C4 are driven by the bench (0/VDD, as the logic would); TMODE = 0.
* A transient, not .op, which reads the tree's settled levels no better, started with uic (below): 80 us at
* code 0 (vneg_ok releases OK 14 to 50 us after the rail, the bias and VDD are good: bench release; with 50 us
* at code 0 the first slot read up to 12.8 mV at ss_cold, where OK rose near 48 us and the buffer had not
* settled from it; with 30 us and a release at 20 us, 3.1 mV against 1.2 mV once OK had long been high), then
* the 32 codes in Gray
* order, one every 10 us (slot k holds code
* g = k xor k/2: one bit moves at each step, which halves the level shifters' and the tree's edges, the
* bulk of the run's time points); V(PW) is sampled 0.5 us before each slot's end. Short, so that 90
* mismatch samples fit CI. Against 25 us slots (ss_cold, samples 1 to 6): codes after the larger Gray
* steps fall short of settled by up to 0.28 mV (code 24, after the 0.32 V step from 8) and 0.13 mV (code
* 12, after 4), the rest agree within 0.06 mV. The sense array, the tswitch, the clamps' leakage and the
* DAC tree load PW and the DAC as they do in the IP. err_max_mv = max over codes of abs(V(PW) + 0.02 code), in mV.
* Bit edges: smooth steps (tanh, tedge = 0.1 ns) with no breakpoints. The deck reads settled values only,
* and ngspice may take such an edge in one step and then resolve what follows: about 100 time points a
* step against 250 for a pulse edge, whose corners are breakpoints that make ngspice resolve the level
* shifter's flip and its body nodes at reltol 1e-4, at 10 ns or 1 us alike. Same per-code values within
* 0.003 mV (tt, ss_cold, ff_hot) as with 10 ns pulse edges.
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
* Gray code: bit i is low for 2^i slots from t0, then a square wave of 2^(i+2) slots (slot 10 us), made
* as tanh of a sine of that period, clamped at its minimum before the first edge: s = P/(2 pi) sin(2 pi
* max(t - t0 - 2^i tslot, -P/4)/P), P = 2^(i+2) tslot, bit = VDD/2 (1 + tanh(s/tedge)); s equals the time
* from the nearest edge near each edge, so each edge is a tanh of width tedge, and the bit is 0 or VDD to
* double precision elsewhere (the brace values are bracketed: ngspice pastes them into a B source as text)
.param t0=80u tslot=10u tedge=100p
.csparam t0={t0}
.csparam tslot={tslot}
.csparam tstop={t0+32*tslot}
BC0 c0 0 v={vdd}/2*(1 + tanh(sin(6.283185307179586*max(time - ({t0+1*tslot}), -({1*tslot}))/({4*tslot}))*({4*tslot})/(6.283185307179586*({tedge}))))
BC1 c1 0 v={vdd}/2*(1 + tanh(sin(6.283185307179586*max(time - ({t0+2*tslot}), -({2*tslot}))/({8*tslot}))*({8*tslot})/(6.283185307179586*({tedge}))))
BC2 c2 0 v={vdd}/2*(1 + tanh(sin(6.283185307179586*max(time - ({t0+4*tslot}), -({4*tslot}))/({16*tslot}))*({16*tslot})/(6.283185307179586*({tedge}))))
BC3 c3 0 v={vdd}/2*(1 + tanh(sin(6.283185307179586*max(time - ({t0+8*tslot}), -({8*tslot}))/({32*tslot}))*({32*tslot})/(6.283185307179586*({tedge}))))
BC4 c4 0 v={vdd}/2*(1 + tanh(sin(6.283185307179586*max(time - ({t0+16*tslot}), -({16*tslot}))/({64*tslot}))*({64*tslot})/(6.283185307179586*({tedge}))))
* The whole analog core (ip/cuewell_core.sp): the sense array on PW, the mirror and the comparator load
* the p-well and the supplies as in the IP. EQ is held low through 1 kohm, as a logic output holds it (the
* bench drives the code bits itself; a 0 V source there stopped a run with "timestep too small" at veq).
xcore vdd 0 vneg vrefn ibias pw atest snsa snsb c0 c1 c2 c3 c4 flag tmode ok eq boost cuewell_core
REQ eq 0 1k
RBST boost vdd 1k
.control
set noaskquit
save v(pw) v(ok)
* Started with uic (every node at 0 V, the sources on at t = 0: a power-up in no time), with no operating
* point: at ss_cold the operating point failed gmin and source stepping ("singular matrix" at the stacks'
* inner nodes of the sense array, fA at -40 C) and ended in ngspice's transient fallback. PW is settled at
* code 0 well within the first 30 us; from uic the 30 samples at ss_cold give the fallback's figures within
* 0.001 mV (0.839 to 6.526 mV, 2026-12-23 14:29, run dacbuf_uic), and sample 1 at reltol 1e-5 within 0.001 mV
tran 50n $&tstop 0 0.5u uic
let emax = 0
let ecode = -1
let k = 0
while k < 32
  let ts = t0 + tslot*(k + 1) - 0.5u
  meas tran pwk find v(pw) at=$&ts
* the slot's code: Gray bit i = floor((k + 2^i)/2^(i+1)) mod 2
  let g = 0
  let i = 0
  while i < 5
    let h = floor((k + 2^i)/2^(i + 1))
    let g = g + (h - 2*floor(h/2))*2^i
    let i = i + 1
  end
  let e = abs(pwk + 0.02*g)*1000
  echo code=$&g pw=$&pwk err_mv=$&e
  if e > emax
    let emax = e
    let ecode = g
  end
  let k = k + 1
end
meas tran okmin min v(ok) from=$&t0 to=$&tstop
echo worst_code = $&ecode
echo ok_min_v = $&okmin
echo err_max_mv = $&emax
.endc
.end
