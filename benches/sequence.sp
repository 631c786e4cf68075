cue-well sequence: power-up and power-down orders, VNEG late or missing, VNEG collapse
* Project row: max V(PW) < 0.3 V and max V(VNEG) < 0 V over all cases (pw_max, vneg_max, in V).
* The p-well's 200 pF is split: half (its deep n-well share) to VDD, half to VSS. VNEG has 100 nF
* and is driven through 100 ohm and a switch; with the switch open it is left floating (undriven).
* VREFN (-0.62 V through 1 kohm) comes up and goes away with VNEG's drive (datasheet: never before
* VNEG). IBIAS follows VDD (1 uA once VDD > 1.5 V). TMODE = 0.
* The code: the logic (search.sv) forces code 0 while OK is low; here the bench does it with a
* B-source on OK: code 31 (all bits at VDD) while OK is high, code 0 while OK is low (a smooth
* tanh step, 50 mV wide, so that the solver does not chatter on it).
* Cases (times in s): tvdd VDD ramp start, trv its rise/fall time, tvoff VDD ramp-down start,
* tneg VNEG drive on, tnoff VNEG drive off (floating from then on), tstop.
*  1 VDD 10 us ramp, VNEG undriven for 20 ms, then driven     (fault 1: fastest ramp, no VNEG)
*  2 VDD 1 ms ramp, VNEG undriven for 2 ms, then driven
*  3 VNEG first, then VDD 10 us ramp
*  4 VNEG first, then VDD 1 ms ramp
*  5 VNEG collapse: all up at code 31, then VNEG's drive opens (fault 2: buffer current into VNEG)
*  6 reverse order down: VDD ramps down (10 us) with VNEG driven, then VNEG's drive opens
.param tvdd=10u trv=10u tvoff=1 tneg=20m tnoff=1 tstop=20.2m
VDD vdd 0 pwl(0 0 {tvdd} 0 {tvdd+trv} {vdd} {tvoff} {vdd} {tvoff+trv} 0)
VEN en 0 pwl(0 0 {tneg} 0 {tneg+1u} 1 {tnoff} 1 {tnoff+1u} 0)
VNEGS vnegs 0 pwl(0 0 {tneg} 0 {tneg+10u} {vneg})
RVNEG vnegs vnegd 100
SNEG vnegd vneg en 0 swm
.model swm sw vt=0.5 vh=0.05 ron=1 roff=1e13
CVNEG vneg 0 100n
BREF vrefs 0 V = -0.62*v(en)*v(vnegs)/({vneg})
RREF vrefs vrefn 1k
BIB vdd ibias I = 1u*min(max(v(vdd),0)/1.5,1)
RIB vdd ibias 10meg
CPWD pw vdd 100p
CPWS pw 0 100p
RAT atest 0 1meg
VTM tmode 0 0
BCODE code 0 V = v(vdd)*0.5*(1+tanh((v(ok)-0.5*v(vdd))/0.05))
* The core's PW-side blocks as wired in ip/cuewell_core.sp; the sense array, mirror and comparator
* are left out (their fA nodes slow the run by >100x); the p-well capacitance stands for the array.
xbias vdd 0 vneg ibias ok ibc ibb bias
XMCD ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the comparator's IB diode
xls0 vdd 0 vneg code d0 d0b lshift
xls1 vdd 0 vneg code d1 d1b lshift
xls2 vdd 0 vneg code d2 d2b lshift
xls3 vdd 0 vneg code d3 d3b lshift
xls4 vdd 0 vneg code d4 d4b lshift
xdac vdd 0 vneg vrefn d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b vdac dac
xbuf vdd vneg ibb vdac pw pw buffer
xlst vdd 0 vneg tmode ten tenb lshift
xtsw vdd 0 vneg ten pw atest tswitch
xok vdd 0 vneg pw ok vneg_ok
.control
set noaskquit
save v(pw) v(vneg) v(ok) v(vdd)
let pwmax = -10
let vnmax = -10
let okend = 10
* case:                    1   2    3    4    5    6
compose c_tvdd values 10u 10u 100u 100u 100u 100u
compose c_trv values 10u 1m 10u 1m 10u 10u
compose c_tvof values 1 1 1 1 1 1m
compose c_tneg values 20m 2m 10u 10u 10u 10u
compose c_tnof values 1 1 1 1 1m 2m
compose c_tstp values 20.2m 2.2m 300u 1.3m 8m 4m
let k = 0
while k < 6
  setplot const
  let n = k + 1
  let t = c_tvdd[k]
  alterparam tvdd = $&t
  let t = c_trv[k]
  alterparam trv = $&t
  let t = c_tvof[k]
  alterparam tvoff = $&t
  let t = c_tneg[k]
  alterparam tneg = $&t
  let t = c_tnof[k]
  alterparam tnoff = $&t
  let ts = c_tstp[k]
  reset
  tran 50n $&ts 0 2u uic
  meas tran pwm max v(pw)
  meas tran vnm max v(vneg)
  meas tran okf find v(ok) at=$&ts
  meas tran vnf find v(vneg) at=$&ts
  echo case $&n: pw_max_v=$&pwm vneg_max_v=$&vnm ok_end=$&okf vneg_end=$&vnf
  set pwv = "$&pwm"
  set vnv = "$&vnm"
  setplot const
  let pwc = $pwv
  let vnc = $vnv
  if pwc > pwmax
    let pwmax = pwc
  end
  if vnc > vnmax
    let vnmax = vnc
  end
  let k = k + 1
end
setplot const
echo pw_max = $&pwmax
echo vneg_max = $&vnmax
.endc
.end
