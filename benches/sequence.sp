cue-well sequence: power-up and power-down orders, VNEG late or missing, VNEG collapse, VDD drooped and cycled with the rail kept, a droop of a weak rail, IBIAS late or missing
.include ../ip/cuewell_core.sp
.include ../ip/cuewell.sp
* Rows sequence_pw (pw_max, at most 0.3 V), sequence_vneg (vneg_max, at most 0.05 V),
* sequence_vneg_current (vneg_current_ua, at most 1 uA), sequence_ok_returns (ok_returns, at least 1) and
* sequence_ok_early (ok_early, 0), every corner. The whole IP: ip/cuewell.sp, with the search (rtl/search.sv)
* through d_cosim, so that the code is the logic's own (code 0 while OK is low, whatever TMODE says).
* The p-well's load, cload (200 pF unless set), is split: half (its deep n-well share) to VDD, half to VSS;
* in cases 8 and 9 the VDD half is the kit's p-well to deep-n-well junction (DDNW, below). The rail node has
* 100 nF and is driven from {vneg} through rneg (100 ohm, or 1.5 kohm for the weak rail) and a switch;
* with the switch open it floats. The IP's VNEG pin hangs from the rail node through the 0 V ammeter
* VAM. VREFN (-0.62 V through 1 kohm) comes up and goes away with the rail's drive (datasheet: never
* before VNEG, never below it). IBIAS follows VDD (1 uA once VDD > 1.5 V) from tib on, with rib (10 Mohm)
* from VDD to the pin. CLK (32.768 kHz) follows VDD through 1 kohm; RST_N is tied to VDD, HOLD to VSS, TMODE
* and TCODE to VDD (tester mode, code 31) or to VSS, by 1 kohm.
* Cases (times in s): tvdd VDD ramp start, trv its rise/fall time, tvoff VDD ramp-down start, tneg the
* rail's drive on, tnoff its drive off (floating from then on), tdr the start of a load of idr on the rail
* for 400 us, tm tester mode with TCODE = 31 (1) or the loop from reset (0), tib IBIAS's start, rib, jdnw the
* junction (1) or capacitance (0) as the VDD half of the load, tstop.
*  1 VDD 10 us ramp, VNEG undriven for 20 ms, then driven     (fastest ramp, no VNEG)
*  2 VDD 1 ms ramp, VNEG undriven for 2 ms, then driven
*  3 VNEG first, then VDD 10 us ramp
*  4 VNEG first, then VDD 1 ms ramp
*  5 VNEG collapse: all up at code 31 (tester mode), then the rail's drive opens. Before it, from the released
*    state and with the rail kept: a VDD droop to {vdroop} (1.0 V, below the VDD gate at every corner) at
*    tdip (250 us; 10 us down, 20 us there, 10 us up), and VDD cycled at tcyc (400 us; 10 us down, 210 us at
*    0 V, 10 us up). While VDD is at 0 V the bench closes a 10 kohm switch from PW to VSS (from 20 us after VDD
*    reaches 0 V to 20 us before it rises): PW back at 0 V, as after an off time of seconds, where the well's
*    junctions bring it back (the ramp down leaves PW near -0.4 V, and a ramp from there lifts PW less).
*    Printed for case 5: ok_early, 1 if OK rose above VDD/2 + 10 mV at any time from 3 us after VDD fell
*    below 1.05 V until 14 us after VDD rose back above 1.2 V, in the droop or the cycle. 1.05 V lies below
*    the VDD gate's way down at every corner (1.12 V at ff 125 C to 1.35 V at ss -40 C, slow ramps) and 1.2 V
*    near its way up, where the release timer starts (1.14 to 1.37 V: 0.3 us of a 10 us ramp before 1.2 V at
*    ff 125 C); the 3 us is the gate's response to a 10 us ramp (about 1.5 us at ff_hot); 14 us lies under the
*    release delay's least (16 to 17 us from the timer's start at ff_hot). Also the release after each
*    (t_ok_droop_us, t_ok_cycle_us: OK's rise after VDD is back above 1.2 V) and the start-up clamp's gate GSU
*    at the cycle's second ramp (gsu_cycle_max_v).
*  6 reverse order down: VDD ramps down (10 us) with VNEG driven, then VNEG's drive opens
*  7 weak rail: {vneg} behind 1.5 kohm, code 31 (tester mode); 600 uA drawn from the rail for 400 us
*    pulls it to -0.15 to -0.2 V (OK falls), then it recovers. Printed: vneg_current_ua, the largest
*    current between the IP and its VNEG pin while OK is low, from 10 us after OK falls until 10 us
*    before it returns (the output stage's turn-off and turn-on edges are left out); ok_returns, 1 if
*    OK fell and is high again at the end.
*  8 IBIAS late: VNEG first, then VDD 10 us ramp, code 31 (tester mode); IBIAS comes 190 us after both
*    rails are good, with no 10 Mohm path (rib 1e15 ohm), and the deep n-well as a junction on PW
*  9 IBIAS missing: as 8 with no IBIAS at all
*    Printed for 8 and 9, from VDD's ramp until IBIAS comes (or the end): nobias_ok_high, 1 if OK rose above
*    VDD/2; nobias_code_max, the highest code on CODE[4:0]; and for 8, bias_late_returns, 1 if OK is high
*    and the code is 31 at the end.
* A row figure is the worst over the cases.
* The junction DDNW: the kit's p-well to deep-n-well card as in ip/cuewell_core.sp (pw2dn_j, rs left out),
* sized so that it is the datasheet's 100 pF of well at 200 pF: 418,220 um2 (a square of 646.7 um, 2,586.8 um
* of edge) gives, from the card's cj 3.824e-4 F/m2 and cjsw 3.743e-10 F/m (tt), 100 pF at 1.8 V reverse
* bias (PW at 0 V; 161 pF at 0 V, 79 to 124 pF at ff and ss, 1.8 V) and about 0.3 uA of leakage into PW at
* 125 C. Its area follows cload (perimeter as its root). It sits in cases 8 and 9 only: there the well's own
* leakage is what lifts PW when nothing biases it; in cases 1 to 7 the clamps or the buffer carry tens of uA
* against its 0.3 uA, and the locked rows keep the load that the datasheet states, 100 pF to VDD as capacitance.
.param cload=200p jdnw=0 tib=0 rib=10meg
.param tvdd=10u trv=10u tvoff=1 tneg=20m tnoff=1 tdr=1 idr=0 rneg=100 tm=0 tstop=20.2m
.param tdip=1 tcyc=2 vdroop=1.0
.param tclk={1/32768}
.csparam vth={vdd/2}
* VDD: the case's ramps (vddb) less the droop and the cycle of case 5 (vdipn; tdip and tcyc past the end
* elsewhere)
VDDB vddb 0 pwl(0 0 {tvdd} 0 {tvdd+trv} {vdd} {tvoff} {vdd} {tvoff+trv} 0)
VDIP vdipn 0 pwl(0 0 {tdip} 0 {tdip+10u} {vdd-vdroop} {tdip+30u} {vdd-vdroop} {tdip+40u} 0 {tcyc} 0 {tcyc+10u} {vdd}
+ {tcyc+220u} {vdd} {tcyc+230u} 0)
BVDD vdd 0 V = v(vddb) - v(vdipn)
* PW to VSS through 10 kohm while VDD is off in the cycle (case 5): the end of an off time of seconds
VPWS pwsc 0 pwl(0 0 {tcyc+30u} 0 {tcyc+31u} 1 {tcyc+199u} 1 {tcyc+200u} 0)
APWS pwsc %gd(pw 0) pwoff
.model pwoff aswitch(cntl_off=0 cntl_on=1 r_off=1e15 r_on=10k log=TRUE)
VEN en 0 pwl(0 0 {tneg} 0 {tneg+1u} 1 {tnoff} 1 {tnoff+1u} 0)
VNEGS vnegs 0 pwl(0 0 {tneg} 0 {tneg+10u} {vneg})
RVNEG vnegs vnegd {rneg}
ANEG en %gd(vnegd vrail) negsw
.model negsw aswitch(cntl_off=0 cntl_on=1 r_off=1e13 r_on=1 log=TRUE)
CVNEG vrail 0 100n
IDR 0 vrail pwl(0 0 {tdr} 0 {tdr+1u} {idr} {tdr+400u} {idr} {tdr+401u} 0)
VAM vrail vneg 0
* VREFN is made from the rail, so it never sits below it: with VREFN held at -0.62 V while the weak rail
* drooped to -0.2 V (case 7) the DAC tree's n+ taps forward-biased against their VNEG p-well (1.18 uA at ff_hot)
BREF vrefs 0 V = max(-0.62*v(en)*v(vnegs)/({vneg}), v(vrail))
RREF vrefs vrefn 1k
BIB vdd ibias I = 1u*min(max(v(vdd),0)/1.5,1)*min(max((time-{tib})/1u,0),1)
RIB vdd ibias {rib}
* CLK: a smooth 32.768 kHz square wave, tanh of a sine (10 to 90 % in about 0.5 us), as a crystal
* oscillator gives it: pulse corners made the solver restart from 1 ns steps at each edge (doc/failures.md)
BCLKS clks 0 V = 0.5*(1 + tanh(20*sin(6.283185307179586*time/{tclk})))
BCLK clkv 0 V = v(clks)*v(vdd)
RCLK clkv clk 1k
* the static logic inputs tied by 1 kohm to VDD or VSS, with no source (a source on TMODE, straight or
* through 1 kohm, stopped cases 4 and 6 with "timestep too small" at its branch at the loop's first
* decision, on the drawn core's extracted netlists); tm picks the tie (1 kohm or 1e12 ohm)
RRST vdd rst_n 1k
RHOLD hold 0 1k
RTM1 vdd tmode {1k/(tm+1e-9)}
RTM0 tmode 0 {1k/(1-tm+1e-9)}
RTC1 vdd tc {1k/(tm+1e-9)}
RTC0 tc 0 {1k/(1-tm+1e-9)}
* with the junction, 1 pF of wiring stays from PW to VDD
CPWD pw vdd {jdnw > 0.5 ? 1e-12 : cload/2}
CPWS pw 0 {cload/2}
DDNW pw dnw pw2dn_dom area={max(jdnw*418220*cload/2e-10,1e-3)} pj={max(jdnw*2586.8*sqrt(cload/2e-10),1e-3)}
* RDNW: the deep n-well's taps to VDD, 100 ohm; with the junction straight on VDD the transient stopped at
* ff_hot ("timestep too small" at VDD's branch, 0.6 us into VNEG's ramp; doc/failures.md)
RDNW dnw vdd 100
.model pw2dn_dom d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357
+ php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12} ikr=0
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=3.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0 lm=0 lp=0 wm=0 wp=0 xm=0 xoi=10000 xom=10000 xp=0 xw=0
RAT atest 0 1meg
xdut vdd 0 vneg vrefn ibias clk rst_n hold tmode tc tc tc tc tc
+ pw atest tflag code0 code1 code2 code3 code4 snsa snsb cuewell
.control
set noaskquit
save v(pw) v(vneg) v(ok) v(vdd) i(vam) v(xdut.ok) v(xdut.xcore.xok.gsu) v(code0) v(code1) v(code2) v(code3) v(code4)
let pwmax = -10
let vnmax = -10
let inmax = 0
let okret = 1
let nbok = 0
let nbcode = 0
let blate = 0
let okearly = 0
* case:                    1     2     3     4     5     6     7     8     9
compose c_tvdd values    10u   10u  100u  100u  100u  100u  100u  100u  100u
compose c_trv values     10u    1m   10u    1m   10u   10u   10u   10u   10u
compose c_tvof values      1     1     1     1     1    1m     1     1     1
compose c_tneg values    20m    2m   10u   10u   10u   10u   10u   10u   10u
compose c_tnof values      1     1     1     1    1m    2m     1     1     1
compose c_tdr values       1     1     1     1     1     1  500u     1     1
compose c_idr values       0     0     0     0     0     0  600u     0     0
compose c_rneg values    100   100   100   100   100   100  1.5k   100   100
compose c_tm values        0     0     0     0     1     0     1     1     1
compose c_tib values       0     0     0     0     0     0     0  300u     1
compose c_rib values     10meg 10meg 10meg 10meg 10meg 10meg 10meg 1e15 1e15
compose c_jdnw values      0     0     0     0     0     0     0     1     1
compose c_tstp values  20.2m  2.2m  300u  1.3m    8m    4m  1.6m  400u  300u
compose c_tdip values      1     1     1     1  250u     1     1     1     1
compose c_tcyc values      2     2     2     2  400u     2     2     2     2
let k = 0
while k < 9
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
  let t = c_tdr[k]
  alterparam tdr = $&t
  let t = c_idr[k]
  alterparam idr = $&t
  let t = c_rneg[k]
  alterparam rneg = $&t
  let t = c_tm[k]
  alterparam tm = $&t
  let t = c_tib[k]
  alterparam tib = $&t
  let t = c_rib[k]
  alterparam rib = $&t
  let t = c_jdnw[k]
  alterparam jdnw = $&t
  let t = c_tdip[k]
  alterparam tdip = $&t
  let t = c_tcyc[k]
  alterparam tcyc = $&t
  let ts = c_tstp[k]
  let tdrk = c_tdr[k]
  let tibk = c_tib[k]
  let tvk = c_tvdd[k]
  let tdk = c_tdip[k]
  let tck = c_tcyc[k]
  reset
* largest step 10 us (2 us before; at tt pw_max 0.21385 against 0.21397 V, vneg_max equal, the VNEG current
* while OK is low 0.315 against 0.308 uA, OK returns in both: 2026-12-23 against the clean-clone CI run of 7718d78)
  tran 50n $&ts 0 10u uic
  let okv = v(xdut.ok)
  let pwm = vecmax(v(pw))
  let vnm = vecmax(v(vneg))
  let okf = okv[length(okv) - 1]
  let vnf = v(vneg)[length(okv) - 1]
  echo case $&n: pw_max_v=$&pwm vneg_max_v=$&vnm ok_end=$&okf vneg_end=$&vnf
  if k eq 6
* OK low after the droop starts: its first time, then the current from 10 us later while it is low
    let lowd = (okv lt vth) * (time gt tdrk)
    let tf = vecmin(time + 1e3*(1 - lowd))
    let tr = vecmin(time + 1e3*(1 - (okv gt vth)*(time gt tf)))
    let lows = lowd * (time gt (tf + 10u)) * (time lt (tr - 10u))
    let inow = abs(i(vam))*1e6
    let inm = vecmax(inow*lows)
    let fell = tf lt 1
    let back = okf gt vth
    let okr = fell*back
    echo case $&n: ok_fell_at_s=$&tf ok_back_at_s=$&tr vneg_current_ua=$&inm ok_back=$&okr
    set inv = "$&inm"
    set okrv = "$&okr"
  end
  if k eq 4
* VDD's droop and cycle with the rail kept: OK low from 3 us after VDD is below 1.05 V until 14 us after it is
* back above 1.2 V (the first time below 1.05 V and the last time below 1.2 V of each event)
    let vv = v(vdd)
    let ind = (time gt tdk) * (time lt (tdk + 60u))
    let inc = (time gt tck) * (time lt (tck + 260u))
    let td1 = vecmin(time + 1e3*(1 - (vv lt 1.05)*ind))
    let tu1 = vecmax(time*(vv lt 1.2)*ind)
    let tc1 = vecmin(time + 1e3*(1 - (vv lt 1.05)*inc))
    let tc2 = vecmax(time*(vv lt 1.2)*inc)
    let wok = (time gt (td1 + 3u))*(time lt (tu1 + 14u)) + (time gt (tc1 + 3u))*(time lt (tc2 + 14u))
    let okx = vecmax((okv - vv/2)*wok - 10*(1 - wok))
    let oke = okx gt 0.01
    let trd = (vecmin(time + 1e3*(1 - (okv gt vv/2)*(time gt tu1))) - tu1)*1e6
    let trc = (vecmin(time + 1e3*(1 - (okv gt vv/2)*(time gt tc2))) - tc2)*1e6
    let gsm = vecmax(v(xdut.xcore.xok.gsu)*(time gt (tck + 200u))*(time lt (tck + 260u)))
    echo case $&n: ok_early=$&oke ok_over_half_v=$&okx t_ok_droop_us=$&trd t_ok_cycle_us=$&trc gsu_cycle_max_v=$&gsm
    set okev = "$&oke"
  end
  if k > 6
* the bias missing: from VDD's ramp until IBIAS comes (or the end); OK and the code on the CODE pins
    let cdv = (v(code0) gt vth) + 2*(v(code1) gt vth) + 4*(v(code2) gt vth) + 8*(v(code3) gt vth) + 16*(v(code4) gt vth)
    let nbw = (time gt tvk) * (time lt tibk)
    let okh = vecmax(okv*nbw) gt vth
    let cdm = vecmax(cdv*nbw)
    let cdf = cdv[length(cdv) - 1]
    let bret = (okf gt vth) * (cdf eq 31)
    echo case $&n: nobias_ok_high=$&okh nobias_code_max=$&cdm code_end=$&cdf bias_back=$&bret
    set okhv = "$&okh"
    set cdmv = "$&cdm"
    set bretv = "$&bret"
  end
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
  if k > 6
    let okhc = $okhv
    let cdmc = $cdmv
    if okhc > nbok
      let nbok = okhc
    end
    if cdmc > nbcode
      let nbcode = cdmc
    end
    if k eq 7
      let blate = $bretv
    end
  end
  if k eq 4
    let okearly = $okev
  end
  let k = k + 1
end
setplot const
let inmax = $inv
let okret = $okrv
echo pw_max = $&pwmax
echo vneg_max = $&vnmax
echo vneg_current_ua = $&inmax
echo ok_returns = $&okret
echo nobias_ok_high = $&nbok
echo nobias_code_max = $&nbcode
echo bias_late_returns = $&blate
echo ok_early = $&okearly
.endc
.end
