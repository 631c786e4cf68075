* vneg_ok: -1.0 V rail and bias detector with hysteresis, a release delay, and the p-well clamps. (doc/design.md)
* OK needs the rail, the bias (IBIAS is the bias block's diode node), VDD, and 14 to 50 us with all three:
* a missing or late IBIAS clamps PW and forces code 0 as a missing rail does. VDD below its gate, down to 0 V
* with the rail kept, starts the release delay again and gives the clamps back (BAD high, GSU back with VDD).
.subckt vneg_ok VDD VSS VNEG PW IBIAS OK BAD
* bias copy: one unit of the bias block's diode (nine units, 0.125 uA each) into two 5 V PMOS diode units,
* mirrored to the detector's gate reference and to the release timer. Nil while IBIAS is missing or late,
* and while VDD is below a 5 V PMOS's Vgs and XMBN's saturation (the buffer's pair and tail are the same
* 5 V PMOS). An lvt NMOS diode in series, to raise that level, put it at 1.6 to 1.74 V at ss -40 C (half the
* copy at 1.62 V at best): too near the corner's VDD, so it is not used.
XMBN ibk IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the bias block's unit: 0.125 uA
XMBD0 ibk ibk VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit, 62 nA
XMBD1 ibk ibk VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode unit, 62 nA
XMBG gn ibk VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half a unit, 31 nA into XMND; 5 V: Vds up to 2.5 V
XMND gn gn VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gn: Vgs at 31 nA above VNEG; at VNEG with no bias
* weak pull-up: five long PMOS in series (the kit's longest bin is 20 um), ~50 nA at tt
XMPU1 pu1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l 100 in all: < 0.5 uW at ff
XMPU2 pu2 VSS pu1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit
XMPU3 pu3 VSS pu2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit
XMPU4 pu4 VSS pu3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit
XMPU5 X VSS pu4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit
* hysteresis pull-up, on while the rail is bad (XI at VNEG)
XMPH xh VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5x the weak pull-up: ~90 mV of hysteresis
XMPS X XI xh VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum
* power-up default: X follows VDD, so OK starts low whatever the pull-up's speed
XCX VDD X sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ ~0.8 pF: 1.4 nA at a 1 ms ramp, beats XMDET's 0.1 nA off-leakage at ff 125 C
* detector
XMDET X VSS xd VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ W/L 20, stacked on XMDET2: trips at -0.83 V (ss -40 C) .. -0.5 V (ff 125 C)
XMDET2 xd VSS xs VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ stack: Vgs = 0 leakage down ~10x (ff 125 C) for slow VDD ramps
XMCS xs gn VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bias gate: 80x XMND, ~2.5 uA, over 5x the pull-ups with hysteresis; off with no bias, so X stays high
* X -> XI, an inverter for the hysteresis switch XMPS. X -> XB -> Y -> Z -> BAD, VDD..VNEG, with a release
* delay: with X low, XB climbs from VNEG on the bias copy's 31 nA into XCT, so BAD falls 14 to 50 us after
* the rail, the bias and VDD are good, and never within a VDD ramp of 10 us: the clamps hold PW until VDD is
* up and the buffer has its bias (doc/failures.md, sequence at 500 pF). XB's slow ramp meets only XMI2, whose
* pull-up leg XMI2S (off once OK is high) caps its crowbar; against that leg's 0.5 uA the full-strength XMI2N
* pulls Y down within about a microsecond, and Z and BAD follow. Y, Z and BAD are thus held by full-strength
* devices once OK is high: with XMI2 and XMI3 starved on those legs (the first cut), every .dc point of the
* core took about twice as many Newton iterations (doc/failures.md, 69). XI keeps its starved pull-up, so that
* with no bias it stays low.
XMHS xis ibk VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 31 nA: caps XI's crowbar while X moves slowly (inside the rail-loss window)
XMHP XI X xis VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on X; with no bias XI stays low, hysteresis on
XMHN XI X VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on X
XMBT tp ibk VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ timer current, 31 nA (also caps XMI1's crowbar while X moves)
XMVS tq vdgb tp VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the timer runs only while VDD is good (vdgb low)
XMI1P XB X tq VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on while X is low; small load on X
XMI1N XB X VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets the timer at once when X rises
XCT XB VNEG sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ ~1 pF to VNEG (XB follows the rail as it comes, so XMI2N stays off; the trip is XB - VNEG): XB from VNEG to XMI2's trip (XMI2N's threshold above VNEG, ~0.9 V) in 14 to 50 us at 31 nA (bench release)
XMI2S ys VNEG yt VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up leg, gate at VNEG: on with or without the bias (Y high while no bias), and at VDD 0 with the rail up (cases 3, 4)
XMI2T yt VNEG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series unit (l 40 in all): ~0.5 uA at tt; caps the crowbar while XB passes XMI2N's threshold
XMI2P Y XB ys VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls Y up while XB is low
XMI2N Y XB VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ full strength: Y low once XB passes its threshold; against XMI2S that trip sits ~0.9 V above VNEG
XCY Y VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ ~50 fF: Y follows VDD at power-up with no rail (XMI2S off), so Z and BAD start as the clamps need
XMI3P Z Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small; Y moves fast (XMI2N at full strength), so no starving
XMI3N Z Y VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small
XMI4P BAD Z VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the clamp gates and the buffer's DIS switches
XMI4N BAD Z VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the clamp gates
* VDD good: a long 5 V PMOS (gate at VSS) against a 62 nA sink holds vdg low until VDD passes about |Vtp| + 0.4 V:
* 1.37 V at ss -40 C, 1.28 V tt, 1.14 V ff 125 C (slow ramps, bench-free .dc of vneg_ok alone; its current is near
* 62 nA there). The buffer's 1 uA diode, tail and
* pair are the same 5 V PMOS: released at 1.17 V (ss -40 C, 1 ms ramp) its starved tail left o1 at VNEG for 30 us
* while the load lifted PW to +0.43 V (doc/failures.md). vdg and vdgb swing VNEG..VDD, so that they still hold
* at VDD = 0 with the rail kept: vdg at VNEG, vdgb at VSS, 1 V above VNEG, which keeps XMRS on and XB reset.
XMVD vdg VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 62 nA at the gate; 0.33 uA at 1.98 V
XMVN vdg gn VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice XMND: 62 nA to VNEG (a copy of IBIAS to VSS before); nil with no bias (then X is high anyway). Half of it, under two PMOS in series, made the core's .dc points half as dear again
* hold: with no bias and no VDD, a sink of picoamperes keeps vdg at VNEG (XMVIP then holds vdgb at VSS): XMVH's
* source sits a diode above VNEG, so that both share -VNEG in weak inversion: 4 fA at ss -40 C to 0.3 nA at ff
* 125 C, above the leakage into vdg there and far below XMVN. A hold switched on by vdgb (2 to 36 nA, positive
* feedback) made the core's .dc points dear and, at one size, six times as dear (doc/failures.md)
XMVH vdg VSS vh1 VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate at VSS: Vgs at most -VNEG, whatever VDD does
XMVHD vh1 vh1 VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode: XMVH's source about 0.3 V above VNEG
XMVIP vdgb vdg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VNEG..VDD inverter: vdgb high while VDD is low; at VDD = 0 its gate at VNEG holds vdgb at VSS
XMVIN vdgb vdg VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above (a PMOS of w 2 and an NMOS of l 4, to flip sooner, cost every .dc point of the core three times the Newton iterations)
* VDD below its gate: the release delay starts again, and the start-up clamp's gate goes back with VDD
XMRS XB vdgb VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets XB while vdgb is high: Vgs = VDD - VNEG, and -VNEG at VDD = 0
XMGU GSU vdg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ GSU from VNEG back to VDD while VDD is below its gate; GSU then follows VDD down to about 0 V, and XCG couples it up again on the next ramp
* OK = NOT BAD, VDD..VSS (input swings VNEG..VDD: 5 V devices)
XMOP OK BAD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives bias switches and the logic
XMON OK BAD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as above
* active clamp: PW to VSS while OK is low
XMCL PW BAD VSS VNEG sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ R_on < 2 kohm at VDD 1.62 V: 36 uA at < 0.1 V
* start-up clamp in PW
XMSU PW GSU VSS PW sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 $ w 200 (was 50): PW peaks 0.24 V, not 0.26, at VDD ~0.5 V in a 10 us ramp into 500 pF (ss -40 C)
XCG VDD GSU sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ ~7 pF: GSU follows about 90 % of VDD against XMSU's ~1 pF gate
XMGD GSU Z VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls GSU to VNEG at the release (Z high), not while the timer runs: XCG's charge then lands after OK returns
* wire loads (estimated, not drawn): met1/met2 over field at about 0.1 fF/um with fringe, to the substrate (VSS)
CWX X VSS 5f $ detector node: pull-up chain, detector and first inverter, about 50 um
CWXB XB VSS 3f $ local
CWXI XI VSS 3f $ local
CWY Y VSS 3f $ local
CWZ Z VSS 3f $ local
CWBAD BAD VSS 15f $ to the clamp, the OK inverter and the buffer's DIS switches, about 150 um
CWOK OK VSS 20f $ to the bias block and the logic, about 200 um
CWGSU GSU VSS 3f $ local
CWIBK ibk VSS 3f $ local
CWVDG vdg VSS 5f $ to XMGU, about 50 um
CWVH1 vh1 VSS 1f $ local
CWVDGB vdgb VSS 3f $ local
CWGN gn VSS 5f $ to XMCS, about 50 um
CWIB IBIAS VSS 30f $ the bias block's diode node to here, about 300 um
.ends vneg_ok
