buffer_alone: the buffer alone as a unity follower: systematic offset at code 0 and 31, loop gain at {cload}
* Rows buffer_offset and buffer_alone_pm of signoff/buffer.toml. The buffer is the cell as signoff gives it
* (extracted from layout/buffer.tcl). IB: 1 uA sunk to VSS, as the bias block's NMOS units sink it from the
* buffer's PMOS diode (ip/bias.sp, IB_BUF); DIS low (at VNEG: the rail is good). VNEG through 100 ohm.
* OUT drives INN through a 1 GH inductor (a short for .dc, open for AC); the AC test signal enters INN
* through a 1 F capacitor, so one netlist gives both: the follower's offset from .dc, its loop gain
* T = -V(out)/V(inn) from .ac. The offset is systematic (no mismatch: the typical run of each corner):
* V(OUT) - V(INP) at INP = 0 V (code 0) and -0.62 V (code 31), printed signed and as the larger abs().
.param cload=500p
VDD vdd 0 {vdd}
VNEGS vnegs 0 {vneg}
RVNEG vnegs vneg 100
IIB ib 0 1u
VIN inp 0 0
xbuf vdd vneg ib inp inn out vneg buffer
LBRK out inn 1e9
CBRK inn xac 1
VAC xac 0 dc 0 ac 1
CL out 0 {cload}
.control
set noaskquit
save v(out) v(inp) v(inn)
* made before any analysis, in the const plot, so that every later plot sees it
let pmmin = 360
dc vin -0.62 0 0.62
let off = 1000*(v(out) - v(inp))
let offset_mv_31 = off[0]
let offset_mv_0 = off[1]
let offset_mv = max(abs(offset_mv_31), abs(offset_mv_0))
print offset_mv_0 offset_mv_31 offset_mv
foreach vi 0 -0.62
  alter vin dc = $vi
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
end
echo pm_deg = $&pmmin
.endc
.end
