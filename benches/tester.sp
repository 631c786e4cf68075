tester: cuewell in tester mode, all 32 codes through TCODE, with CLK running and with CLK held low
* Rows atest_error (tester.atest_err_mv, max 10 mV) and tflag_mismatch (tester.flag_mismatches, max 0),
* every corner (specification, requirement 3; design review DR7, DR8).
.include ../ip/cuewell_core.sp
.include ../ip/cuewell.sp
.param tslot=50u t0=200u
.param tclk={1/32768}
.csparam vth={vdd/2}
.csparam t0={t0}
.csparam tslot={tslot}

VDD VDD 0 {vdd}
VNEGS vnegs 0 {vneg}
RVNEG vnegs VNEG 100
VREFNS vrefns 0 -0.62
RVREFN vrefns VREFN 1k
IIBIAS VDD IBIAS 1u
RIBIAS VDD IBIAS 10meg
* CLK for the first sweep only (t0 + 32 slots = 1.8 ms: 59 cycles), low after it: a smooth square wave,
* tanh of a sine, as in the other closed-loop benches, cut at 58.75 periods, where it is low
BCLKS clks 0 V = {vdd}/2*(1 + tanh(20*sin(6.283185307179586*time/{tclk})))*(time < {58.75*tclk} ? 1 : 0)
RCLK clks CLK 1k
VRST RST_N 0 {vdd}
VHOLD HOLD 0 0
VTMODE TMODE 0 {vdd}
* TCODE: bit i toggles every 2^i slots, starting at t0, so that slot k (from t0) holds code k mod 32
VTC0 TCODE0 0 pulse(0 {vdd} {t0+tslot} 10n 10n {tslot-10n} {2*tslot})
VTC1 TCODE1 0 pulse(0 {vdd} {t0+2*tslot} 10n 10n {2*tslot-10n} {4*tslot})
VTC2 TCODE2 0 pulse(0 {vdd} {t0+4*tslot} 10n 10n {4*tslot-10n} {8*tslot})
VTC3 TCODE3 0 pulse(0 {vdd} {t0+8*tslot} 10n 10n {8*tslot-10n} {16*tslot})
VTC4 TCODE4 0 pulse(0 {vdd} {t0+16*tslot} 10n 10n {16*tslot-10n} {32*tslot})

xdut VDD 0 VNEG VREFN IBIAS CLK RST_N HOLD TMODE TCODE0 TCODE1 TCODE2 TCODE3 TCODE4
+ PW ATEST TFLAG CODE0 CODE1 CODE2 CODE3 CODE4 SNSA SNSB cuewell
CPW PW 0 200p
RATEST ATEST 0 1meg
* the pad's ESD diodes, the kit's ESD devices at a primary diode's size (400 um2, 200 um of edge):
* n+ in the VNEG p-well, p+ in the VDD n-well
XDESDN VNEG ATEST sky130_fd_pr__diode_pw2nd_05v5_esd area=400 perim=200
XDESDP ATEST VDD sky130_fd_pr__diode_pd2nw_05v5_esd area=400 perim=200
* the test current: 13 singles' worth of leakage at zero body bias (the singles' is 78 at PW = -20 mV x code)
XTL SNSB 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 m=13 ad=2.03 as=2.03 pd=14.58 ps=14.58

* How the figures are made:
* TMODE = 1 throughout. TCODE counts 0..31, one code each 50 us (TCODE0..4 are the bits of a binary counter
* of square waves), twice: the first sweep with CLK at 32.768 kHz, the second with CLK held low (DR8: the
* tester paths are combinational, wafer sort has no 32 kHz crystal). 200 us first for the -1.0 V rail's
* detector to release (vneg_ok releases within 100 us).
* In each code's slot, at 40, 70 and 95% of it: TFLAG against the comparator's own flag (the core's FLAG
* node), both read at vdd/2; a code counts once if any of its samples differ. At 95% (PW settled, 20 us
* at most): abs(V(ATEST) - V(PW)), the worst of the 64 codes in mV.
* ATEST: 1 Mohm to VSS and the pad's ESD diodes to VNEG and VDD, never to VSS (DR7).
* A test current from SNSB (bench only) puts the balance inside 0..31, so that the flag takes both levels:
* off nfet_01v8_lvt like the singles (13 of them, body at VSS), whose leakage follows process and temperature
* as the singles' does; flag_high_codes counts the codes of the first sweep with TFLAG high (1..31 when the
* monitor decides inside the range).
.control
save v(PW) v(ATEST) v(TFLAG) v(xdut.flag)
* largest step 2 us (0.5 us before: the same figures at tt, 9 percent more CPU, 2026-12-23)
* at ss_cold (-40 C) the operating point fails gmin and source stepping (near-singular rows at a stack's middle
* node of the drawn sense array and at the mirror's cascode node, fA there) and falls back to a transient
* operating point: 1 s in 1 ms steps, so that A settles there (doc/failures.md, 53 and 74)
optran 0 1 1 1m 1 0
tran 0.2u 3.4m 0 2u
* onto a uniform 0.2 us grid, so that a sample is an index (no .meas: a figure only per name)
linearize v(PW) v(ATEST) v(TFLAG) v(xdut.flag)
let err_max = 0
let mism = 0
let high = 0
let k = 0
while k < 64
  let slot_on = 0
  foreach f 0.4 0.7 0.95
    let i = floor((t0 + (k + $f)*tslot)/0.2u + 0.5)
    if (v(TFLAG)[i] > vth) ne (v(xdut.flag)[i] > vth)
      let slot_on = 1
    end
  end
  let mism = mism + slot_on
  if k < 32
    if v(TFLAG)[i] > vth
      let high = high + 1
    end
  end
  let e = abs(v(ATEST)[i] - v(PW)[i])*1000
  if e > err_max
    let err_max = e
  end
  let k = k + 1
end
let atest_err_mv = err_max
let flag_mismatches = mism
let flag_high_codes = high
print atest_err_mv
print flag_mismatches
print flag_high_codes
.endc
.end
