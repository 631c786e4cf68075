# buffer.tcl: the two-stage Miller buffer (ip/buffer.sp), keep and boost, drawn. Sizes and counts are read from the
# netlist; a group written m=N is drawn as N units side by side.
# Floor plan, bottom to top (x grows to the right):
#   PMOS gate channel (m2 tracks)
#   PMOS row, gate contacts below: the input pair in an n-well of its own at the tail (no body effect), as
#     D A B B A A B B A D (A = XM1, B = XM2, each split into four equal fingers: common centroid in one
#     orientation, a dummy at each end, every dummy terminal at the tail); beside it, in the VDD n-well,
#     D, the keep tail's sixteen series units (each unit's source on the next one's drain, short m2 links on one
#     shared track), the IB diode, the twelve boost tail units and their drain switch, the small switches and
#     inverters, the replica unit, the 5 keep and 50 boost output units, D.
#   PMOS source/drain channel, then OUT: one wide m2 bus between the two rows, which both output arrays reach
#     with straight m1 lines.
#   NMOS source/drain channel.
#   the deep n-well (tied to VDD), holding a p-well at VNEG (5 V p+ ring): the NMOS row, gate contacts
#     above: the mirror load as D A B B A D (A = XM3, B = XM4, two fingers each), the DIS switches, the
#     inverters and boost switches, the replica diode, then D, the 5 keep and 50 boost output units, D; its gate
#     channel; a p+ tap row; then the six res_high_po bodies lying along x (RL0..RL4 in series, IBR to ibl,
#     and Rz on top, nearest the capacitors). The resistors' body terminal is VNEG in the netlist, so they sit
#     over this p-well too.
#   the MIM row over the top: XCY (top o1a, bottom BST) at the left, the six Miller units (bottom plates on one
#     m3 plate: OUT, top plates on an m4 bar: nz), Cq (top q, bottom ibl) at the right.
# Nets met in more than one channel join on m3 columns, at the left (BST, o1a, IB, DIS, BSTB, disb, bb, kk from
# the inside out) and at the right (ibl, q, o1, VDD, g5b, g6b, o1r); a column runs only between the ys it joins.
# OUT runs down from the Miller units' plate on wide m3 straps over the arrays. Every device is in the
# generator's orientation (drain left); dummies (every terminal on their well's net) end every row.
source [file join [file dirname [info script]] common.tcl]

# ---- the netlist: name -> {nets model w l m}
set fh [open ip/buffer.sp]; set text [read $fh]; close $fh
set dev [dict create]
foreach line [split $text "\n"] {
    if {[regexp -nocase {^\.subckt\s+buffer\s+(.*)$} $line all ports]} { set portlist [string toupper $ports] }
    set m 1
    regexp {\sm=([0-9]+)} $line all m
    if {[regexp -nocase {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+).*\sw=([0-9.]+)\s+l=([0-9.]+)} $line \
            all name d g s b model w l]} {
        dict set dev X[string toupper $name] [list [string toupper "$d $g $s $b"] $model $w $l $m]
    } elseif {[regexp -nocase {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+).*\sw=([0-9.]+)\s+l=([0-9.]+)} $line all name a b c w l]} {
        # resistors (a b body model) and capacitors (top bottom model)
        if {[string match *cap_mim* $c]} {
            dict set dev X[string toupper $name] [list [string toupper "$a $b"] $c $w $l 1]
        } else {
            dict set dev X[string toupper $name] [list [string toupper "$a $b $c"] res_high_po $w $l 1]
        }
    }
}
proc size {n} { global dev; return [lrange [dict get $dev $n] 2 3] }
proc nets {n} { global dev; return [lindex [dict get $dev $n] 0] }
proc mult {n} { global dev; return [lindex [dict get $dev $n] 4] }
set ntk [llength [dict keys $dev XMTK*]]
set ncc [llength [dict keys $dev XCC*]]
set nrl [llength [dict keys $dev XRL*]]
puts "buffer: $ntk keep tail units, [mult XMTB] boost tail units, [mult XM5K]+[mult XM5B] NMOS and [mult XM6K]+[mult XM6B] PMOS output units, $ncc Miller units, $nrl load resistors"

set NPAIR 4;     # fingers of each pair device (w 16 -> 4 x 4)
set NMIR 2;      # fingers of each mirror device (w 8 -> 2 x 4)
set gap 0.7;     # between diffusions in a row
set tp 0.6;      # track pitch (m2 0.3 um)
set PF sky130_fd_pr__pfet_g5v0d10v5
set NF sky130_fd_pr__nfet_g5v0d10v5

# ---- the rows: each unit {d g s w l model dummy}
proc u {name {f 1} {dummy ""}} {
    global dev
    lassign [dict get $dev $name] ns model w l
    lassign $ns d g s b
    if {$dummy ne ""} { set d $dummy; set g $dummy; set s $dummy }
    return [list $d $g $s [expr {$w / double($f)}] $l $model [expr {$dummy ne ""}]]
}
# a group written m=N: N units
proc us {name} {
    set out {}
    for {set i 0} {$i < [mult $name]} {incr i} { lappend out [u $name] }
    return $out
}
# the pair (well at the tail) and the VDD well, as two groups of the PMOS row
set pairrow [list [u XM1 $NPAIR TAIL]]
foreach c {A B B A A B B A} { lappend pairrow [u [expr {$c eq "A" ? "XM1" : "XM2"}] $NPAIR] }
lappend pairrow [u XM1 $NPAIR TAIL]
# the keep tail in series, XMTK(n-1) at the left (drain on tail) to XMTK0 (source on VDD)
set vddrow [list [u XM6K 1 VDD]]
for {set i [expr {$ntk - 1}]} {$i >= 0} {incr i -1} { lappend vddrow [u XMTK$i] }
lappend vddrow [u XMP0]
set vddrow [concat $vddrow [us XMTB]]
foreach n {XSWT XSR XSR2 XSP1 XSP2 XMRP XIBP XIKP XMIP XMDIS3 XIDP} { lappend vddrow [u $n] }
# the late-boost delay: its drain switch, then its source's series units (the last, drain on the switch, to XDC0,
# source on VDD; links on the shared track as the keep tail's), then its capacitor
set ndc [llength [dict keys $dev {XDC[0-9]}]]
lappend vddrow [u XDSW]
for {set i [expr {$ndc - 1}]} {$i >= 0} {incr i -1} { lappend vddrow [u XDC$i] }
set vddrow [concat $vddrow [us XDCAP]]
set vddrow [concat $vddrow [us XM6K] [us XM6B] [list [u XM6K 1 VDD]]]
set mirrow [list [u XM3 $NMIR VNEG]]
foreach c {A B B A} { lappend mirrow [u [expr {$c eq "A" ? "XM3" : "XM4"}] $NMIR] }
lappend mirrow [u XM3 $NMIR VNEG]
set nrow $mirrow
foreach n {XMDIS1 XMDIS2 XMIN XIBN XIKN XSN1 XSN2 XQ1 XQ2 XDCR XDDB XIDN XMRN} { lappend nrow [u $n] }
set nrow [concat $nrow [list [u XM5K 1 VNEG]] [us XM5K] [us XM5B] [list [u XM5K 1 VNEG]]]

# x of each unit's centre, from x0
proc layrow {row x0} {
    global gap
    set x $x0; set out {}
    foreach un $row {
        set hw [expr {[lindex $un 4]/2.0 + 0.29}]
        lappend out [concat [expr {$x + $hw}] $un]
        set x [expr {$x + 2*$hw + $gap}]
    }
    return $out
}
proc rowend {row} { set un [lindex $row end]; return [expr {[lindex $un 0] + [lindex $un 5]/2.0 + 0.29}] }
proc wmax {row} { set m 0; foreach un $row { set m [expr {max($m, [lindex $un 4])}] }; return $m }

set pl [layrow $pairrow 0.0]
set xpair2 [rowend $pl]
set vx0 [expr {$xpair2 + 6.0}];          # VDD well's first unit: the rings' centre lines 4 um apart, their n-wells 2.7 um (5 V n-well spacing)
set vl [layrow $vddrow $vx0]
set nl [layrow $nrow 0.0]
set xprow [rowend $vl]
set xnrow [rowend $nl]

# ---- vertical positions
set wp [wmax [concat $pairrow $vddrow]]
set wn [wmax $nrow]
set yPg 0.0;                          # PMOS gate contacts
set yPb [expr {$yPg + 0.32}];         # PMOS diffusions' bottom (all aligned at the gate side)
set yPt [expr {$yPb + $wp}]
set yRb [expr {$yPg - 0.75}];         # PMOS rings' bottom and top sides
set yRt [expr {$yPt + 0.75}]
set ch [dict create]
# channel -> {first track y, step}; the keep tail's links (TS1 ..) share the psd track LOC
set pgn {IB BSTB BST INN INP DIS DISB IBL G6B BSTD KKD}
set psdn {VDD TAIL IB O1A O1 IBL G6B O1R BB KK DISB DTB BSTD KKD RL3 LOC}
set nsdn {O1 O1A VNEG BB KK DISB G5B Q O1R BSTD KKD}
set ngn {O1 O1A DIS BSTB BST BB KK G5B O1R BSTD KKD}
dict set ch pg  [list [expr {$yPg - 1.5}] [expr {-$tp}]]
dict set ch psd [list [expr {$yPt + 1.5}] $tp]
set yOUT [expr {$yPt + 1.5 + ([llength $psdn] - 1) * $tp + 1.05}];   # OUT bus centre, 1.2 um wide
set wOUT 1.2
dict set ch nsd [list [expr {$yOUT + 1.05}] $tp]
set ynsd1 [expr {$yOUT + 1.05 + ([llength $nsdn] - 1) * $tp}]
set yQb [expr {max($yPt + 9.0, $ynsd1 + 0.6)}];   # p+ ring's bottom side, over the last nsd track
set yD0 [expr {$yQb - 3.0}];          # deep n-well's bottom edge: 6 um and more from the PMOS diffusions
set yNt [expr {$yQb + 1.0 + $wn}];    # NMOS diffusions' top (all aligned at the gate side)
set yNg [expr {$yNt + 0.275}];        # NMOS gate contacts
dict set ch ng [list [expr {$yNt + 1.2}] $tp]
set yTap [expr {$yNt + 1.2 + ([llength $ngn] - 1) * $tp + 0.8}];   # p+ tap row between the gate channel and the resistors
set rpitch 2.0
set yR0 [expr {$yTap + 1.6}];         # resistor rows: RL0 .. RL4, then Rz
set rnames {}
for {set i 0} {$i < $nrl} {incr i} { lappend rnames XRL$i }
lappend rnames XRZ
set yQt [expr {$yR0 + ([llength $rnames] - 1) * $rpitch + 1.8}]
set yD1 [expr {$yQt + 3.0}]

proc ytrack {c net} {
    global ch pgn psdn nsdn ngn yOUT
    if {$net eq "OUT"} { return $yOUT }
    if {$c eq "psd" && ([string match TS* $net] || [string match DC* $net])} { set net LOC }
    set names [set ${c}n]
    set i [lsearch $names $net]
    if {$i < 0} { error "buffer.tcl: no track for $net in channel $c" }
    lassign [dict get $ch $c] y0 st
    return [expr {$y0 + $i * $st}]
}

load buffer
# m1 lines leaving the devices, checked against each other (lines of one net may meet: OUT's from both rows)
set lines {}
proc vline {x y1 y2 net} {
    global lines
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    foreach o $lines {
        lassign $o ox oy1 oy2 onet
        if {$onet ne $net && abs($ox - $x) < 0.435 && $y1 < $oy2 + 0.3 && $oy1 < $y2 + 0.3} { error "buffer.tcl: m1 lines at x $x ($net) and $ox ($onet) meet" }
    }
    lappend lines [list $x $y1 $y2 $net]
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}
# net -> channel -> {xmin xmax} of its vias
set ends [dict create]
proc reach {c net x} {
    global ends
    if {![dict exists $ends $net $c]} { dict set ends $net $c [list $x $x]; return }
    lassign [dict get $ends $net $c] a b
    dict set ends $net $c [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}
proc tovia {c net x yfrom} {
    set t [ytrack $c $net]
    vline $x $yfrom $t $net; via1 $x $t; reach $c $net $x
}

set cells [dict create]
proc unitcell {model w l kind} {
    global cells
    set k "$model $w $l $kind"
    if {![dict exists $cells $k]} {
        set p [expr {$kind eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        dict set cells $k [mkdev $model w $w l $l {*}$p]
    }
    return [dict get $cells $k]
}

# kind n: gates on top, channels ng above and nsd below; kind p: gates below, pg below and psd above
proc drawrow {row kind} {
    global yNt yNg yPb yPg
    foreach un $row {
        lassign $un x d g s w l model dummy
        set c [unitcell $model $w $l $kind]
        set yc [expr {$kind eq "n" ? $yNt - $w/2.0 : $yPb + $w/2.0}]
        set ysd [expr {$kind eq "n" ? $yNt - $w + 0.1 : $yPb + $w - 0.1}]
        set yg [expr {$kind eq "n" ? $yNg : $yPg}]
        set sdc [expr {$kind eq "n" ? "nsd" : "psd"}]
        set gc [expr {$kind eq "n" ? "ng" : "pg"}]
        place $c $x $yc
        set dx [expr {$l/2.0 + 0.145}]
        if {$dummy} {
            # drain, gate and source joined at the gate side; the source then to its well's track
            set ye [expr {$kind eq "n" ? $yNt - 0.3 : $yPb + 0.3}]
            set ye [expr {$kind eq "n" ? max($ye, $yNt - $w + 0.1) : min($ye, $yPb + $w - 0.1)}]
            rect m1 [expr {$x - $dx - 0.115}] $ye [expr {$x + $dx + 0.115}] [expr {$yg + ($kind eq "n" ? 0.115 : -0.115)}]
            tovia $sdc $s [expr {$x + $dx}] $ysd
            continue
        }
        tovia $sdc $d [expr {$x - $dx}] $ysd
        tovia $sdc $s [expr {$x + $dx}] $ysd
        tovia $gc $g $x $yg
    }
}
drawrow $nl n
drawrow $pl p
drawrow $vl p
# OUT's vias from both rows on one m1 strip along the bus (the rows' pitches differ, so an NMOS drain's via may
# fall beside a PMOS drain's; only OUT's lines reach the bus's height)
set oxs [concat [dict get $ends OUT nsd] [dict get $ends OUT psd]]
rect m1 [expr {[tcl::mathfunc::min {*}$oxs] - 0.18}] [expr {$yOUT - 0.18}] [expr {[tcl::mathfunc::max {*}$oxs] + 0.18}] [expr {$yOUT + 0.18}]

# ---- wells and rings
# the pair's n-well at the tail and the VDD n-well: 5 V n+ rings
set xa1 -1.0; set xa2 [expr {$xpair2 + 1.0}]
set xv1 [expr {$vx0 - 1.0}]; set xv2 [expr {$xprow + 1.0}]
foreach {x1 x2} [list $xa1 $xa2 $xv1 $xv2] {
    ring nv [expr {($x1 + $x2)/2}] [expr {($yRb + $yRt)/2}] [expr {$x2 - $x1}] [expr {$yRt - $yRb}]
}
# the resistors: bodies along x, starting at xr0; Rz's nz end and RL0's IBR end at the left
lassign [size XRL0] rlw rll
lassign [size XRZ] rzw rzl
set rlen [expr {max($rll, $rzl) + 4.56}];  # body plus the generator's heads (2.28 um each)
set xr0 0.0
set xr1 [expr {$xr0 + $rlen}]
set xhL [expr {$xr0 + 1.2}];     # head contact centres (m1 0.25 um wide, 2.1 um long from each end)
set xhR [expr {$xr1 - 1.2}]
# p+ ring (VNEG) round the NMOS row and the resistors, in the deep n-well
set xq1 [expr {min($xr0, 0.0) - 1.5}]; set xq2 [expr {max($xr1, $xnrow) + 1.5}]
ring pv [expr {($xq1 + $xq2)/2}] [expr {($yQb + $yQt)/2}] [expr {$xq2 - $xq1}] [expr {$yQt - $yQb}]
tapstrip pv $xq1 $xq2 $yTap
set xd1 [expr {$xq1 - 3.0}]; set xd2 [expr {$xq2 + 3.0}]
box values [um $xd1] [um $yD0] [um $xd2] [um $yD1]
sky130::deep_nwell_draw
# contacts and m1 on the deep n-well ring's right side (VDD)
box values [um [expr {$xd2 + 0.03 - 0.085}]] [um [expr {$yD0 + 0.5}]] [um [expr {$xd2 + 0.03 + 0.085}]] [um [expr {$yD1 - 0.5}]]
sky130::mcon_draw vert
set xdr [expr {$xd2 + 0.03}]

# resistor units, rotated to lie along x
set rcells [dict create]
set i 0
foreach r $rnames {
    lassign [size $r] w l
    set k "$w $l"
    if {![dict exists $rcells $k]} {
        dict set rcells $k [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w $w l $l nx 1 m 1 guard 0 snake 0]
    }
    set y [expr {$yR0 + $i * $rpitch}]
    box values 0 0 0 0
    getcell [dict get $rcells $k] 90 child 0 0 parent [um [expr {($xr0 + $xr1)/2.0}]] [um $y]
    dict set ry $r $y
    incr i
}
# the series chain RL0 (IBR at the left) .. RL(n-1) (ibl): joined at alternate ends by m1
for {set i 0} {$i < $nrl - 1} {incr i} {
    set x [expr {$i % 2 == 0 ? $xhR : $xhL}]
    set y1 [dict get $ry XRL$i]; set y2 [dict get $ry XRL[expr {$i + 1}]]
    rect m1 [expr {$x - 0.9}] [expr {$y1 - 0.125}] [expr {$x + 0.9}] [expr {$y2 + 0.125}]
}
set xibl [expr {($nrl - 1) % 2 == 0 ? $xhR : $xhL}]
if {$xibl != $xhR} { error "buffer.tcl: an even count of load resistors puts ibl at the left" }

# Rz may be shorter than the load resistors: its heads, from the common centre
set xzL [expr {($xr0 + $xr1)/2.0 - $rzl/2.0 - 1.08}]
set xzR [expr {($xr0 + $xr1)/2.0 + $rzl/2.0 + 1.08}]

# ---- the capacitors, above the deep n-well
lassign [size XCC0] ccw ccl
lassign [size XCQ] cqw cql
lassign [size XCY] cyw cyl
set CC [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $ccw l $ccl nx 1 ny 1]
set CQC [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cqw l $cql nx 1 ny 1]
set CYC [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cyw l $cyl nx 1 ny 1]
# generator's geometry, from the cell's centre: m3 plate +-(w/2 + 0.93) x +-(l/2 + 0.2); capm from -w/2 - 0.73
# to w/2 - 0.73; top plate's m4 -w/2 - 0.535 .. w/2 - 0.925; the bottom plate's m4 strip at w/2 + 0.43 .. + 0.91
set ybar1 [expr {$yD1 + 1.0}]; set ybar2 [expr {$ybar1 + 1.0}];   # nz bar (m4) under the Miller units
set yc [expr {$ybar2 + 1.5 + $ccl/2.0 + 0.2}]
# XCY at the left (top o1a, bottom BST)
set xcy [expr {$xr0 + 3.0 + $cyw/2.0 + 0.93}]
set ycy $yc
place $CYC $xcy $ycy
set ccp [expr {$ccw + 1.86 + 1.6}]
set xc0 [expr {$xcy + $cyw/2.0 + 0.93 + 3.0 + $ccw/2.0 + 0.93}]
set xcs {}
for {set i 0} {$i < $ncc} {incr i} {
    set x [expr {$xc0 + $i * $ccp}]
    lappend xcs $x
    place $CC $x $yc
    # top plate down to the nz bar
    rect m4 [expr {$x - 2.0}] $ybar1 [expr {$x + 0.5}] [expr {$yc - $ccl/2.0 + 1.0}]
}
set xcc1 [expr {$xc0 - $ccw/2.0 - 0.93}]
set xcc2 [expr {[lindex $xcs end] + $ccw/2.0 + 0.93}]
# one OUT plate: the units' m3 plates joined
rect m3 $xcc1 [expr {$yc - $ccl/2.0 - 0.2}] $xcc2 [expr {$yc + $ccl/2.0 + 0.2}]
set xnz $xzL
rect m4 [expr {min($xnz, [lindex $xcs 0] - 1.0) - 0.5}] $ybar1 [expr {[lindex $xcs end] + 0.5}] $ybar2
# Cq to the right (top q, bottom ibl), its bottom plate apart from the OUT plate
set xcq [expr {$xcc2 + 2.0 + $cqw/2.0 + 0.93}]
set ycq [expr {$yc - $ccl/2.0 - 0.2 + $cql/2.0 + 0.2}]
place $CQC $xcq $ycq
set xcq2 [expr {$xcq + $cqw/2.0 + 0.93}]

# ---- columns (m3), from the inside out: at the left BST, o1a, IB, DIS, BSTB, disb, bb, kk; at the right ibl, q,
# o1, VDD, g5b, g6b, o1r
set xl0 [expr {min($xd1 - 0.4, $xa1 - 1.0) - 1.5}]
set xcol [dict create]
set i 0
foreach n {BST O1A IB DIS BSTB DISB BB KK BSTD KKD} { dict set xcol $n [expr {$xl0 - 1.2 * $i}]; incr i }
set xr00 [expr {max(max($xdr + 0.5, $xcq2), $xv2 + 1.0) + 1.5}]
set i 0
foreach n {IBL Q O1 VDD G5B G6B O1R RL3} { dict set xcol $n [expr {$xr00 + 1.2 * $i}]; incr i }

# nz: Rz's left head up to the bar (via1, via2, via3 stacked)
set yrz [dict get $ry XRZ]
via1 $xnz $yrz; via2 $xnz $yrz; via3 $xnz $yrz
rect m3 [expr {$xnz - 0.4}] [expr {$yrz - 0.4}] [expr {$xnz + 0.4}] [expr {$yrz + 0.4}];   # m3 area (met3.6)
rect m4 [expr {$xnz - 0.5}] [expr {$yrz - 0.3}] [expr {$xnz + 0.5}] $ybar2
# o1: Rz's right head to its column
via1 $xzR $yrz
rect m2 [expr {$xzR - 0.2}] [expr {$yrz - 0.2}] [expr {[dict get $xcol O1] + 0.2}] [expr {$yrz + 0.2}]
via2 [dict get $xcol O1] $yrz
# ibl: RL(n-1)'s right head to its column, the column on up to Cq's bottom plate (m3, from its right side)
set yibl [dict get $ry XRL[expr {$nrl - 1}]]
via1 $xhR $yibl
rect m2 [expr {$xhR - 0.2}] [expr {$yibl - 0.2}] [expr {[dict get $xcol IBL] + 0.2}] [expr {$yibl + 0.2}]
via2 [dict get $xcol IBL] $yibl
rect m3 [expr {$xcq2 - 1.0}] [expr {$ycq - 1.0}] [expr {[dict get $xcol IBL] + 0.2}] [expr {$ycq + 1.0}]
# rl3 (late boost's tap, XSR2): the m1 link of RL2 and RL3 at the right heads to its column
set yrl3 [expr {([dict get $ry XRL2] + [dict get $ry XRL3]) / 2.0}]
via1 $xhR $yrl3
rect m2 [expr {$xhR - 0.2}] [expr {$yrl3 - 0.2}] [expr {[dict get $xcol RL3] + 0.2}] [expr {$yrl3 + 0.2}]
via2 [dict get $xcol RL3] $yrl3
# q: Cq's top plate (m4, from below) to its column
set ycq0 [expr {$ycq - $cql/2.0 - 0.2}];    # Cq's plate bottom
set yq4 [expr {$ycq0 - 1.0}]
via3 [dict get $xcol Q] $yq4
rect m3 [expr {[dict get $xcol Q] - 0.4}] [expr {$yq4 - 0.4}] [expr {[dict get $xcol Q] + 0.4}] [expr {$yq4 + 0.4}]
rect m4 [expr {$xcq - 1.0}] [expr {$yq4 - 0.3}] [expr {[dict get $xcol Q] + 0.3}] [expr {$yq4 + 0.3}]
rect m4 [expr {$xcq - 1.0}] [expr {$yq4 - 0.3}] [expr {$xcq + 1.0}] [expr {$ycq0 + 2.0}]
# o1a: XCY's top plate (m4) out to the left, to its column; BST: XCY's bottom plate (m3) to its column
via3 [dict get $xcol O1A] $ycy
rect m3 [expr {[dict get $xcol O1A] - 0.4}] [expr {$ycy - 0.4}] [expr {[dict get $xcol O1A] + 0.4}] [expr {$ycy + 0.4}]
rect m4 [expr {[dict get $xcol O1A] - 0.3}] [expr {$ycy - 0.3}] $xcy [expr {$ycy + 0.3}]
set ybst [expr {$ycy - $cyl/2.0 - 0.2 + 0.3}]
rect m3 [expr {[dict get $xcol BST] - 0.2}] [expr {$ybst - 0.3}] [expr {$xcy - $cyw/2.0}] [expr {$ybst + 0.3}]
# IBR (the class AB chain's reference, a port of its own): RL0's left head, an m2 stub to the left that carries its pin
set yib [dict get $ry XRL0]
via1 $xhL $yib
rect m2 [expr {$xhL - 1.2}] [expr {$yib - 0.2}] [expr {$xhL + 0.2}] [expr {$yib + 0.2}]
# VDD: the deep n-well ring's right side
set ydv [expr {$yQb + 1.5}]
via1 $xdr $ydv
rect m2 [expr {$xdr - 0.2}] [expr {$ydv - 0.2}] [expr {[dict get $xcol VDD] + 0.2}] [expr {$ydv + 0.2}]
via2 [dict get $xcol VDD] $ydv

# ---- rails onto the rings: VNEG (p+ ring sides), tail (the pair's ring), VDD (the VDD ring)
proc railtap {c net x ytop} {
    set t [ytrack $c $net]
    rect m1 [expr {$x - 0.115}] [expr {min($t, $ytop) - 0.2}] [expr {$x + 0.115}] [expr {max($t, $ytop) + 0.2}]
    via1 $x $t; reach $c $net $x
}
foreach x [list $xq1 $xq2] { railtap nsd VNEG $x [expr {$yQb + 1.0}] }
foreach x [list $xa1 $xa2] { railtap psd TAIL $x [expr {$yRt - 1.0}] }
foreach x [list $xv1 $xv2] { railtap psd VDD $x [expr {$yRt - 1.0}] }

# ---- tracks (m2) and the columns' vias
set ys [dict create]
dict for {net cs} $ends {
    dict for {c xx} $cs {
        lassign $xx a b
        set y [ytrack $c $net]
        if {[dict exists $xcol $net]} {
            set xc [dict get $xcol $net]
            set a [expr {min($a, $xc)}]; set b [expr {max($b, $xc)}]
            via2 $xc $y
            dict lappend ys $net $y
        }
        set hw [expr {$net eq "OUT" ? $wOUT/2.0 : 0.15}]
        rect m2 [expr {$a - 0.2}] [expr {$y - $hw}] [expr {$b + 0.2}] [expr {$y + $hw}]
    }
}
dict lappend ys O1 $yrz
dict lappend ys IBL $yibl $ycq
dict lappend ys Q $yq4
dict lappend ys O1A $ycy
dict lappend ys BST $ybst
dict lappend ys RL3 $yrl3
dict lappend ys VDD $ydv
dict for {net yy} $ys {
    set x [dict get $xcol $net]
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$yy] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$yy] + 0.2}]
}

# ---- OUT: straps (m3, 2 um) from the Miller plate down to the OUT bus, over the output arrays
lassign [dict get $ends OUT nsd] oa ob
set nst 5
for {set i 0} {$i < $nst} {incr i} {
    set x [expr {$oa + 3.0 + $i * ($ob - $oa - 6.0) / ($nst - 1)}]
    if {$x + 1.0 > $xcc2 - 0.5 || $x - 1.0 < $xcc1 + 0.5} { continue }
    rect m3 [expr {$x - 1.0}] [expr {$yOUT - 0.55}] [expr {$x + 1.0}] [expr {$yc - $ccl/2.0 + 1.0}]
    viabox 2 [expr {$x - 0.9}] [expr {$yOUT - 0.45}] [expr {$x + 0.9}] [expr {$yOUT + 0.45}]
}

# ---- ports, in the schematic's order, on their m2 tracks
set i 1
foreach p $portlist {
    switch $p {
        OUT { set c nsd }
        VNEG { set c nsd }
        DIS { set c ng }
        VDD { set c psd }
        default { set c pg }
    }
    if {$p eq "IBR"} {
        pin $p m2 [expr {$xhL - 1.2}] [expr {$yib - 0.2}] [expr {$xhL - 0.8}] [expr {$yib + 0.2}] $i
        incr i
        continue
    }
    set y [ytrack $c $p]
    set x0 [lindex [dict get $ends $p $c] 0]
    set hw [expr {$p eq "OUT" ? $wOUT/2.0 : 0.15}]
    pin $p m2 [expr {$x0 - 0.2}] [expr {$y - $hw}] [expr {$x0 + 0.2}] [expr {$y + $hw}] $i
    incr i
}
puts "buffer: rows end at [format %.2f $xprow] (PMOS) and [format %.2f $xnrow] (NMOS); resistors 0 to [format %.2f $xr1]; caps to [format %.2f $xcq2]; deep n-well [format %.2f [expr {$xd2 - $xd1}]] x [format %.2f [expr {$yD1 - $yD0}]] um"
finish buffer
quit -noprompt
