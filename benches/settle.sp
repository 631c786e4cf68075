cue-well settle: DAC + buffer with the analog core's PW-side blocks, code 0 -> 31 -> 0 into a 200 pF p-well
* The code bits C0..C4 are driven by the bench (0/VDD, 10 ns edges) as the logic would; TMODE = 0.
* Code 31 at 20 us, code 0 at 80 us. For each step, the final value is V(PW) at the end of its
* window (59 and 119 us), and the settling time is from the code edge to the last time |V(PW) -
* final| exceeds 5 mV. t_settle_us is the worse of the two directions.
* Bench environment as in the architecture (VNEG through 100 ohm, VREFN through 1 kohm, IBIAS 1 uA
* with 10 Mohm across, PW 200 pF to VSS).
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
VC0 c0 0 pwl(0 0 20u 0 20.01u {vdd} 80u {vdd} 80.01u 0)
VC1 c1 0 pwl(0 0 20u 0 20.01u {vdd} 80u {vdd} 80.01u 0)
VC2 c2 0 pwl(0 0 20u 0 20.01u {vdd} 80u {vdd} 80.01u 0)
VC3 c3 0 pwl(0 0 20u 0 20.01u {vdd} 80u {vdd} 80.01u 0)
VC4 c4 0 pwl(0 0 20u 0 20.01u {vdd} 80u {vdd} 80.01u 0)
* The DAC, the buffer and everything else on PW as wired in ip/cuewell_core.sp (bias, five
* lshifts, tswitch with its lshift, vneg_ok with its clamps); the sense array, mirror and
* comparator are left out, as their fA nodes at -40 C slow the run by >100x.
xbias vdd 0 vneg ibias ok ibc ibb bias
XMCD ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the comparator's IB diode
xls0 vdd 0 vneg c0 d0 d0b lshift
xls1 vdd 0 vneg c1 d1 d1b lshift
xls2 vdd 0 vneg c2 d2 d2b lshift
xls3 vdd 0 vneg c3 d3 d3b lshift
xls4 vdd 0 vneg c4 d4 d4b lshift
xdac vdd 0 vneg vrefn d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b vdac dac
xbuf vdd vneg ibb vdac pw pw buffer
xlst vdd 0 vneg tmode ten tenb lshift
xtsw vdd 0 vneg ten pw atest tswitch
xok vdd 0 vneg pw ok vneg_ok
.control
set noaskquit
save v(pw) v(ok)
tran 20n 120u
meas tran okv find v(ok) at=19u
meas tran fdn find v(pw) at=79u
meas tran fup find v(pw) at=119u
let edn = abs(v(pw) - fdn)
let eup = abs(v(pw) - fup)
meas tran tdn when edn=5m cross=last from=20u to=79u
meas tran tup when eup=5m cross=last from=80u to=119u
let tsd = (tdn - 20u)/1u
let tsu = (tup - 80u)/1u
let tsw = tsd
if tsu > tsw
  let tsw = tsu
end
echo pw_code31_v = $&fdn
echo pw_code0_v = $&fup
echo t_settle_down_us = $&tsd
echo t_settle_up_us = $&tsu
echo t_settle_us = $&tsw
.endc
.end
