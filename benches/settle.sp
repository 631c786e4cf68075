cue-well settle: the whole analog core, code 0 -> 31 -> 0 into the p-well load {cload} (200 pF nominal)
.include ../ip/cuewell_core.sp
* Rows buffer_settling (settle.t_settle_us, at most 20 us at ss_cold, 200 pF) and settle_pw_peak
* (settle.pw_peak_v, at most 0.3 V, every corner, 200 and 500 pF); each figure is the worse of two cases.
* The code bits C0..C4 are driven by the bench (0/VDD, 10 ns edges) as the logic would; TMODE = 0 and EQ
* held low through 1 kohm. Code 31 at 60 us (OK has released by then: vneg_ok holds it low for 20 to 30 us),
* code 0 at t2 (the full step up that follows reset, a rail fault or leaving tester mode).
* Case 1, the loop's steps (t2 = 260 us): BOOST as the search drives it, high while the loop is cleared and
* through the first step's clock (to 91.52 us), then low (keep), then high for one clock (30.52 us) from the
* second step. Each step is judged through its boost and 168 us into keep, where the o1a node's charge at the end
* of a boost moves PW by a few mV and the keep loop (1.5 kHz) takes some 100 us to take it back: the final value
* is V(PW) at 259 and 459 us.
* Case 2, tester mode (t2 = 160 us): BOOST held high through both steps, as while the tester steps TCODE and as
* when leaving tester mode meets a code far from TCODE; each step judged to the end of its 100 us, in boost.
* Settling: from the code edge to the last time |V(PW) - final| exceeds 5 mV. t_settle_us is the worst of the
* four steps; pw_peak_v is the highest V(PW) after code 0 returns (PW's full step up) in either case, printed
* as its magnitude so that a peak just below 0 V is not read as a pass by sign.
* Bench environment as in doc/design.md (VNEG through 100 ohm, VREFN through 1 kohm, IBIAS 1 uA
* with 10 Mohm across, PW {cload} to VSS); the sense array, mirror and comparator are in the core.
.param cload=200p
VDD vdd 0 {vdd}
VNEGS vnegs 0 {vneg}
RVNEG vnegs vneg 100
VREFS vrefs 0 -0.62
RREF vrefs vrefn 1k
IIB vdd ibias 1u
RIB vdd ibias 10meg
CPW pw 0 {cload}
RAT atest 0 1meg
VTM tmode 0 0
REQ eq 0 1k
* case 1: bhold = 0, t2 = 260 us; case 2: bhold = 1 (BOOST high throughout), t2 = 160 us; 1 us edges
.param bhold=0 t2=260u
VBST boost 0 pwl(0 {vdd} 90.52u {vdd} 91.52u {bhold*vdd} {t2} {bhold*vdd} {t2+1u} {vdd} {t2+30.52u} {vdd} {t2+31.52u} {bhold*vdd})
VC0 c0 0 pwl(0 0 60u 0 60.01u {vdd} {t2} {vdd} {t2+0.01u} 0)
VC1 c1 0 pwl(0 0 60u 0 60.01u {vdd} {t2} {vdd} {t2+0.01u} 0)
VC2 c2 0 pwl(0 0 60u 0 60.01u {vdd} {t2} {vdd} {t2+0.01u} 0)
VC3 c3 0 pwl(0 0 60u 0 60.01u {vdd} {t2} {vdd} {t2+0.01u} 0)
VC4 c4 0 pwl(0 0 60u 0 60.01u {vdd} {t2} {vdd} {t2+0.01u} 0)
xcore vdd 0 vneg vrefn ibias pw atest snsa snsb c0 c1 c2 c3 c4 flag tmode ok eq boost cuewell_core
.control
set noaskquit
save v(pw) v(ok)
* gmin 1e-15 S here, not [spice]'s 1e-18: at ss_cold the operating point failed (gmin and source stepping) and
* ended in ngspice's transient fallback, with "singular matrix" at the stacks' inner nodes of the sense array
* (between two off nfet_01v8_lvt, fA and less at -40 C). This bench judges PW at the buffer's nA (keep) and uA, where
* 1e-15 S x 1 V is a ten-millionth of the keep tail; with it the operating point converges by gmin stepping, and the figures
* match the fallback's within 0.03 us and 0.01 mV (ss_cold, 200 pF, 2026-12-23, with the steps at 20 and 80 us)
option gmin=1e-15
* case 1
tran 20n 460u
if time[length(time) - 1] < 459u
  echo ERROR: case 1 ended short of its stop time
  quit 3
end
* the step's waveform, for the datasheet's plot (doc/plots.py); a few thousand points
wrdata settle_pw.txt v(pw)
meas tran okv find v(ok) at=59u
meas tran fdn find v(pw) at=259u
meas tran fup find v(pw) at=459u
meas tran pkup max v(pw) from=260u to=460u
let edn = abs(v(pw) - fdn)
let eup = abs(v(pw) - fup)
meas tran tdn when edn=5m cross=last from=60u to=259u
meas tran tup when eup=5m cross=last from=260u to=459u
let tsd = (tdn - 60u)/1u
let tsu = (tup - 260u)/1u
let tsw = tsd
if tsu > tsw
  let tsw = tsu
end
let pkv1 = abs(pkup)
echo ok_at_59us_v = $&okv
echo pw_code31_v = $&fdn
echo pw_code0_v = $&fup
echo t_settle_down_us = $&tsd
echo t_settle_up_us = $&tsu
echo t_settle_loop_us = $&tsw
echo pw_peak_loop_v = $&pkv1
* the next run makes a new plot: case 1's figures go on as variables
set tsw1 = "$&tsw"
set pk1 = "$&pkup"
* case 2
alterparam bhold = 1
alterparam t2 = 160u
reset
* reset puts back the deck's options: gmin again, as for case 1
option gmin=1e-15
tran 20n 260u
if time[length(time) - 1] < 259u
  echo ERROR: case 2 ended short of its stop time
  quit 3
end
meas tran fdn2 find v(pw) at=159u
meas tran fup2 find v(pw) at=259u
meas tran pkup2 max v(pw) from=160u to=260u
let edn2 = abs(v(pw) - fdn2)
let eup2 = abs(v(pw) - fup2)
meas tran tdn2 when edn2=5m cross=last from=60u to=159u
meas tran tup2 when eup2=5m cross=last from=160u to=259u
let tsd2 = (tdn2 - 60u)/1u
let tsu2 = (tup2 - 160u)/1u
let tsw2 = tsd2
if tsu2 > tsw2
  let tsw2 = tsu2
end
let tsa = $tsw1
if tsw2 > tsa
  let tsa = tsw2
end
let pk = $pk1
if pkup2 > pk
  let pk = pkup2
end
let pkv = abs(pk)
let pkv2 = abs(pkup2)
echo t_settle_down_tester_us = $&tsd2
echo t_settle_up_tester_us = $&tsu2
echo t_settle_tester_us = $&tsw2
echo pw_peak_tester_v = $&pkv2
echo t_settle_us = $&tsa
echo pw_peak_v = $&pkv
.endc
.end
