# common.tcl: helpers shared by the drawn cells of cue-well (Magic, SKY130 kit generators).
# Every device is drawn by the kit's generator (sky130::*_draw through magic::gencell_makecell) as a
# subcell centred on its own origin; the helpers place it, wire it with straight metal and vias, and
# label the ports on metal in the top cell. All coordinates are in microns.
#
# Geometry of a one-finger device from the generator (nf 1, evens 1), centred at (x, y):
#   drain contact column at x - (l/2 + 0.145), source at x + (l/2 + 0.145), each a 0.23 um m1 strip over
#   y +- w/2 (diffusion 0.29 um long past the gate: ad = 0.29 w); poly contacts at y +- (w/2 + gp),
#   gp = 0.32 (pfet_01v8, pfet_g5v0d10v5) or 0.275 (nfet_01v8, nfet_01v8_lvt, nfet_g5v0d10v5), their m1
#   0.23 um tall and l - 0.04 um wide (0.29 um for l under 0.33 um).

set OUT [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
file mkdir $OUT
snap internal

proc um {v} { return "[format %.3f $v]um" }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# m1-m2 via (0.26 um cut region) and m2-m3 via (0.28 um), centred at (x, y)
proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}
proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

# m3-m4 via (0.32 um cut region), centred at (x, y)
proc via3 {x y} {
    box values [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}
# an array of vias over a rectangle (n = 1, 2 or 3 for via1, via2, via3): Magic writes the cuts
proc viabox {n x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::via${n}_draw
}

# a device cell from the kit's generator; returns the cell's name. The generator centres the device's
# bounding box (poly contacts included) on the cell's origin, so a device with its poly contacts on one
# side only sits off centre: the offset of its channel's centre is kept for place.
set ::devoff [dict create]
proc mkdev {type args} {
    set p [dict merge {nf 1 m 1 guard 0 full_metal 1 viasrc 100 viadrn 100 viagate 100 topc 1 botc 1} $args]
    set c [magic::gencell_makecell sky130::$type {*}$p]
    set gp [expr {[string match *pfet* $type] ? 0.32 : 0.275}]
    set top [expr {[dict get $p topc] ? $gp + 0.165 : 0.13}]
    set bot [expr {[dict get $p botc] ? $gp + 0.165 : 0.13}]
    dict set ::devoff $c [expr {($bot - $top) / 2.0}]
    return $c
}

# place a cell so that its device's channel centre (or a drawn cell's origin) is at (x, y)
proc place {cell x y} {
    set dy [expr {[dict exists $::devoff $cell] ? [dict get $::devoff $cell] : 0.0}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um [expr {$y - $dy}]]
}

# a tap ring (kit's guard_ring) centred at (cx, cy); gw, gh between the contact centres.
# kind "n": n+ tap in n-well (paints the n-well over the ring's whole area); "p": p+ tap; "nv", "pv":
# the same with 5 V taps (mvnsd, mvpsd), for wells that hold g5v0d10v5 devices.
proc ring {kind cx cy gw gh} {
    switch $kind {
        n  { set p [dict create plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_type nwell] }
        nv { set p [dict create plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_type nwell] }
        pv { set p [dict create plus_diff_type mvpsd plus_contact_type mvpsc sub_type pwell guard_sub_type pwell] }
        default { set p [dict create plus_diff_type psd plus_contact_type psc sub_type pwell guard_sub_type pwell] }
    }
    set p [dict merge $sky130::ruleset $p {viagl 100 viagr 100 viagt 0 viagb 0 full_metal 1}]
    box values [um $cx] [um $cy] [um $cx] [um $cy]
    sky130::guard_ring $gw $gh $p
    # a 5 V n+ tap needs 0.33 um of n-well round it (diff/tap.19), more than the kit's ring paints
    if {$kind eq "nv"} {
        rect nwell [expr {$cx - $gw/2.0 - 0.65}] [expr {$cy - $gh/2.0 - 0.65}] [expr {$cx + $gw/2.0 + 0.65}] [expr {$cy + $gh/2.0 + 0.65}]
    }
}

# a straight row of tap contacts (li) from x1 to x2 at height y, joining the ring's sides; kind as ring
proc tapstrip {kind x1 x2 y} {
    switch $kind {
        n  { set d nsd; set c nsc }
        nv { set d mvnsd; set c mvnsc }
        pv { set d mvpsd; set c mvpsc }
        default { set d psd; set c psc }
    }
    box values [um [expr {($x1 + $x2)/2.0}]] [um $y] [um [expr {($x1 + $x2)/2.0}]] [um $y]
    sky130::draw_contact [expr {$x2 - $x1}] 0 0.06 0.08 0.17 $d $c li horz
}

# a tap ring that leaves the well inside as it is (the kit's guard ring fills its inside with its well):
# tap diffusion and li all round (centre lines x1, x2, y1, y2), contact rows kept 0.6 um off the corners,
# m1 over the left and right sides; kind as ring
proc openring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    foreach y [list $y1 $y2] {
        rect $d [expr {$x1 - 0.145}] [expr {$y - 0.145}] [expr {$x2 + 0.145}] [expr {$y + 0.145}]
        rect li [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
        box values [um [expr {($x1 + $x2)/2.0}]] [um $y] [um [expr {($x1 + $x2)/2.0}]] [um $y]
        sky130::draw_contact [expr {$x2 - $x1 - 1.2}] 0 0.06 0.08 0.17 $d $c li horz
    }
    foreach x [list $x1 $x2] {
        rect $d [expr {$x - 0.145}] [expr {$y1 - 0.145}] [expr {$x + 0.145}] [expr {$y2 + 0.145}]
        rect li [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}]
        box values [um $x] [um [expr {($y1 + $y2)/2.0}]] [um $x] [um [expr {($y1 + $y2)/2.0}]]
        sky130::draw_contact 0 [expr {$y2 - $y1 - 1.2}] 0.06 0.08 0.17 $d $c li vert
        box values [um [expr {$x - 0.085}]] [um [expr {$y1 + 0.6}]] [um [expr {$x + 0.085}]] [um [expr {$y2 - 0.6}]]
        sky130::mcon_draw vert
    }
}

# a port: metal rectangle, label on it, port number in order of the schematic
proc pin {name layer x1 y1 x2 y2 idx} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make $idx
}

proc finish {cell} {
    global OUT
    select top cell
    puts "BBOX $cell [box values]"
    gds write $OUT/$cell.gds
}
