domain_leak: the logic's off NMOS per um of W at every code, nfet_01v8 and nfet_01v8_lvt
* Design data, no row: the leakage that the p-well's bias saves in the domain, the break-even table's input
* (doc/breakeven.py; doc/datasheet.md, "Break-even"; doc/composition.md, "The logic's off NMOS").
.param ado=2.03 pdo=14.58
.param ad65=0.1885 pd65=1.88
.param ad42=0.1218 pd42=1.42
.param vdd=1.8 vneg=-1.0

vpw pw 0 0
vd d 0 {vdd}
* one ammeter a device
vs7 d ds7 0
xs7 ds7 0 0 pw sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad={ado} as={ado} pd={pdo} ps={pdo} m=1000
vl7 d dl7 0
xl7 dl7 0 0 pw sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad={ado} as={ado} pd={pdo} ps={pdo} m=1000
vs65 d ds65 0
xs65 ds65 0 0 pw sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad={ad65} as={ad65} pd={pd65} ps={pd65} m=1000
vl65 d dl65 0
xl65 dl65 0 0 pw sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad={ad65} as={ad65} pd={pd65} ps={pd65} m=1000
vs42 d ds42 0
xs42 ds42 0 0 pw sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={ad42} as={ad42} pd={pd42} ps={pd42} m=1000
vl42 d dl42 0
xl42 dl42 0 0 pw sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad={ad42} as={ad42} pd={pd42} ps={pd42} m=1000
* the simulator's temperature, VDD and the corner's VNEG (the rail that carries iwell) as nodes, for the control
* section
btemp tc 0 v=temper
rtemp tc 0 1meg
bvd nvd 0 v={vdd}
rvd nvd 0 1meg
bvn nvn 0 v={vneg}
rvn nvn 0 1meg

* How the figures are made:
* One off NMOS as an inverter's with its input low: gate and source at VSS, body at PW, drain at the corner's
* VDD. Both flavours, at W = 7 um (the sense array's) and at W = 0.65 and 0.42 um (the two widths of nearly every
* NMOS in sky130_fd_sc_hd), L = 0.15 um throughout. Junctions by the sense array's rule for a contacted outer
* diffusion: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
* Per um of W and per code (PW = -20 mV x code), names ending _<flavour><width>_c<code> with flavour s
* (nfet_01v8) or l (nfet_01v8_lvt) and width 7, 65 or 42 (7, 0.65, 0.42 um):
*   ilk    the whole drain current from VDD (the ammeter's): channel plus drain junction, A/um
* and at codes 0 and 31 its parts:
*   isub   the channel's current (BSIM4's id), A/um
*   ijd    the drain junction's (-ibd), A/um
*   iwell  both junctions' current into PW (-(ibd + ibs)), which the p-well's driver carries to VNEG, A/um
* and temp_c, vdd_v, vneg_v: the point's temperature, VDD and VNEG (the corner's).
* Checks: lk_split_err_pct, the largest of abs((isub + ijd)/ilk - 1) over devices and codes (the split is exact
* on these cards: agidl = 0, no gate current); gmin_shift_pct, the largest move of any ilk when gmin drops from
* the options' 1e-18 to 1e-21 S.
* Every device is 1000 in parallel (m=1000; no mismatch here, so the copies are alike) and every figure is
* divided back to one device: a standard-Vt device of 0.42 um leaks about a fA at ss, 25 C, within a few times
* abstol (1e-16 A) (doc/failures.md). The options stay the sign-off's. The deck quits with code 3, printing no
* figure, if either .dc sweep ends short of its 32 codes.
* Sizes as numbers on the device lines (W = 7 and 0.42 um lie on bin edges of the cards; an expression can pick
* the other bin than a netlist's number: doc/failures.md). The junctions of 0.65 and 0.42 um: 0.29 W and
* 2 (W + 0.29), written out.
.control
set noaskquit
save v(pw) v(tc) v(nvd) v(nvn) i(vs7) i(vl7) i(vs65) i(vl65) i(vs42) i(vl42)
save @m.xs7.msky130_fd_pr__nfet_01v8[id] @m.xs7.msky130_fd_pr__nfet_01v8[ibd] @m.xs7.msky130_fd_pr__nfet_01v8[ibs]
save @m.xl7.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl7.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xl7.msky130_fd_pr__nfet_01v8_lvt[ibs]
save @m.xs65.msky130_fd_pr__nfet_01v8[id] @m.xs65.msky130_fd_pr__nfet_01v8[ibd] @m.xs65.msky130_fd_pr__nfet_01v8[ibs]
save @m.xl65.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl65.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xl65.msky130_fd_pr__nfet_01v8_lvt[ibs]
save @m.xs42.msky130_fd_pr__nfet_01v8[id] @m.xs42.msky130_fd_pr__nfet_01v8[ibd] @m.xs42.msky130_fd_pr__nfet_01v8[ibs]
save @m.xl42.msky130_fd_pr__nfet_01v8_lvt[id] @m.xl42.msky130_fd_pr__nfet_01v8_lvt[ibd] @m.xl42.msky130_fd_pr__nfet_01v8_lvt[ibs]
* dc1: gmin from the options (1e-18); dc2: gmin 1000 times lower
dc vpw 0 -0.62 -0.02
option gmin=1e-21
dc vpw 0 -0.62 -0.02
setplot dc1
* both sweeps whole, or no figure: a sweep that ngspice abandons leaves fewer than 32 codes, and an index past
* its end reads the last code's value (doc/failures.md, 75)
if length(dc1.v(pw)) < 32
  echo ERROR: the first .dc sweep ended short of code 31
  quit 3
end
if length(dc2.v(pw)) < 32
  echo ERROR: the second .dc sweep ended short of code 31
  quit 3
end
* per um of one device: the ammeter's current over 1000 W
let ilk_s7 = i(vs7)/(7*1000)
let ilk_l7 = i(vl7)/(7*1000)
let ilk_s65 = i(vs65)/(0.65*1000)
let ilk_l65 = i(vl65)/(0.65*1000)
let ilk_s42 = i(vs42)/(0.42*1000)
let ilk_l42 = i(vl42)/(0.42*1000)
let isub_s7 = @m.xs7.msky130_fd_pr__nfet_01v8[id]/(7*1000)
let isub_l7 = @m.xl7.msky130_fd_pr__nfet_01v8_lvt[id]/(7*1000)
let isub_s65 = @m.xs65.msky130_fd_pr__nfet_01v8[id]/(0.65*1000)
let isub_l65 = @m.xl65.msky130_fd_pr__nfet_01v8_lvt[id]/(0.65*1000)
let isub_s42 = @m.xs42.msky130_fd_pr__nfet_01v8[id]/(0.42*1000)
let isub_l42 = @m.xl42.msky130_fd_pr__nfet_01v8_lvt[id]/(0.42*1000)
let ijd_s7 = -@m.xs7.msky130_fd_pr__nfet_01v8[ibd]/(7*1000)
let ijd_l7 = -@m.xl7.msky130_fd_pr__nfet_01v8_lvt[ibd]/(7*1000)
let ijd_s65 = -@m.xs65.msky130_fd_pr__nfet_01v8[ibd]/(0.65*1000)
let ijd_l65 = -@m.xl65.msky130_fd_pr__nfet_01v8_lvt[ibd]/(0.65*1000)
let ijd_s42 = -@m.xs42.msky130_fd_pr__nfet_01v8[ibd]/(0.42*1000)
let ijd_l42 = -@m.xl42.msky130_fd_pr__nfet_01v8_lvt[ibd]/(0.42*1000)
let iwell_s7 = -(@m.xs7.msky130_fd_pr__nfet_01v8[ibd] + @m.xs7.msky130_fd_pr__nfet_01v8[ibs])/(7*1000)
let iwell_l7 = -(@m.xl7.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xl7.msky130_fd_pr__nfet_01v8_lvt[ibs])/(7*1000)
let iwell_s65 = -(@m.xs65.msky130_fd_pr__nfet_01v8[ibd] + @m.xs65.msky130_fd_pr__nfet_01v8[ibs])/(0.65*1000)
let iwell_l65 = -(@m.xl65.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xl65.msky130_fd_pr__nfet_01v8_lvt[ibs])/(0.65*1000)
let iwell_s42 = -(@m.xs42.msky130_fd_pr__nfet_01v8[ibd] + @m.xs42.msky130_fd_pr__nfet_01v8[ibs])/(0.42*1000)
let iwell_l42 = -(@m.xl42.msky130_fd_pr__nfet_01v8_lvt[ibd] + @m.xl42.msky130_fd_pr__nfet_01v8_lvt[ibs])/(0.42*1000)
* the split's check: channel plus drain junction against the ammeter
let lk_split_err_pct = 100*vecmax(abs((isub_s7 + ijd_s7)/ilk_s7 - 1))
let lk_split_err_pct = max(lk_split_err_pct, 100*vecmax(abs((isub_l7 + ijd_l7)/ilk_l7 - 1)))
let lk_split_err_pct = max(lk_split_err_pct, 100*vecmax(abs((isub_s65 + ijd_s65)/ilk_s65 - 1)))
let lk_split_err_pct = max(lk_split_err_pct, 100*vecmax(abs((isub_l65 + ijd_l65)/ilk_l65 - 1)))
let lk_split_err_pct = max(lk_split_err_pct, 100*vecmax(abs((isub_s42 + ijd_s42)/ilk_s42 - 1)))
let lk_split_err_pct = max(lk_split_err_pct, 100*vecmax(abs((isub_l42 + ijd_l42)/ilk_l42 - 1)))
* the gmin check: the largest relative move of any device's current, in percent
let gmin_shift_pct = 100*vecmax(abs(dc2.i(vs7)/i(vs7) - 1))
let gmin_shift_pct = max(gmin_shift_pct, 100*vecmax(abs(dc2.i(vl7)/i(vl7) - 1)))
let gmin_shift_pct = max(gmin_shift_pct, 100*vecmax(abs(dc2.i(vs65)/i(vs65) - 1)))
let gmin_shift_pct = max(gmin_shift_pct, 100*vecmax(abs(dc2.i(vl65)/i(vl65) - 1)))
let gmin_shift_pct = max(gmin_shift_pct, 100*vecmax(abs(dc2.i(vs42)/i(vs42) - 1)))
let gmin_shift_pct = max(gmin_shift_pct, 100*vecmax(abs(dc2.i(vl42)/i(vl42) - 1)))
let temp_c = v(tc)[0]
let vdd_v = v(nvd)[0]
let vneg_v = v(nvn)[0]
let c = 0
while c < 32
  let ilk_s7_c$&c = ilk_s7[c]
  let ilk_l7_c$&c = ilk_l7[c]
  let ilk_s65_c$&c = ilk_s65[c]
  let ilk_l65_c$&c = ilk_l65[c]
  let ilk_s42_c$&c = ilk_s42[c]
  let ilk_l42_c$&c = ilk_l42[c]
  print ilk_s7_c$&c ilk_l7_c$&c ilk_s65_c$&c ilk_l65_c$&c ilk_s42_c$&c ilk_l42_c$&c
  let c = c + 1
end
* the parts at codes 0 and 31
let isub_s7_c0 = isub_s7[0]
let isub_s7_c31 = isub_s7[31]
let ijd_s7_c0 = ijd_s7[0]
let ijd_s7_c31 = ijd_s7[31]
let iwell_s7_c0 = iwell_s7[0]
let iwell_s7_c31 = iwell_s7[31]
print isub_s7_c0 isub_s7_c31 ijd_s7_c0 ijd_s7_c31 iwell_s7_c0 iwell_s7_c31
let isub_l7_c0 = isub_l7[0]
let isub_l7_c31 = isub_l7[31]
let ijd_l7_c0 = ijd_l7[0]
let ijd_l7_c31 = ijd_l7[31]
let iwell_l7_c0 = iwell_l7[0]
let iwell_l7_c31 = iwell_l7[31]
print isub_l7_c0 isub_l7_c31 ijd_l7_c0 ijd_l7_c31 iwell_l7_c0 iwell_l7_c31
let isub_s65_c0 = isub_s65[0]
let isub_s65_c31 = isub_s65[31]
let ijd_s65_c0 = ijd_s65[0]
let ijd_s65_c31 = ijd_s65[31]
let iwell_s65_c0 = iwell_s65[0]
let iwell_s65_c31 = iwell_s65[31]
print isub_s65_c0 isub_s65_c31 ijd_s65_c0 ijd_s65_c31 iwell_s65_c0 iwell_s65_c31
let isub_l65_c0 = isub_l65[0]
let isub_l65_c31 = isub_l65[31]
let ijd_l65_c0 = ijd_l65[0]
let ijd_l65_c31 = ijd_l65[31]
let iwell_l65_c0 = iwell_l65[0]
let iwell_l65_c31 = iwell_l65[31]
print isub_l65_c0 isub_l65_c31 ijd_l65_c0 ijd_l65_c31 iwell_l65_c0 iwell_l65_c31
let isub_s42_c0 = isub_s42[0]
let isub_s42_c31 = isub_s42[31]
let ijd_s42_c0 = ijd_s42[0]
let ijd_s42_c31 = ijd_s42[31]
let iwell_s42_c0 = iwell_s42[0]
let iwell_s42_c31 = iwell_s42[31]
print isub_s42_c0 isub_s42_c31 ijd_s42_c0 ijd_s42_c31 iwell_s42_c0 iwell_s42_c31
let isub_l42_c0 = isub_l42[0]
let isub_l42_c31 = isub_l42[31]
let ijd_l42_c0 = ijd_l42[0]
let ijd_l42_c31 = ijd_l42[31]
let iwell_l42_c0 = iwell_l42[0]
let iwell_l42_c31 = iwell_l42[31]
print isub_l42_c0 isub_l42_c31 ijd_l42_c0 ijd_l42_c31 iwell_l42_c0 iwell_l42_c31
print temp_c vdd_v vneg_v lk_split_err_pct gmin_shift_pct
.endc
