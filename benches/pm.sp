cue-well pm: buffer loop gain with the loop broken for AC, p-well load {cload}
* The follower's feedback runs through a 1 GH inductor (closed for DC, open for AC); the AC test
* signal enters INN through a 1 F capacitor. Loop gain T = -V(out)/V(inn). Phase margin = 180 + arg T
* at |T| = 1, at INP = 0 V (code 0) and INP = -0.62 V (code 31); pm_deg is the smaller.
* Bias block with OK high feeds the buffer as in the core; the buffer's DIS (rail bad) is held at VNEG.
* Bench environment as in doc/design.md.
.param cload=200p
.param vin=0
VDD vdd 0 {vdd}
VNEGS vnegs 0 {vneg}
RVNEG vnegs vneg 100
IIB vdd ibias 1u
RIB vdd ibias 10meg
VOK ok 0 {vdd}
* BOOST: 1 for the full bias, 0 for the keep bias
.param boost=1
VBST bst 0 {boost*vdd}
xbias vdd 0 vneg ibias ok bst ibc ibb bias
* the comparator's IB pin: an NMOS diode, as the comparator holds it
XMCD ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
VIN inp 0 {vin}
xbuf vdd vneg ibb inp inn out vneg buffer
LBRK out inn 1e9
CBRK inn xac 1
VAC xac 0 dc 0 ac 1
CL out 0 {cload}
.control
set noaskquit
save v(out) v(inn) v(vdd) i(vdd)
let pmmin = 360
let gbwmin = 1e12
foreach vi 0 -0.62
  alterparam vin = $vi
  reset
  ac dec 40 10 100meg
  let tmag = vdb(out) - vdb(inn)
  let tph = 180/pi*cph(v(out)/v(inn))
  meas ac fc when tmag=0 fall=1
  meas ac phc find tph at=fc
  let pmv = phc
  if pmv < 0
    let pmv = pmv + 360
  end
  if pmv > 360
    let pmv = pmv - 360
  end
  echo vin=$vi fc_hz=$&fc pm=$&pmv
  if pmv < pmmin
    let pmmin = pmv
  end
  if fc < gbwmin
    let gbwmin = fc
  end
end
print pmmin
echo pm_deg = $&pmmin
let ugfk = gbwmin/1e3
echo ugf_khz = $&ugfk
.endc
.end
