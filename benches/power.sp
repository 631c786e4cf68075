power: quiescent power of cuewell from VDD and the negative rail, loop railed at code 31
* Rows quiescent_power (power.p_uw, max 160 uW at tt) and quiescent_power_low (max 10 uW, tt). A transient, not
* .op (kit notes: a failed operating point leaves latches metastable, and the loop must have settled): cuewell
* from reset (RST_N low to 100 us), the loop left to walk (31 steps of one wait, 488 us, from code 0 take
* 15.1 ms) to code 31, where it rails (no balance inside the range on these cards), then the average over the
* last 4 waits (1.953 ms) to 18 ms: a window of whole waits holds the same number of decisions wherever it starts.
* Power from VDD (IBIAS's source hangs from VDD, so it is in VDD's current) and from the -1.0 V source behind
* its 100 ohm: p = -(vdd I(VDD) + vneg I(VNEGS)). The loop toggling in range is benches/inrange.py's (p_uw).
* Started with uic (every node at 0 V, the sources on at t = 0: a power-up in no time), with no operating point,
* which fails at ss_cold (doc/failures.md). vneg_ok releases the loop 14 to 50 us in, before the reset ends.
* Printed: p_uw; i_vdd_ua and i_vneg_ua, the currents drawn from VDD and from the rail (positive out of the
* sources); p_vrefn_uw, the reference VREFN's part (not a supply); code_w1 to code_w4, the code in the middle of
* each wait of the window; code_from and code_to, the codes at its ends.
.include ../ip/cuewell_core.sp
.include ../ip/cuewell.sp
.param tclk={1/32768}
.param tstop=18m  $ as in the tran line below
.param twin={4*16*tclk}
.csparam tstop={tstop}
.csparam tfrom={tstop-twin}
.csparam twait={16*tclk}
.csparam vsup={vdd}
.csparam vrail={vneg}

VDD VDD 0 {vdd}
VNEGS vnegs 0 {vneg}
RVNEG vnegs VNEG 100
VREFNS vrefns 0 -0.62
RVREFN vrefns VREFN 1k
IIBIAS VDD IBIAS 1u
RIBIAS VDD IBIAS 10meg
* CLK: a smooth 32.768 kHz square wave, tanh of a sine (10 to 90 % in about 0.5 us), as a crystal
* oscillator gives it: pulse corners made the solver restart from 1 ns steps at each edge (doc/failures.md)
BCLKS clks 0 V = {vdd}/2*(1 + tanh(20*sin(6.283185307179586*time/{tclk})))
RCLK clks CLK 1k
* RST_N through 1 kohm; the static logic inputs tied to VSS by 1 kohm, with no source (a 0 V source on
* TMODE stopped the run with "timestep too small" at its branch at the loop's first decision, drawn core)
VRSTS rsts 0 pwl(0 0 100u 0 100.01u {vdd})
RRST rsts RST_N 1k
RHOLD HOLD 0 1k
RTMODE TMODE 0 1k
RTC0 TCODE0 0 1k
RTC1 TCODE1 0 1k
RTC2 TCODE2 0 1k
RTC3 TCODE3 0 1k
RTC4 TCODE4 0 1k

xdut VDD 0 VNEG VREFN IBIAS CLK RST_N HOLD TMODE TCODE0 TCODE1 TCODE2 TCODE3 TCODE4
+ PW ATEST TFLAG CODE0 CODE1 CODE2 CODE3 CODE4 SNSA SNSB cuewell
CPW PW 0 200p

.control
save i(VDD) i(VNEGS) i(VREFNS) v(VREFNS) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4)
* largest step 10 us: CLK reaches no transistor, only the search's input bridge; with 2 us the
* power was the same within 0.01 uW (tt, 2026-12-22 and 2026-12-23)
tran 1u 18m 0 10u uic
let code = (v(CODE0) + 2*v(CODE1) + 4*v(CODE2) + 8*v(CODE3) + 16*v(CODE4))/vsup
meas tran code_from find code at=$&tfrom
meas tran code_to find code at=$&tstop
let t1 = tfrom + 0.5*twait
let t2 = tfrom + 1.5*twait
let t3 = tfrom + 2.5*twait
let t4 = tfrom + 3.5*twait
meas tran code_w1 find code at=$&t1
meas tran code_w2 find code at=$&t2
meas tran code_w3 find code at=$&t3
meas tran code_w4 find code at=$&t4
meas tran i_vdd avg i(VDD) from=$&tfrom to=$&tstop
meas tran i_vneg avg i(VNEGS) from=$&tfrom to=$&tstop
meas tran i_vrefn avg i(VREFNS) from=$&tfrom to=$&tstop
let p_uw = -(vsup*i_vdd + vrail*i_vneg)*1e6
let i_vdd_ua = -i_vdd*1e6
let i_vneg_ua = i_vneg*1e6
let p_vrefn_uw = 0.62*i_vrefn*1e6
print p_uw
print i_vdd_ua i_vneg_ua
print p_vrefn_uw
.endc
.end
