comparator_trip: offset and hysteresis of the comparator alone, by slow ramps
* Rows comparator_offset and comparator_hysteresis of signoff/comparator.toml. The comparator is the cell
* as signoff gives it (extracted from layout/comparator.tcl). IB: 65 nA into IB, as the bias block
* sources it; EQ held low (veq): the auto-zero switch (Y onto INP) open, the comparator's deciding state.
* INN is held at vdd - 0.6 V (about where the mirror's diode holds B); INP ramps from 30 mV below INN to
* 30 mV above in 2 ms and back in 2 ms (30 uV/us: the comparator's delay adds well under 1 mV).
* A transient, since .dc loses the hysteresis on ngspice 45.
* vup, vdn: V(INP) - V(INN) where OUT crosses vdd/2 rising and falling; offset_mv = abs(vup + vdn)/2,
* hyst_mv = vup - vdn (printed as is: a negative width would be a fault, and fails its min).
.param vdd=1.8
.param vcm={vdd-0.6} vsw=0.03 tr=2m

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ib 65n
veq eq 0 0
vinn inn 0 {vcm}
vinp inp 0 pwl(0 {vcm-vsw} 0.2m {vcm-vsw} {0.2m+tr} {vcm+vsw} {0.2m+2*tr} {vcm-vsw})
* HEN high: the hysteresis as tester mode has it (in the loop it is off, and the auto-zero decides)
vhen hen 0 {vdd}
xc vdd vss inp inn ib eq hen out comparator

.csparam ctr={tr}
.csparam cvsw={vsw}
.csparam cvdd={vdd}
.control
save v(out) v(inp) v(inn)
tran 1u 4.2m 0 1u
let vh = cvdd/2
meas tran tup when v(out)=$&vh rise=1
meas tran tdn when v(out)=$&vh fall=1
let vup_mv = 1000*(-cvsw + 2*cvsw*(tup - 0.2m)/ctr)
let vdn_mv = 1000*(cvsw - 2*cvsw*(tdn - 0.2m - ctr)/ctr)
let offset_mv = abs(vup_mv + vdn_mv)/2
let hyst_mv = vup_mv - vdn_mv
let out_start = v(out)[0]
print vup_mv vdn_mv offset_mv hyst_mv out_start
.endc
