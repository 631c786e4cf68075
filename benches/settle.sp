cue-well settle: the whole analog core, code 0 -> 31 -> 0 into the p-well load {cload} (200 pF nominal)
.include ../ip/cuewell_core.sp
* Rows buffer_settling (settle.t_settle_us, at most 20 us at ss_cold, 200 pF) and settle_pw_peak
* (settle.pw_peak_v, at most 0.3 V, every corner, 200 and 500 pF).
* The code bits C0..C4 are driven by the bench (0/VDD, 10 ns edges) as the logic would; TMODE = 0 and EQ
* held low through 1 kohm. Code 31 at 60 us, code 0 at 260 us (the full step down that follows reset, a
* rail fault or leaving tester mode): 60 us first, so that OK has released (vneg_ok holds it low for 20 to
* 30 us after the rail, the bias and VDD are good, and at ss -40 C, where the operating point fails, the
* transient operating point leaves that delay running: OK rose at 19.9 us). BOOST as the search drives it: high
* while the loop is cleared (OK low) and for the clocks after its release, here to the end of the first step's
* clock (91.52 us), then low (the buffer's keep state), then high for one clock (30.52 us) from the second step.
* Each step is judged through the end of its boost and the keep state's answer to it: at the end of a boost the
* o1a node's charge moves PW by a few mV, which the keep loop (1.5 kHz) takes some 100 us to take back, so each
* window runs 168 us into keep. The final value is V(PW) at the end of its window (259 and 459 us), and the
* settling time is from the code edge to the last time |V(PW) - final| exceeds 5 mV. t_settle_us is the worse of
* the two directions. pw_peak_v is the highest V(PW) after the step down (260 to 460 us), printed as its magnitude
* so that a peak just below 0 V is not read as a pass by sign.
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
* BOOST: high from the start (the loop cleared while OK is low) to the end of the first step's clock, then high
* for one clock (30.52 us) from the second step, 1 us edges
VBST boost 0 pwl(0 {vdd} 90.52u {vdd} 91.52u 0 260u 0 261u {vdd} 290.52u {vdd} 291.52u 0)
VC0 c0 0 pwl(0 0 60u 0 60.01u {vdd} 260u {vdd} 260.01u 0)
VC1 c1 0 pwl(0 0 60u 0 60.01u {vdd} 260u {vdd} 260.01u 0)
VC2 c2 0 pwl(0 0 60u 0 60.01u {vdd} 260u {vdd} 260.01u 0)
VC3 c3 0 pwl(0 0 60u 0 60.01u {vdd} 260u {vdd} 260.01u 0)
VC4 c4 0 pwl(0 0 60u 0 60.01u {vdd} 260u {vdd} 260.01u 0)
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
tran 20n 460u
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
let pkv = abs(pkup)
echo ok_at_59us_v = $&okv
echo pw_code31_v = $&fdn
echo pw_code0_v = $&fup
echo t_settle_down_us = $&tsd
echo t_settle_up_us = $&tsu
echo t_settle_us = $&tsw
echo pw_peak_v = $&pkv
.endc
.end
