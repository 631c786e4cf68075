composition_std: leakage composition of the sense units in standard-Vt nfet_01v8 at every code
* Design data, no row (doc/composition.md, "Standard Vt").
.param wsen=7 lsen=0.15
.param m1=78 m2=30
.param rho={2*m2/m1}
* drawn junctions: outer diffusions contacted, 0.29 um long; the N2/N3 middle diffusion uncontacted,
* 0.21 um long (minimum poly spacing), split half to N2's source and half to N3's drain
.param ado={wsen*0.29} pdo={2*(wsen+0.29)}
.param adm={wsen*0.21/2} pdm={wsen+0.21}
* sense nodes sit near V(B), about vdd - 0.5 V (mirror diode drop)
.param vsense={vdd-0.5}
.param vdd=1.8

vpw pw 0 0
vs s 0 {vsense}
* single N1: ammeter va
va s a 0
xn1 a 0 0 pw sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad={ado} as={ado} pd={pdo} ps={pdo} m=1000
* stack N2 over N3: ammeter vb
vb s b 0
xn2 b 0 m pw sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad={ado} as={adm} pd={pdo} ps={pdm} m=1000
xn3 m 0 0 pw sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad={adm} as={ado} pd={pdm} ps={pdo} m=1000
* the same stack with no middle junction: 1e-6 um2, no perimeter
vbc s bc 0
xn2c bc 0 mc pw sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad={ado} as=1e-6 pd={pdo} ps=0 m=1000
xn3c mc 0 0 pw sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=1e-6 as={ado} pd=0 ps={pdo} m=1000
* twin of N1 with its gate 1 V below its source: junction current only
vg g 0 -1
vj s aj 0
xnj aj g 0 pw sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad={ado} as={ado} pd={pdo} ps={pdo} m=1000
* the simulator's temperature and the sizes as nodes, for the control section
btemp tc 0 v=temper
rtemp tc 0 1meg
bwn nwn 0 v={wsen}
rwn nwn 0 1meg
brho nrho 0 v={rho}
rrho nrho 0 1meg

* How the figures are made:
* benches/composition.sp with its devices in
* sky130_fd_pr__nfet_01v8 in place of sky130_fd_pr__nfet_01v8_lvt: the sizes and drawn junctions of
* ip/sense_array.sp, the drains at vdd - 0.5 V, the split of each terminal current into channel and junction
* currents (this card too has agidl = 0, no gate current, and the lvt card's jss, jsws, njs and xtis), the
* junction equation's check and the gmin check. It shows what the array would see were its units standard Vt.
* Per code (PW = -20 mV x code): the single's subthreshold isub1 and drain-junction current ij1 at A; the
* stack's subthreshold isub2 and its whole junction current at B ij2 (N2's drain plus N2's share of the middle
* node's); s = isub1/isub2, k = ij2/ij1, ratio = I_N1/(rho I_N2) with the array's rho.
* Two differences from benches/composition.sp:
* - The stack's copy that gives its junction-free subthreshold isub2 has no middle junction, where
*   benches/composition.sp's copy has one with its current put back by a controlled source. At DC the two are
*   the same circuit; with standard-Vt units the put-back copy failed Newton at 25 C (gmin and source stepping
*   failed and ngspice's transient operating point took over, at tt, ss and ff; doc/failures.md). The copy's
*   middle diffusion has 1e-6 um2 and no perimeter: BSIM4 then takes the junction's saturation current from that
*   area (about 3e-21 A), where zero area and perimeter would make it 1e-14 A. The channel is the card's at the
*   same sizes. stack_kcl_err_pct compares the real stack's current at B with isub2 + ij2.
* - Every device is 1000 in parallel (m=1000; no mismatch here, so the copies are alike) and every current is
*   divided back to one unit: a standard-Vt stack leaks fractions of a fA at ss, 25 C, a few times abstol
*   (1e-16 A), and with one device a unit the same deck gave figures apart by several times from run to run.
* The options stay the sign-off's. The deck quits with code 3, printing no figure, if either .dc sweep ends
* short of its 32 codes.
* sizes as numbers on the device lines: W = 7 um lies on a bin edge of the card, and an expression
* selects the other bin than the netlist's number (doc/failures.md)
.control
set noaskquit
save v(pw) i(va) i(vb) i(vbc) i(vj) v(tc) v(nwn) v(nrho) v(m) v(mc)
save @m.xn1.msky130_fd_pr__nfet_01v8[id] @m.xn1.msky130_fd_pr__nfet_01v8[ibd]
save @m.xn1.msky130_fd_pr__nfet_01v8[weff] @m.xn2c.msky130_fd_pr__nfet_01v8[id]
save @m.xn2.msky130_fd_pr__nfet_01v8[ibd] @m.xn2.msky130_fd_pr__nfet_01v8[ibs] @m.xn2.msky130_fd_pr__nfet_01v8[gm] @m.xn2.msky130_fd_pr__nfet_01v8[gds] @m.xn2.msky130_fd_pr__nfet_01v8[gmbs] @m.xn3.msky130_fd_pr__nfet_01v8[ibd] @m.xn3.msky130_fd_pr__nfet_01v8[gds]
* dc1: gmin from the options (1e-18); dc2: gmin 1000 times lower (DR1)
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
* every device is 1000 in parallel: currents divided by 1000 to one unit
let isub1 = (@m.xn1.msky130_fd_pr__nfet_01v8[id]/1000)
let ij1 = -(@m.xn1.msky130_fd_pr__nfet_01v8[ibd]/1000)
let isub2 = (@m.xn2c.msky130_fd_pr__nfet_01v8[id]/1000)
* N2's share of the middle node's junction current: N2 seen from its source (gm + gds + gmbs)
* against N3's drain conductance; a small-signal split, since that current is small beside the
* channel's (it is checked against the terminal current below)
let g2s = @m.xn2.msky130_fd_pr__nfet_01v8[gm] + @m.xn2.msky130_fd_pr__nfet_01v8[gds] + @m.xn2.msky130_fd_pr__nfet_01v8[gmbs]
let share = g2s/(g2s + @m.xn3.msky130_fd_pr__nfet_01v8[gds])
let jm = -(@m.xn2.msky130_fd_pr__nfet_01v8[ibs]/1000) - (@m.xn3.msky130_fd_pr__nfet_01v8[ibd]/1000)
let ij2 = -(@m.xn2.msky130_fd_pr__nfet_01v8[ibd]/1000) + share*jm
let stack_kcl_err_pct = 100*vecmax(abs((i(vb)/1000) - isub2 - ij2)/(i(vb)/1000))
let share_min = vecmin(share)
* the gmin check: the largest relative move of any leakage figure, in percent
let g1 = abs((dc2.@m.xn1.msky130_fd_pr__nfet_01v8[id]/1000)/isub1 - 1)
let g2 = abs(-(dc2.@m.xn1.msky130_fd_pr__nfet_01v8[ibd]/1000)/ij1 - 1)
let g3 = abs((dc2.@m.xn2c.msky130_fd_pr__nfet_01v8[id]/1000)/isub2 - 1)
let g2s2 = dc2.@m.xn2.msky130_fd_pr__nfet_01v8[gm] + dc2.@m.xn2.msky130_fd_pr__nfet_01v8[gds] + dc2.@m.xn2.msky130_fd_pr__nfet_01v8[gmbs]
let ij2b = -(dc2.@m.xn2.msky130_fd_pr__nfet_01v8[ibd]/1000) + g2s2/(g2s2 + dc2.@m.xn3.msky130_fd_pr__nfet_01v8[gds])*(-(dc2.@m.xn2.msky130_fd_pr__nfet_01v8[ibs]/1000) - (dc2.@m.xn3.msky130_fd_pr__nfet_01v8[ibd]/1000))
let g4 = abs(ij2b/ij2 - 1)
let gmin_shift_pct = 100*max(vecmax(g1), max(vecmax(g2), max(vecmax(g3), vecmax(g4))))
let s = isub1/isub2
let k = ij2/ij1
* junction equation of the card (BSIM4, tempmod 0, tnom 30 C; permod 1 and jswgs 0: the gate edge
* carries no sidewall current)
let tk = v(tc)[0] + 273.15
let wum = v(nwn)[0]
let rhov = v(nrho)[0]
let weff = @m.xn1.msky130_fd_pr__nfet_01v8[weff][0]
let kq = 8.617333262e-5
let tn = 303.15
let eg0 = 1.16 - 7.02e-4*tn*tn/(tn + 1108)
let eg = 1.16 - 7.02e-4*tk*tk/(tk + 1108)
let ft = exp((eg0/(kq*tn) - eg/(kq*tk) + 2*ln(tk/tn))/1.2928)
let ij_card = ft*(2.75e-3*1e-12*0.29*wum + 6e-10*(1e-6*2*(wum + 0.29) - weff))
let jeq_err_pct = 100*abs(ij1[0]/ij_card - 1)
let jtwin_err_pct = 100*vecmax(abs(ij1/(i(vj)/1000) - 1))
* the mirrored currents: ratio I_N1/(rho I_N2) per code; balance = first code where it is <= 1, else 32
let ratio = (isub1 + ij1)/(rhov*(isub2 + ij2))
let closest_ratio = vecmin(ratio)
* the same from the ammeters alone (the real units' whole currents at A and B, no split)
let closest_ratio_ab = vecmin(i(va)/(rhov*i(vb)))
let balance_code = 32
let c = 31
while c >= 0
  if ratio[c] <= 1
    let balance_code = c
  end
  let c = c - 1
end
let s_min = vecmin(s)
let s_max = vecmax(s)
let k_min = vecmin(k)
let k_max = vecmax(k)
let rho_k_min = rhov*k_min
let rho_k_max = rhov*k_max
let rho_over_smin = rhov/s_min
let temp_c = v(tc)[0]
let c = 0
while c < 32
  let isub1_c$&c = isub1[c]
  let ij1_c$&c = ij1[c]
  let isub2_c$&c = isub2[c]
  let ij2_c$&c = ij2[c]
  let s_c$&c = s[c]
  let k_c$&c = k[c]
  let ratio_c$&c = ratio[c]
  print isub1_c$&c ij1_c$&c isub2_c$&c ij2_c$&c s_c$&c k_c$&c ratio_c$&c
  let c = c + 1
end
print temp_c ij_card jeq_err_pct jtwin_err_pct gmin_shift_pct stack_kcl_err_pct share_min
print s_min s_max k_min k_max rho_k_min rho_k_max rho_over_smin closest_ratio closest_ratio_ab balance_code
.endc
