sense_ratio: the sense array alone, singles' leakage against the stacks', A and B held
* Row sense_ratio_error of signoff/sense_array.toml.
.param m1=78 m2=30
* The units' sizes are written as numbers, as in the netlist and the extraction: W = 7 um lies on a bin
* edge of nfet_01v8_lvt (wmin = 7e-6 of one bin, wmax of the next), and with ngbehavior=hsa a size given
* as an expression ({wsen}) lands in the other bin than the number 7 (3 % more current at ff, 25 C).

vdd vdd 0 {vdd}
vss vss 0 0
vpw pw 0 0
* A and B held, with ammeters
vab ab 0 {vdd-0.6}
va ab a 0
vb ab b 0
xs a b pw vss vdd sense_array
* reference units, drains held as A and B are
vra ab ra 0
xr1 ra vss vss pw sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
vrb ab rb 0
xr2 rb vss rm pw sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=0.735 pd=14.58 ps=7.21
xr3 rm vss vss pw sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=0.735 as=2.03 pd=7.21 ps=14.58
* the counts as nodes, for the control section
bm1 nm1 0 v={m1}
rm1 nm1 0 1meg
bm2 nm2 0 v={m2}
rm2 nm2 0 1meg

* How the figures are made:
* The array is the cell as signoff gives it (extracted
* from layout/sense_array.tcl); A and B are held at vdd - 0.6 V (about where the mirror's diode holds B),
* PW at 0 and at -0.62 V (codes 0 and 31). I_A / I_B is the drawn array's. The reference is the
* schematic's own units, one single and one stack with the ad/as/pd/ps of ip/sense_array.sp (keep them
* equal), their drains held with A and B, scaled by the counts m1 and m2:
* I_A,ref / I_B,ref = m1 I(single) / (m2 I(stack)). err_pct = abs(ratio / ratio_ref - 1) in %, the worse
* of the two PW levels: it checks the drawn counts and junctions (the stacks' middle diffusion, DR2).
.control
save i(va) i(vb) i(vra) i(vrb) v(nm1) v(nm2)
dc vpw 0 -0.62 -0.62
let ia = i(va)
let ib = i(vb)
let ratio = ia/ib
let ratio_ref = v(nm1)*i(vra)/(v(nm2)*i(vrb))
let dev = 100*abs(ratio/ratio_ref - 1)
let ratio_pw0 = ratio[0]
let ratio_pw62 = ratio[1]
let ratio_ref_pw0 = ratio_ref[0]
let ratio_ref_pw62 = ratio_ref[1]
let ia_pw0 = ia[0]
let ia_pw62 = ia[1]
let ib_pw0 = ib[0]
let ib_pw62 = ib[1]
let err_pct = vecmax(dev)
let ia_over_ref_pw0 = ia[0]/(v(nm1)[0]*i(vra)[0])
let ib_over_ref_pw0 = ib[0]/(v(nm2)[0]*i(vrb)[0])
print ratio_pw0 ratio_pw62 ratio_ref_pw0 ratio_ref_pw62 ia_pw0 ia_pw62 ib_pw0 ib_pw62
print ia_over_ref_pw0 ib_over_ref_pw0 err_pct
.endc
