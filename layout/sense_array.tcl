# sense_array.tcl: the sense units (ip/sense_array.sp) in one deep-n-well p-well PW, and the cascodes
# outside it. Counts and sizes are read from the netlist: singles are the devices whose drain is SA (or A
# with no cascodes), stacks the pairs whose top drain is SB (or B); cascodes are the devices with body VSS.
# Array: NR rows of singles and stacks interleaved (evenly, symmetric about the row centre), one dummy
# single at each end of every row (drain, gate and source at VSS). Every unit has its own diffusion, all
# in one orientation: drain left, source right, gate contacts on top. A stack is N2 and N3 on one
# diffusion with one uncontacted middle diffusion of minimum poly spacing (0.21 um), so that its
# junctions are the netlist's: outer diffusions 0.29 um, middle 0.21 um. Gates joined by one m1 line a
# row, which also takes the sources (VSS). p+ tap rows between the device rows and a p+ ring: PW.
# The deep n-well (kit's deep_nwell_draw: n-well ring and n+ ring) is tied to VDD.
# Cascodes, if the netlist has them: NA units and NB in a row (NA NB NA), dummies at the ends, p+ ring to
# VSS, in the substrate; without them the row buses' spines are A and B, and a p+ ring at VSS surrounds
# the deep n-well.
source [file join [file dirname [info script]] common.tcl]

# ---- read the netlist
set fh [open ip/sense_array.sp]; set text [read $fh]; close $fh
set ns 0; set nt 0; set casc {}
foreach line [split $text "\n"] {
    if {![regexp -nocase {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+).*\sw=([0-9.]+)\s+l=([0-9.]+)} $line \
            all name d g s b model w l]} { continue }
    set d [string toupper $d]; set b [string toupper $b]
    if {$b eq "VSS"} { lappend casc [list $name $d $g $s $w $l]; continue }
    if {[string match N1_* $name]} { incr ns; set wsen $w; set lsen $l }
    if {[string match N2_* $name]} { incr nt }
}
set hascasc [expr {[llength $casc] > 0}]
puts "sense_array: $ns singles, $nt stacks, W $wsen L $lsen, [llength $casc] cascodes"

set w $wsen; set l $lsen
set nr 3;                      # rows
set gap 0.5;                   # diffusion to diffusion between units
set hs [expr {$l/2.0 + 0.29}]; # half width of a single's diffusion
set ht [expr {$l + 0.105 + 0.29}];  # half width of a stack's diffusion
set dxs [expr {$l/2.0 + 0.145}];    # single: contact columns
set dxt [expr {$l + 0.105 + 0.145}]; # stack: outer contact columns
set ygc [expr {$w/2.0 + 0.275}];     # gate contact centre above the unit's centre
set rp [expr {$w + 3.2}];            # row pitch

# ---- unit cells
set SGL [mkdev sky130_fd_pr__nfet_01v8_lvt w $w l $l topc 1 botc 0]
# the stack, drawn here with the generator's dimensions (the generator has no uncontacted middle node)
set STK sense_stack
load $STK
box values 0 0 0 0
rect ndiff [expr {-$ht}] [expr {-$w/2.0}] $ht [expr {$w/2.0}]
foreach sx {-1 1} {
    set gx1 [expr {$sx * 0.105}]; set gx2 [expr {$sx * (0.105 + $l)}]
    rect poly $gx1 [expr {-$w/2.0 - 0.13}] $gx2 [expr {$ygc + 0.165}]
    rect nfetlvt $gx1 [expr {-$w/2.0}] $gx2 [expr {$w/2.0}]
    box values [um [expr {$sx * $dxt}]] 0 [um [expr {$sx * $dxt}]] 0
    sky130::draw_contact 0 [expr {$w - 0.12}] 0.06 0.08 0.17 ndiff ndc li vert
    box values [um [expr {$sx * $dxt - 0.085}]] [um [expr {-$w/2.0 + 0.06}]] [um [expr {$sx * $dxt + 0.085}]] [um [expr {$w/2.0 - 0.06}]]
    sky130::mcon_draw vert
}
# one poly contact on the joined gates (both at VSS)
box values 0 [um $ygc] 0 [um $ygc]
sky130::draw_contact 0.17 0 0.08 0.08 0.17 poly pc li horz
box values [um -0.085] [um [expr {$ygc - 0.085}]] [um 0.085] [um [expr {$ygc + 0.085}]]
sky130::mcon_draw horz

# ---- row patterns: stacks spread evenly, the pattern mirrored about the row centre
proc rowpattern {nsr ntr} {
    set n [expr {$nsr + $ntr}]
    set nh [expr {$n / 2}]; set th [expr {$ntr / 2}]
    set half [lrepeat $nh S]
    for {set j 0} {$j < $th} {incr j} { lset half [expr {int(($j + 0.5) * $nh / double($th))}] T }
    set nth [llength [lsearch -all $half T]]
    set mid {}
    if {$n % 2} { if {$ntr - 2*$nth > 0} { set mid T } else { set mid S } }
    set p [concat $half $mid [lreverse $half]]
    # fix the counts exactly (odd counts): turn S into T or back from the centre outwards
    set c [expr {[llength [lsearch -all $p T]] - $ntr}]
    set i [expr {[llength $p] / 2}]
    while {$c != 0 && $i < [llength $p]} {
        if {$c > 0 && [lindex $p $i] eq "T"} { lset p $i S; incr c -1 }
        if {$c < 0 && [lindex $p $i] eq "S"} { lset p $i T; incr c 1 }
        incr i
    }
    return $p
}

load sense_array
set rows {}
for {set r 0} {$r < $nr} {incr r} {
    set nsr [expr {$ns / $nr + ($r < $ns % $nr ? 1 : 0)}]
    set ntr [expr {$nt / $nr + ($r < $nt % $nr ? 1 : 0)}]
    lappend rows [concat D [rowpattern $nsr $ntr] D]
    puts "row $r: [join [lindex $rows end] {}]"
}
set xmax 0
foreach pat $rows {
    set x 0
    foreach u $pat { set x [expr {$x + 2*($u eq "T" ? $ht : $hs) + $gap}] }
    if {$x > $xmax} { set xmax $x }
}

set xspine -1.2;              # VSS spine (m1) left of the rows
set ysa 1.5; set ysb -1.5;    # row buses, from the row centre
for {set r 0} {$r < $nr} {incr r} {
    set y0 [expr {$r * $rp}]
    set x 0
    foreach u [lindex $rows $r] {
        set hw [expr {$u eq "T" ? $ht : $hs}]
        set xc [expr {$x + $hw}]
        set dx [expr {$u eq "T" ? $dxt : $dxs}]
        if {$u eq "T"} { place $STK $xc $y0 } else { place $SGL $xc $y0 }
        # source up to the gate line (VSS)
        rect m1 [expr {$xc + $dx - 0.115}] [expr {$y0 + $w/2.0 - 0.1}] [expr {$xc + $dx + 0.115}] [expr {$y0 + $ygc}]
        switch $u {
            D { rect m1 [expr {$xc - $dx - 0.115}] [expr {$y0 + $w/2.0 - 0.1}] [expr {$xc - $dx + 0.115}] [expr {$y0 + $ygc}] }
            S { via1 [expr {$xc - $dx}] [expr {$y0 + $ysa}] }
            T { via1 [expr {$xc - $dx}] [expr {$y0 + $ysb}] }
        }
        set x [expr {$x + 2*$hw + $gap}]
    }
    # gate line (m1) from the spine across the row
    rect m1 [expr {$xspine - 0.15}] [expr {$y0 + $ygc - 0.115}] [expr {$x - $gap}] [expr {$y0 + $ygc + 0.115}]
}
set ytop [expr {($nr - 1) * $rp + $ygc + 0.115}]
set ybot [expr {-$w/2.0 - 0.13}]
set yvss [expr {$ybot - 1.0}]
rect m1 [expr {$xspine - 0.15}] [expr {$yvss - 0.2}] [expr {$xspine + 0.15}] $ytop
via1 $xspine $yvss

# p+ ring (PW) and tap rows between the device rows
set px1 [expr {$xspine - 1.5}]; set px2 [expr {$xmax + 1.0}]
set py1 [expr {$yvss - 1.2}]; set py2 [expr {$ytop + 1.2}]
ring p [expr {($px1 + $px2)/2}] [expr {($py1 + $py2)/2}] [expr {$px2 - $px1}] [expr {$py2 - $py1}]
for {set r 0} {$r < $nr - 1} {incr r} {
    tapstrip p $px1 $px2 [expr {$r * $rp + $w/2.0 + 1.6}]
}
# deep n-well around it, its n-well and n+ ring at VDD (m1 over the ring's left side)
set dm 2.5
set dx1 [expr {$px1 - $dm}]; set dx2 [expr {$px2 + $dm}]
set dy1 [expr {$py1 - $dm}]; set dy2 [expr {$py2 + $dm}]
puts "DNW box [format %.2f [expr {$dx2 - $dx1}]] um x [format %.2f [expr {$dy2 - $dy1}]] um (area [format %.1f [expr {($dx2 - $dx1)*($dy2 - $dy1)}]] um2, perimeter [format %.1f [expr {2*($dx2 - $dx1 + $dy2 - $dy1)}]] um)"
box values [um $dx1] [um $dy1] [um $dx2] [um $dy2]
sky130::deep_nwell_draw
box values [um [expr {$dx1 - 0.03 - 0.085}]] [um [expr {$dy1 + 0.5}]] [um [expr {$dx1 - 0.03 + 0.085}]] [um [expr {$dy2 - 0.5}]]
sky130::mcon_draw vert

# ---- cascodes, right of the deep n-well, in the substrate
set xsa [expr {$dx2 + 3.5}];   # SA spine (m3), clear of the VSS ring
set xsb [expr {$xsa + 1.5}];   # SB spine (m3)
for {set r 0} {$r < $nr} {incr r} {
    set y0 [expr {$r * $rp}]
    via2 $xsa [expr {$y0 + $ysa}]
    via2 $xsb [expr {$y0 + $ysb}]
}
# row buses (m2) from the drains out to their spines
for {set r 0} {$r < $nr} {incr r} {
    set y0 [expr {$r * $rp}]
    rect m2 0 [expr {$y0 + $ysa - 0.2}] [expr {$xsa + 0.2}] [expr {$y0 + $ysa + 0.2}]
    rect m2 0 [expr {$y0 + $ysb - 0.2}] [expr {$xsb + 0.2}] [expr {$y0 + $ysb + 0.2}]
}
set ysp1 [expr {$ysb - 0.5}]; set ysp2 [expr {($nr - 1) * $rp + $ysa + 0.5}]
rect m3 [expr {$xsa - 0.2}] $ysp1 [expr {$xsa + 0.2}] $ysp2
rect m3 [expr {$xsb - 0.2}] $ysp1 [expr {$xsb + 0.2}] $ysp2

if {$hascasc} {
    # sizes from the netlist: NA units (drain A) and NB (drain B)
    set na {}; set nb {}
    foreach c $casc { if {[lindex $c 1] eq "A"} { lappend na $c } else { lappend nb $c } }
    set cw [lindex [lindex $casc 0] 4]; set cl [lindex [lindex $casc 0] 5]
    set CAS [mkdev sky130_fd_pr__nfet_01v8_lvt w $cw l $cl topc 1 botc 0]
    set cdx [expr {$cl/2.0 + 0.145}]
    set cgc [expr {$cw/2.0 + 0.275}]
    # order: dummy, NA.., NB, ..NA, dummy (NB at the centre)
    set nah [expr {[llength $na] / 2}]
    set order [concat D [lrepeat $nah A] [lrepeat [llength $nb] B] [lrepeat [expr {[llength $na] - $nah}] A] D]
    set cp [expr {$cl + 0.58 + 1.2}]
    set cx0 [expr {$xsb + 3.0}]
    set yc 0.0
    set yA [expr {$yc - 0.6}]; set ySA $yc; set ySB [expr {$yc + 0.6}]
    set k 0
    set xg1 {}; set xg2 {}
    foreach u $order {
        set x [expr {$cx0 + $k * $cp}]
        place $CAS $x $yc
        switch $u {
            D {
                # drain, gate and source at VSS: joined at the top, and to the ring below
                rect m1 [expr {$x - $cdx - 0.115}] [expr {$yc + $cw/2.0 - 0.2}] [expr {$x + $cdx + 0.115}] [expr {$yc + $cgc + 0.115}]
            }
            A { via1 [expr {$x - $cdx}] $yA; via1 [expr {$x + $cdx}] $ySA }
            B {
                via1 [expr {$x + $cdx}] $ySB
                rect m1 [expr {$x - $cdx - 0.115}] [expr {$yc + $cw/2.0 - 0.1}] [expr {$x - $cdx + 0.115}] [expr {$yc + $cgc}]
            }
        }
        if {$u ne "D"} { if {$xg1 eq ""} { set xg1 $x }; set xg2 $x }
        incr k
    }
    set cxl $cx0; set cxr [expr {$cx0 + ($k - 1) * $cp}]
    # gate line (B)
    rect m1 [expr {$xg1 - 0.145}] [expr {$yc + $cgc - 0.115}] [expr {$xg2 + 0.145}] [expr {$yc + $cgc + 0.115}]
    # buses
    rect m2 [expr {$xg1 - $cdx - 0.3}] [expr {$yA - 0.15}] [expr {$xg2 + $cdx + 0.3}] [expr {$yA + 0.15}]
    rect m2 [expr {$xsa - 0.2}] [expr {$ySA - 0.15}] [expr {$xg2 + $cdx + 0.3}] [expr {$ySA + 0.15}]
    rect m2 [expr {$xsb - 0.2}] [expr {$ySB - 0.15}] [expr {$xg2 + $cdx + 0.3}] [expr {$ySB + 0.15}]
    via2 $xsa $ySA
    via2 $xsb $ySB
    # p+ ring at VSS; the dummies' drains and sources reach its sides; the VSS bus reaches its left side
    set rx1 [expr {$cxl - $cdx - 1.2}]; set rx2 [expr {$cxr + $cdx + 1.2}]
    set ry1 [expr {$yvss - 1.0}]; set ry2 [expr {$yc + $cgc + 1.2}]
    ring p [expr {($rx1 + $rx2)/2}] [expr {($ry1 + $ry2)/2}] [expr {$rx2 - $rx1}] [expr {$ry2 - $ry1}]
    rect m1 $rx1 [expr {$yc - $cw/2.0 + 0.2}] [expr {$cxl - $cdx}] [expr {$yc - $cw/2.0 + 0.5}]
    rect m1 [expr {$cxr + $cdx}] [expr {$yc - $cw/2.0 + 0.2}] $rx2 [expr {$yc - $cw/2.0 + 0.5}]
    rect m2 [expr {$xspine - 0.2}] [expr {$yvss - 0.2}] [expr {$rx1 + 0.2}] [expr {$yvss + 0.2}]
    via1 $rx1 $yvss
    pin A m2 [expr {$xg1 - $cdx - 0.3}] [expr {$yA - 0.15}] [expr {$xg1 - $cdx + 0.3}] [expr {$yA + 0.15}] 1
    pin B m1 [expr {$xg1 - 0.145}] [expr {$yc + $cgc - 0.115}] [expr {$xg1 + 0.145}] [expr {$yc + $cgc + 0.115}] 2
} else {
    # no cascodes: the spines are A and B; a p+ ring at VSS around the deep n-well ties the substrate
    set ox1 [expr {$dx1 - 1.9}]; set ox2 [expr {$dx2 + 1.9}]
    openring p $ox1 [expr {$dy1 - 1.9}] $ox2 [expr {$dy2 + 1.9}]
    rect m2 [expr {$xspine - 0.2}] [expr {$yvss - 0.2}] [expr {$ox2 + 0.2}] [expr {$yvss + 0.2}]
    via1 $ox2 $yvss
    pin A m3 [expr {$xsa - 0.2}] $ysp1 [expr {$xsa + 0.2}] [expr {$ysp1 + 0.4}] 1
    pin B m3 [expr {$xsb - 0.2}] $ysp1 [expr {$xsb + 0.2}] [expr {$ysp1 + 0.4}] 2
}
pin PW m1 [expr {$px1 - 0.115}] [expr {$py1 + 1}] [expr {$px1 + 0.115}] [expr {$py1 + 2}] 3
pin VSS m2 [expr {$xspine + 1}] [expr {$yvss - 0.2}] [expr {$xspine + 2}] [expr {$yvss + 0.2}] 4
pin VDD m1 [expr {$dx1 - 0.03 - 0.115}] [expr {$dy1 + 1}] [expr {$dx1 - 0.03 + 0.115}] [expr {$dy1 + 2}] 5
finish sense_array
quit -noprompt
