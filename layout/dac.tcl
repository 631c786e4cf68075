# dac.tcl: the 5-bit string DAC (ip/dac.sp): its res_high_po string and the g5v0d10v5 NMOS tree beside it.
# Sizes and the tree's structure are read from the netlist (XR1..XR31, XMk_j).
# String: the 31 units and one dummy at each end, every unit lying along x in one orientation, stacked at
# one pitch P into one array (unit k's row at y = (k - 1/2) P, dummies k = 0 and 32). The string runs as a
# serpentine: the even taps join two units' left heads, the odd taps their right heads, so that every tap
# k sits at y = k P, the height of its level-0 switch. An even tap reaches the tree on an m2 line over the
# gap between its two units, an odd tap on one from its right heads: every unit has one such line beside it.
# The dummies' heads go to the VSS ring on li (shorted: LVS drops them). A p+ ring at VSS around it all.
# Tree: one column a level, left to right, a switch of level k at the height of the node it selects, so that
# every node is one straight m2 line from the pair's joined sources to the next column's drain. The even
# switch of a pair (gate DkB) has its gate contact below, the odd one (Dk) above, leaving the space between
# the pair free for the source join. Gate stubs (m2) reach two m3 buses a level, right of its column.
# The tree sits in a p-well at VNEG (p+ ring, 5 V taps) in a deep n-well tied to VDD (the highest rail).
source [file join [file dirname [info script]] common.tcl]

# ---- the netlist
set fh [open ip/dac.sp]; set text [read $fh]; close $fh
set segs [dict create]; set sw [dict create]
foreach line [split $text "\n"] {
    if {[regexp -nocase {^\.subckt\s+dac\s+(.*)$} $line all ports]} { set portlist [string toupper [string trim $ports]] }
    if {[regexp -nocase {^XR([0-9]+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_high_po\s+w=([0-9.]+)\s+l=([0-9.]+)} \
            $line all k a b w l]} { dict set segs $k [list [string toupper $a] [string toupper $b] $w $l] }
    if {[regexp -nocase {^XM([0-9]+)_([0-9]+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+).*\sw=([0-9.]+)\s+l=([0-9.]+)} \
            $line all k j d g s b model w l]} {
        dict set sw $k $j [list [string toupper $d] [string toupper $g] [string toupper $s] [string toupper $b] $model $w $l]
    }
}
set nseg [dict size $segs]
set nlev [dict size $sw]
if {$nseg != (1 << $nlev) - 1} { error "dac.tcl: $nseg segments for $nlev levels" }
lassign [dict get $segs 1] a b rw rl
lassign [dict get $sw 0 0] d g s b model mw ml
# the tap names, from the string: tap 0 is the first segment's lower end, tap k its k-th upper end
set taps [list [lindex [dict get $segs 1] 0]]
for {set k 1} {$k <= $nseg} {incr k} {
    lassign [dict get $segs $k] a b w l
    if {$w != $rw || $l != $rl} { error "dac.tcl: segment $k is w $w l $l, not the units' w $rw l $rl" }
    if {$a ne [lindex $taps end]} { error "dac.tcl: segment $k does not continue the string" }
    lappend taps $b
}
# the tree must be the binary tree drawn here: level k switch j from node j of the level below (taps at
# level 0) to node j/2, gate DkB for even j and Dk for odd j, body VNEG, all of one size
set below $taps
for {set k 0} {$k < $nlev} {incr k} {
    set n [expr {1 << ($nlev - $k)}]
    if {[dict size [dict get $sw $k]] != $n} { error "dac.tcl: level $k has [dict size [dict get $sw $k]] switches, not $n" }
    set above {}
    for {set j 0} {$j < $n} {incr j} {
        lassign [dict get $sw $k $j] d g s b model w l
        set gw [expr {$j % 2 ? "D$k" : "D${k}B"}]
        if {$d ne [lindex $below $j] || $g ne $gw || $b ne "VNEG" || $w != $mw || $l != $ml} {
            error "dac.tcl: XM${k}_$j is not the tree's switch ($d $g $s $b w $w l $l)"
        }
        if {$j % 2} {
            if {$s ne [lindex $above end]} { error "dac.tcl: XM${k}_$j and its pair have two sources" }
        } else { lappend above $s }
    }
    set below $above
}
if {$below ne "OUT"} { error "dac.tcl: the tree's root is $below, not OUT" }
puts "dac: $nseg units w $rw l $rl, $nlev levels of $model w $mw l $ml"

set P 2.0;                               # row pitch of the string = switch pitch at level 0
set RES [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w $rw l $rl guard 0 nx 1 m 1]
set xh [expr {$rl/2.0 + 1.0}];           # heads' contact centres at +-xh (contacts over 2 um past the body)
set xre [expr {$rl/2.0 + 2.28}];         # the unit's outer edge (its implant), past the heads
set hp 0.45;                             # head's m1 pad, half height
set SWT [mkdev $model w $mw l $ml topc 1 botc 0]
set SWB [mkdev $model w $mw l $ml topc 0 botc 1]
set dsd [expr {$ml/2.0 + 0.145}];        # switch: drain and source contact columns
set ygc [expr {$mw/2.0 + 0.275}];        # switch: gate contact centre from the channel's centre

load dac

# ---- the string: units 0 (dummy) .. nseg .. nseg+1 (dummy)
set ntop [expr {$nseg + 1}]
for {set k 0} {$k <= $ntop} {incr k} {
    box values 0 0 0 0
    getcell $RES 90 child 0 0 parent 0 [um [expr {($k - 0.5) * $P}]]
}
# joins: tap k (1 .. nseg-1) joins units k and k+1 on the left (k even) or on the right (k odd);
# tap 0 joins the lower dummy's left head and unit 1's, which are VSS
for {set k 0} {$k < $nseg} {incr k} {
    set x [expr {$k % 2 ? $xh : -$xh}]
    rect m1 [expr {$x - 0.5}] [expr {($k - 0.5) * $P}] [expr {$x + 0.5}] [expr {($k + 0.5) * $P}]
    via1 $x [expr {$k * $P}]
}
# the last tap (VREFN) on unit nseg's right head: half a join up to its line
set k $nseg
rect m1 [expr {$xh - 0.5}] [expr {($k - 0.5) * $P}] [expr {$xh + 0.5}] [expr {$k * $P + 0.2}]
via1 $xh [expr {$k * $P}]

# ---- the tree: column k at x = X0 + k DX
set X0 [expr {$xre + 8.7}]
set DX 3.2
set xdb 1.3;  set xd 2.0;               # the level's m3 buses DkB and Dk, right of its column
proc ysw {k j} {
    global P
    set n [expr {1 << $k}]
    return [expr {($j * $n + ($n - 1) / 2.0) * $P}]
}
for {set k 0} {$k < $nlev} {incr k} {
    set xc [expr {$X0 + $k * $DX}]
    set n [expr {1 << ($nlev - $k)}]
    set yg1 1e9; set yg2 -1e9
    for {set j 0} {$j < $n} {incr j} {
        set y [ysw $k $j]
        set odd [expr {$j % 2}]
        place [expr {$odd ? $SWT : $SWB}] $xc $y
        # drain: the line from the tap or node below
        via1 [expr {$xc - $dsd}] $y
        # gate: contact to a stub (m2) to its bus (m3)
        set yg [expr {$odd ? $y + $ygc : $y - $ygc}]
        set xb [expr {$xc + ($odd ? $xd : $xdb)}]
        via1 $xc $yg
        rect m2 [expr {$xc - 0.15}] [expr {$yg - 0.15}] [expr {$xb + 0.2}] [expr {$yg + 0.15}]
        via2 $xb $yg
        set yg1 [expr {min($yg1, $yg)}]; set yg2 [expr {max($yg2, $yg)}]
        if {$odd} {
            # the pair's sources joined (m1) and taken to the next column (m2) from their middle
            set y0 [ysw $k [expr {$j - 1}]]
            set xs [expr {$xc + $dsd}]
            rect m1 [expr {$xs - 0.115}] $y0 [expr {$xs + 0.115}] $y
            set ym [expr {($y0 + $y) / 2.0}]
            via1 $xs $ym
            set xe [expr {$k < $nlev - 1 ? $xc + $DX - $dsd : $xc + $DX}]
            rect m2 [expr {$xs - 0.15}] [expr {$ym - 0.15}] [expr {$xe + 0.15}] [expr {$ym + 0.15}]
            if {$k == $nlev - 1} { set yout $ym; set xout $xe }
        }
    }
    foreach xb [list [expr {$xc + $xdb}] [expr {$xc + $xd}]] {
        rect m3 [expr {$xb - 0.2}] [expr {$yg1 - 0.2}] [expr {$xb + 0.2}] [expr {$yg2 + 0.2}]
    }
    set ybus($k) [list $yg1 $yg2]
}
# tap lines (m2) from the string's joins to the level-0 drains
for {set k 0} {$k <= $nseg} {incr k} {
    set x [expr {$k % 2 ? $xh : -$xh}]
    rect m2 [expr {$x - 0.15}] [expr {$k * $P - 0.15}] [expr {$X0 - $dsd + 0.15}] [expr {$k * $P + 0.15}]
}

# ---- the tree's p-well (p+ ring at VNEG, 5 V taps) and its deep n-well (n-well and n+ ring at VDD)
set xlast [expr {$X0 + ($nlev - 1) * $DX}]
set px1 [expr {$X0 - 2.0}]; set px2 [expr {$xlast + $xd + 1.5}]
set py1 [expr {[ysw 0 0] - $ygc - 1.5}]; set py2 [expr {[ysw 0 $nseg] + $ygc + 1.5}]
set p [dict merge $sky130::ruleset {plus_diff_type mvpsd plus_contact_type mvpsc sub_type pwell guard_sub_type pwell} \
    {viagl 100 viagr 100 viagt 0 viagb 0 full_metal 1}]
box values [um [expr {($px1 + $px2)/2}]] [um [expr {($py1 + $py2)/2}]] [um [expr {($px1 + $px2)/2}]] [um [expr {($py1 + $py2)/2}]]
sky130::guard_ring [expr {$px2 - $px1}] [expr {$py2 - $py1}] $p
set dm 2.5
set dx1 [expr {$px1 - $dm}]; set dx2 [expr {$px2 + $dm}]
set dy1 [expr {$py1 - $dm}]; set dy2 [expr {$py2 + $dm}]
box values [um $dx1] [um $dy1] [um $dx2] [um $dy2]
sky130::mvdeep_nwell_draw
box values [um [expr {$dx1 - 0.03 - 0.085}]] [um [expr {$dy1 + 0.5}]] [um [expr {$dx1 - 0.03 + 0.085}]] [um [expr {$dy2 - 0.5}]]
sky130::mcon_draw vert

# ---- p+ ring at VSS around the string and the deep n-well; the dummies' heads reach it on li
set ox1 [expr {-$xre - 1.5}]; set ox2 [expr {$dx2 + 2.1}]
set oy1 [expr {min(-0.5 * $P - 0.7 - 1.5, $dy1 - 2.1)}]
set oy2 [expr {max(($ntop - 0.5) * $P + 0.7 + 1.5, $dy2 + 2.1)}]
openring p $ox1 $oy1 $ox2 $oy2
foreach x [list [expr {-$xh}] $xh] {
    rect li [expr {$x - 0.5}] $oy1 [expr {$x + 0.5}] [expr {-0.5 * $P}]
    rect li [expr {$x - 0.5}] [expr {($ntop - 0.5) * $P}] [expr {$x + 0.5}] $oy2
}

# ---- ports, in the schematic's order
set i 1
foreach pt $portlist {
    switch -regexp -- $pt {
        {^VDD$}   { pin VDD m1 [expr {$dx1 - 0.03 - 0.115}] [expr {$dy1 + 1}] [expr {$dx1 - 0.03 + 0.115}] [expr {$dy1 + 2}] $i }
        {^VSS$}   { pin VSS m1 [expr {$ox1 - 0.115}] [expr {$oy1 + 1}] [expr {$ox1 + 0.115}] [expr {$oy1 + 2}] $i }
        {^VNEG$}  { pin VNEG m1 [expr {$px1 - 0.115}] [expr {$py1 + 1}] [expr {$px1 + 0.115}] [expr {$py1 + 2}] $i }
        {^VREFN$} { pin VREFN m2 [expr {$xh + 1}] [expr {$nseg * $P - 0.15}] [expr {$xh + 2}] [expr {$nseg * $P + 0.15}] $i }
        {^OUT$}   { pin OUT m2 [expr {$xout - 0.5}] [expr {$yout - 0.15}] [expr {$xout + 0.15}] [expr {$yout + 0.15}] $i }
        {^D[0-9]B?$} {
            regexp {^D([0-9])(B?)$} $pt all k bb
            set xb [expr {$X0 + $k * $DX + ($bb eq "B" ? $xdb : $xd)}]
            set yt [lindex $ybus($k) 1]
            pin $pt m3 [expr {$xb - 0.2}] [expr {$yt - 0.5}] [expr {$xb + 0.2}] [expr {$yt + 0.2}] $i
        }
        default { error "dac.tcl: no place for port $pt" }
    }
    incr i
}
finish dac
quit -noprompt
