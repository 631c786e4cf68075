buffer_alone: the buffer alone as a unity follower, keep and boost: systematic offset at code 0 and 31, loop gain at {cload}
* Rows buffer_offset and buffer_alone_pm of signoff/buffer.toml. The buffer is the cell as signoff gives it
* (extracted from layout/buffer.tcl). IB: 0.125 uA sunk to VSS, as the bias block's NMOS unit sinks it from the
* buffer's PMOS diode (ip/bias.sp, IB_BUF); DIS low (at VNEG: the rail is good). VNEG through 100 ohm. BST and BSTB
* (VNEG..VDD, the core's level shifter) set the state: keep (BST at VNEG) and boost (BST at VDD), each run; boost
* twice, late (as its operating point has it) and early (the buffer's delay output kkd held high, benches/pm.sp).
* OUT drives INN through a 1 MH inductor (a short for .dc, open for AC); the AC test signal enters INN
* through a 1 mF capacitor (benches/pm.sp says why not 1 GH and 1 F), so one netlist gives both: the follower's
* offset from .dc, its loop gain T = -V(out)/V(inn) from .ac. The offset is systematic (no mismatch: the typical
* run of each corner): V(OUT) - V(INP) at INP = 0 V (code 0) and -0.62 V (code 31), printed signed for each state
* and as the largest abs() over all; pm_deg is the least phase margin over the three states and both codes.
.param cload=500p
.param bst=0
VDD vdd 0 {vdd}
VNEGS vnegs 0 {vneg}
RVNEG vnegs vneg 100
IIB ib 0 125n
* IBR: the class AB reference, as the bias block gives it (ip/bias.sp, IB_BR): a diode unit as XMP0 on 0.125 uA
XMPR ibr ibr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
IIBR ibr 0 125n
VBST bst 0 {vneg + bst*(vdd - vneg)}
VBSTB bstb 0 {vdd - bst*(vdd - vneg)}
VIN inp 0 0
xbuf vdd vneg ib inp inn out vneg bst bstb ibr buffer
* early boost (benches/pm.sp): kkd, the buffer's delay output, held at VDD through 1 ohm (early=1), else 1e15 ohm
.param early=0
VEK ekd 0 {vdd}
REK xbuf.kkd ekd {1 + (1 - early)*1e15}
LBRK out inn 1e6
CBRK inn xac 1m
VAC xac 0 dc 0 ac 1
CL out 0 {cload}
.control
set noaskquit
save v(out) v(inp) v(inn)
* made before any analysis, in the const plot, so that every later plot sees them
let pmmin = 360
let offmax = 0
let offset_mv_keep_0 = 0
let offset_mv_keep_31 = 0
* st 0: keep, 1: boost (late, as its operating point has it), 2: boost (early: kkd held high)
foreach st 0 1 2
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
  dc vin -0.62 0 0.62
  let off = 1000*(v(out) - v(inp))
  let o31 = off[0]
  let o0 = off[1]
  echo boost=$st offset_mv_0=$&o0 offset_mv_31=$&o31
  if abs(o0) > offmax
    let offmax = abs(o0)
  end
  if abs(o31) > offmax
    let offmax = abs(o31)
  end
  if $st = 0
    let offset_mv_keep_0 = o0
    let offset_mv_keep_31 = o31
  end
  foreach vi 0 -0.62
    alter vin dc = $vi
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
    echo boost=$st vin=$vi fc_hz=$&fc pm=$&pmv
    if pmv < pmmin
      let pmmin = pmv
    end
  end
end
echo offset_mv_0 = $&offset_mv_keep_0
echo offset_mv_31 = $&offset_mv_keep_31
echo offset_mv = $&offmax
echo pm_deg = $&pmmin
.endc
.end
