release: vneg_ok alone, its release delay after VDD, after the rail, after VDD cycled and after a VDD droop
* Design data, no row: the time from VDD at full (and from the rail's return) to OK, at each corner.
* The sequence bench judges the whole IP in the same events; this bench reads vneg_ok's timer alone.
* IBIAS: the bias block's diode (nine units of nfet_01v8 w 1 l 4, as ip/bias.sp) on 1.125 uA from VDD, which
* follows VDD below 1.5 V as the bench's reference does in the sequence bench (so that no bias is left at VDD = 0).
* Events: the rail comes first (0 to {vneg} in 10 us from 5 us), VDD ramps in 10 us from 100 us, the rail is
* lost at 300 us (to 0 V in 10 us) and comes back at 450 us (10 us); then, with the rail kept, VDD goes down in
* 10 us from 600 us, stays at 0 V for 200 us and comes back in 10 us (810 to 820 us); then it droops to 1.0 V
* (below the VDD gate at every corner) in 10 us from 1000 us, stays there 20 us and comes back in 10 us (1030
* to 1040 us). PW carries 200 pF, half to VDD and half to VSS.
* Printed (us):
*   t_vdd_us       OK's rise (VDD/2) after VDD reaches full
*   t_rail_us      OK's rise after the rail is back at full
*   t_fall_us      OK's fall after the rail starts to go
*   t_cycle_us     OK's rise after VDD is back at full from 0 V (the rail kept)
*   t_cycle_fall_us OK's fall after VDD starts down to 0 V
*   t_droop_us     OK's rise after VDD is back at full from the droop
*   t_droop_fall_us OK's fall after VDD starts down to the droop's 1.0 V
*   xb_off_v       the release timer's node XB above VNEG at the end of the 200 us at VDD = 0 (reset: 0)
*   gsu_off_v      the start-up clamp's gate GSU at the same time (back near VSS, so that XCG couples it up again)

.param vdd=1.8 vneg=-1.0
vdd vdd 0 pwl(0 0 100u 0 110u {vdd} 600u {vdd} 610u 0 810u 0 820u {vdd} 1000u {vdd} 1010u 1.0 1030u 1.0 1040u {vdd})
vneg vneg 0 pwl(0 0 5u 0 15u {vneg} 300u {vneg} 310u 0 450u 0 460u {vneg})
bib vdd ibias I = 1.125u*min(max(v(vdd), 0)/1.5, 1)
xd ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=9 l=4
cpw pw 0 100p
cpwd pw vdd 100p
xok vdd 0 vneg pw ibias ok bad vneg_ok
.control
save v(ok) v(vdd) v(xok.xb) v(xok.gsu) v(vneg)
tran 0.1u 1150u 0 0.5u uic
let half = v(vdd)[length(v(vdd)) - 1]/2
meas tran t_ok1 when v(ok)=half rise=1
meas tran t_off when v(ok)=half fall=1
meas tran t_ok2 when v(ok)=half rise=2
meas tran t_off3 when v(ok)=0.5 fall=2
meas tran t_ok3 when v(ok)=half rise=3
meas tran t_off4 when v(ok)=0.5 fall=3
meas tran t_ok4 when v(ok)=half rise=4
meas tran xbv find v(xok.xb) at=805u
meas tran vnv find v(vneg) at=805u
meas tran gsu_off_v find v(xok.gsu) at=805u
let t_vdd_us = (t_ok1 - 110e-6)*1e6
let t_rail_us = (t_ok2 - 460e-6)*1e6
let t_fall_us = (t_off - 300e-6)*1e6
let t_cycle_us = (t_ok3 - 820e-6)*1e6
let t_cycle_fall_us = (t_off3 - 600e-6)*1e6
let t_droop_us = (t_ok4 - 1040e-6)*1e6
let t_droop_fall_us = (t_off4 - 1000e-6)*1e6
let xb_off_v = xbv - vnv
print t_vdd_us t_rail_us t_fall_us t_cycle_us t_cycle_fall_us t_droop_us t_droop_fall_us xb_off_v gsu_off_v
.endc
.end
