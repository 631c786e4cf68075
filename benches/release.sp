release: vneg_ok alone, its release delay after VDD and after the rail comes back
* Design data, no row: the time from VDD at full (and from the rail's return) to OK, at each corner.
* The sequence bench judges the whole IP in the same events; this bench reads vneg_ok's timer alone.
* IBIAS: the bias block's diode (nine units of nfet_01v8 w 1 l 4, as ip/bias.sp) on 1.125 uA from VDD.
* Events: the rail comes first (0 to {vneg} in 10 us from 5 us), VDD ramps in 10 us from 100 us, the rail
* is lost at 300 us (to 0 V in 10 us) and comes back at 450 us (10 us). PW carries 200 pF to VSS.
* Printed:
*   t_vdd_us     OK's rise (VDD/2) after VDD reaches full, us
*   t_rail_us    OK's rise after the rail is back at full, us
*   t_fall_us    OK's fall after the rail starts to go, us

.param vdd=1.8 vneg=-1.0
vdd vdd 0 pwl(0 0 100u 0 110u {vdd})
vneg vneg 0 pwl(0 0 5u 0 15u {vneg} 300u {vneg} 310u 0 450u 0 460u {vneg})
ib vdd ibias 1.125u
xd ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=9 l=4
cpw pw 0 200p
xok vdd 0 vneg pw ibias ok bad vneg_ok
.control
save v(ok) v(vdd)
tran 0.1u 600u 0 0.5u
let half = v(vdd)[length(v(vdd)) - 1]/2
meas tran t_ok1 when v(ok)=half rise=1
meas tran t_off when v(ok)=half fall=1
meas tran t_ok2 when v(ok)=half rise=2
let t_vdd_us = (t_ok1 - 110e-6)*1e6
let t_rail_us = (t_ok2 - 460e-6)*1e6
let t_fall_us = (t_off - 300e-6)*1e6
print t_vdd_us t_rail_us t_fall_us
.endc
.end
