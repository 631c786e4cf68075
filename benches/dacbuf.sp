cue-well dacbuf: buffered p-well voltage against -20 mV x code, all 32 codes, with the core's PW-side blocks
* The code bits C0..C4 are driven by the bench (0/VDD pulses, 10 ns edges) as the logic would; TMODE = 0.
* A transient (not .op: at ss -40 C the operating point fails and falls back to an unsettled
* transient op): 100 us at code 0, then one code every 20 us up to 31; V(PW) is sampled 0.5 us
* before each code's end. The tswitch, the clamps' leakage and the DAC tree load PW and the DAC as
* they do in the IP. err_max_mv = max over codes of abs(V(PW) + 0.02 code), in mV.
* Bench environment as in the architecture.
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
* bit k: low for 2^k x 20 us, high for 2^k x 20 us, from t = 100 us
VC0 c0 0 pulse(0 {vdd} 120u 10n 10n 19.99u 40u)
VC1 c1 0 pulse(0 {vdd} 140u 10n 10n 39.99u 80u)
VC2 c2 0 pulse(0 {vdd} 180u 10n 10n 79.99u 160u)
VC3 c3 0 pulse(0 {vdd} 260u 10n 10n 159.99u 320u)
VC4 c4 0 pulse(0 {vdd} 420u 10n 10n 319.99u 640u)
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
tran 50n 740u 0 0.5u
let emax = 0
let ecode = -1
let k = 0
while k < 32
  let ts = 100u + 20u*k + 19.5u
  meas tran pwk find v(pw) at=$&ts
  let e = abs(pwk + 0.02*k)*1000
  echo code=$&k pw=$&pwk err_mv=$&e
  if e > emax
    let emax = e
    let ecode = k
  end
  let k = k + 1
end
meas tran okmin min v(ok) from=100u to=740u
echo worst_code = $&ecode
echo ok_min_v = $&okmin
echo err_max_mv = $&emax
.endc
.end
