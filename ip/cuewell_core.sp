* cuewell_core: the analog core, every leaf block wired (doc/design.md); the benches .include it.
.subckt cuewell_core VDD VSS VNEG VREFN IBIAS PW ATEST SNSA SNSB C0 C1 C2 C3 C4 FLAG TMODE OK EQ BOOST
* sense: singles at A, stacks at B, all in the deep-n-well p-well PW (DNW tied to VDD)
xsense SNSA SNSB PW VSS VDD sense_array
* p-well to deep-n-well junction, here and not in the cell, so that the drawn cell's extracted netlist
* (which carries the deep n-well only as capacitance) is simulated with it too; PW to VDD, at the drawn deep n-well's box (59.04 x 36.32 um: 2144 um2,
* 190.7 um; the p-well inside it is a little smaller, so this bounds the junction from above). The kit's
* card (sky130_fd_pr__model__parasitic__diode_pw2dn) carries rs = 900e-12 ohm x um2, 4e-13 ohm at this
* area: a link to an inner node that round-off turns into false solutions and hundredfold slower runs
* (doc/failures.md). pw2dn_j is that card with rs left out (nil at these currents); every other value and
* the corner parameter are the kit's. 0.52 to 0.56 pF to VDD (tt, PW -0.62 to 0 V, from cj and cjsw);
* 33 fA at 30 C and 1.5 nA at 125 C (tt, PW -0.3 V, .op of the junction alone): into PW, held by the buffer.
DDW PW VDD pw2dn_j area=2144 pj=190.7
.model pw2dn_j d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357
+ php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12} ikr=0
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=3.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110 ttt1=0 ttt2=0 tm1=0 tm2=0 lm=0 lp=0 wm=0 wp=0 xm=0 xoi=10000 xom=10000 xp=0 xw=0

* 2:1 cascoded PMOS mirror: P2 diode at B, P1 sources twice the stacks' leakage into A
xmir VDD SNSA SNSB mirror
* flag = 1 when V(A) > V(B); while EQ is high the comparator sets A to B (auto-zero); its hysteresis is on
* in tester mode only (HEN = TMODE)
xcmp VDD VSS SNSA SNSB ibc EQ TMODE FLAG comparator
* bias currents from IBIAS; the buffer's current is cut while OK is low, and is the keep bias while BOOST is low;
* ibr: the buffer's class AB reference (a diode at IB's level on a unit of its own)
xbias VDD VSS VNEG IBIAS OK BOOST ibc ibb ibr bias
* code bits shifted to VNEG..VDD for the DAC's tree in its VNEG p-well
xls0 VDD VSS VNEG C0 d0 d0b lshift
xls1 VDD VSS VNEG C1 d1 d1b lshift
xls2 VDD VSS VNEG C2 d2 d2b lshift
xls3 VDD VSS VNEG C3 d3 d3b lshift
xls4 VDD VSS VNEG C4 d4 d4b lshift
* B's kick by each PW step cancelled by the code bits through binary-weighted caps
xbc d0 d1 d2 d3 d4 SNSB VSS bcomp
xdac VDD VSS VNEG VREFN d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b vdac dac
* unity follower driving the p-well; its output stage is held off by bad (high while the rail is bad); BOOST shifted
* to VNEG..VDD switches its boost groups (bst high: full bias, low: keep)
xlsb VDD VSS VNEG BOOST bst bstb lshift
xbuf VDD VNEG ibb vdac PW PW bad bst bstb ibr buffer
* tester mode: ATEST carries PW
xlst VDD VSS VNEG TMODE ten tenb lshift
xtsw VDD VSS VNEG ten PW ATEST tswitch
* rail and bias detector and PW-to-VSS clamps; bad = NOT OK on VNEG..VDD, for the buffer
xok VDD VSS VNEG PW IBIAS OK bad vneg_ok
.ends cuewell_core
