cue-well pm: buffer loop gain with the loop broken for AC, p-well load {cload}, in keep and in boost
* Row buffer_phase_margin (pm.pm_deg, at least 55 deg, 50 to 500 pF, every corner): the worst of the states in
* which the buffer runs, keep (BST low, between steps: the loop decides) and boost (BST high, the clock in which a
* step lands), boost in its early and late parts (below). The follower's feedback runs through a 1 MH inductor (closed for DC, open for AC: 3 Gohm at
* 500 Hz, the least crossing); the AC test signal enters INN through a 1 mF capacitor (160 ohm at 1 Hz). With 1 GH
* and 1 F, at the keep state's nA at 125 C, the AC solution was round-off noise above 300 Hz (ff_hot, 500 pF). Loop gain T = -V(out)/V(inn). Phase margin = 180 + arg T at
* |T| = 1, at INP = 0 V (code 0) and INP = -0.62 V (code 31) in each state. Prints pm_keep_deg, pm_boost_deg (late)
* and the crossing frequencies.
* Boost has two parts (ip/buffer.sp): early (the class AB network through 1.8 Mohm, the first microseconds of each
* boost, while a step lands) and late (ibl joined to rl3, three load resistors from IBR, kkd low); at a boost's operating point the
* buffer is in its late part. The early part is judged too, as the third state (pm_early_deg, ugf_early_khz):
* kkd, the buffer's internal delay output, is held at VDD through 1 ohm (REK, the flattened node xbuf.kkd), which
* puts the buffer as it is before its delay ends; in the other states REK is 1e15 ohm. pm_deg is the least of the
* six (three states, two codes).
* The bias block with OK high feeds the buffer as in the core; the buffer's DIS (rail bad) is held at VNEG; BST and
* BSTB are the level shifter's outputs in the core (VNEG..VDD), here driven by sources.
* Bench environment as in doc/design.md.
.param cload=200p
.param vin=0 bst=0
VDD vdd 0 {vdd}
VNEGS vnegs 0 {vneg}
RVNEG vnegs vneg 100
IIB vdd ibias 1u
RIB vdd ibias 10meg
VOK ok 0 {vdd}
VBOOST boost 0 0
xbias vdd 0 vneg ibias ok boost ibc ibb ibr bias
* the comparator's IB pin: an NMOS diode, as the comparator holds it
XMCD ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
VBST bst 0 {vneg + bst*(vdd - vneg)}
VBSTB bstb 0 {vdd - bst*(vdd - vneg)}
VIN inp 0 {vin}
xbuf vdd vneg ibb inp inn out vneg bst bstb ibr buffer
* early boost: kkd held high (early=1), else left to the buffer
.param early=0
VEK ekd 0 {vdd}
REK xbuf.kkd ekd {1 + (1 - early)*1e15}
LBRK out inn 1e6
CBRK inn xac 1m
VAC xac 0 dc 0 ac 1
CL out 0 {cload}
.control
set noaskquit
save v(out) v(inn)
* made before any analysis, in the const plot, so that every later plot sees them
let pmk = 360
let pmb = 360
let pme = 360
let fck = 1e12
let fcb = 1e12
let fce = 1e12
* st 0: keep, 1: boost (late), 2: boost (early)
foreach st 0 1 2
  foreach vi 0 -0.62
    alterparam vin = $vi
    if $st = 0
      alterparam bst = 0
      alterparam early = 0
    end
    if $st = 1
      alterparam bst = 1
      alterparam early = 0
    end
    if $st = 2
      alterparam bst = 1
      alterparam early = 1
    end
    reset
    ac dec 40 1 100meg
    let tmag = vdb(out) - vdb(inn)
    let tph = 180/pi*cph(v(out)/v(inn))
* a measure that fails keeps its old value: both start at -1, and a crossing not found gives pm 0 (fails the row)
    let fc = -1
    let phc = -1
    meas ac fc when tmag=0 fall=1
    meas ac phc find tph at=fc
    let pmv = phc
    if pmv < 0
      let pmv = pmv + 360
    end
    if pmv > 360
      let pmv = pmv - 360
    end
    if fc < 0
      let pmv = 0
    end
    echo state=$st vin=$vi fc_hz=$&fc pm=$&pmv
    if $st = 0
      if pmv < pmk
        let pmk = pmv
        let fck = fc
      end
    end
    if $st = 1
      if pmv < pmb
        let pmb = pmv
        let fcb = fc
      end
    end
    if $st = 2
      if pmv < pme
        let pme = pmv
        let fce = fc
      end
    end
  end
end
let pmmin = pmk
if pmb < pmmin
  let pmmin = pmb
end
if pme < pmmin
  let pmmin = pme
end
let fckk = fck/1e3
let fcbk = fcb/1e3
let fcek = fce/1e3
echo pm_keep_deg = $&pmk
echo pm_boost_deg = $&pmb
echo pm_early_deg = $&pme
echo pm_deg = $&pmmin
echo ugf_keep_khz = $&fckk
echo ugf_boost_khz = $&fcbk
echo ugf_early_khz = $&fcek
.endc
.end
