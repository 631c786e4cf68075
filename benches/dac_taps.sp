dac_taps: tap error of the DAC alone over the 32 codes, VREFN through the 1 kohm reference source
* Row dac_tap_error of signoff/dac.toml.
VDD vdd 0 {vdd}
VNEGS vnegs 0 {vneg}
RVNEG vnegs vneg 100
VREFS vrefs 0 -0.62
RREF vrefs vrefn 1k
* the code, swept by .dc; the bits from it
VCODE code 0 0
BD0 d0 0 v=({vneg}) + ({vdd} - ({vneg}))*(floor(floor(v(code) + 0.5)/1) - 2*floor(floor(v(code) + 0.5)/2))
BD1 d1 0 v=({vneg}) + ({vdd} - ({vneg}))*(floor(floor(v(code) + 0.5)/2) - 2*floor(floor(v(code) + 0.5)/4))
BD2 d2 0 v=({vneg}) + ({vdd} - ({vneg}))*(floor(floor(v(code) + 0.5)/4) - 2*floor(floor(v(code) + 0.5)/8))
BD3 d3 0 v=({vneg}) + ({vdd} - ({vneg}))*(floor(floor(v(code) + 0.5)/8) - 2*floor(floor(v(code) + 0.5)/16))
BD4 d4 0 v=({vneg}) + ({vdd} - ({vneg}))*(floor(floor(v(code) + 0.5)/16) - 2*floor(floor(v(code) + 0.5)/32))
BD0B d0b 0 v=({vdd}) + ({vneg}) - v(d0)
BD1B d1b 0 v=({vdd}) + ({vneg}) - v(d1)
BD2B d2b 0 v=({vdd}) + ({vneg}) - v(d2)
BD3B d3b 0 v=({vdd}) + ({vneg}) - v(d3)
BD4B d4b 0 v=({vdd}) + ({vneg}) - v(d4)
xdac vdd 0 vneg vrefn d0 d1 d2 d3 d4 d0b d1b d2b d3b d4b out dac

* How the figures are made:
* The DAC is the cell as signoff gives it (extracted from
* layout/dac.tcl). The code's bits are sources swinging VNEG..VDD, as the level shifters drive them (Dk at
* VDD for a 1, DkB its complement), set from one swept source: bit k of code c is floor(c / 2^k) mod 2,
* read at the nearest integer. OUT is unloaded: it feeds only the buffer's gate in the IP, so no current
* flows through the tree and what is measured is the string's tap, the reference source's drop and the
* leakage of the tree's junctions into the taps. err = abs(V(OUT) + 20 mV x code), in mV.
* Bench environment as in doc/design.md: VNEG through 100 ohm, VREFN -0.62 V through 1 kohm.
.control
set noaskquit
save v(out) v(code) v(vrefn)
dc vcode 0 31 1
let err = abs(v(out) + 0.02*v(code))*1000
let k = 0
while k < 32
  let c = v(code)[k]
  let vo = v(out)[k]
  let e = err[k]
  echo code=$&c out=$&vo err_mv=$&e
  let k = k + 1
end
let err_max_mv = vecmax(err)
let worst = 0
let k = 0
while k < 32
  if err[k] >= err_max_mv
    let worst = v(code)[k]
  end
  let k = k + 1
end
* the reference source's share at code 31: the drop across its 1 kohm
let ref_drop_mv = (v(vrefn)[31] + 0.62)*1000
echo worst_code = $&worst
echo ref_drop_mv = $&ref_drop_mv
echo err_max_mv = $&err_max_mv
.endc
.end
