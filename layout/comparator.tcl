# comparator.tcl: the comparator (ip/comparator.sp). Sizes and nets are read from the netlist; the
# placement below is written out explicitly. Two rows of devices, every one in the generator's orientation (drain left):
#   NMOS row (substrate, p+ ring at VSS), diffusions aligned at the top, gate contacts on top;
#   PMOS row (n-well, n+ ring at VDD), diffusions aligned at the bottom, gate contacts at the bottom.
# Matching: the input pair M1/M2 as two fingers each, ABBA, a dummy at each end; the load M3/M4 the same
# (M3 M4 M4 M3); IB's copies beside their diode MN0, in its orientation and length (l 4): the tail MT on one
# side, the output stage's 12 nA sink MNI on the other (a copy within a few percent moves the stage's threshold
# on Y by a few mV, microvolts at the input). Dummies have every terminal on their rail.
# Wiring: each net has one m2 track in each channel that needs it: the gate channel between the rows
# (NMOS-only gate nets low, shared ones in the middle, PMOS-only high), the NMOS source/drain channel
# under the NMOS row and the PMOS one over the PMOS row. Each terminal reaches its track by a straight
# m1 line and a via; a net's tracks in different channels meet on its own m3 column at the right.
source [file join [file dirname [info script]] common.tcl]

# ---- the netlist: name -> {d g s b model w l}
set fh [open ip/comparator.sp]; set text [read $fh]; close $fh
set dev [dict create]
foreach line [split $text "\n"] {
    if {[regexp -nocase {^\.subckt\s+comparator\s+(.*)$} $line all ports]} { set portlist [string toupper $ports] }
    if {![regexp -nocase {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+).*\sw=([0-9.]+)\s+l=([0-9.]+)} $line \
            all name d g s b model w l]} { continue }
    dict set dev [string toupper $name] [list [string toupper $d] [string toupper $g] [string toupper $s] \
        [string toupper $b] $model $w $l]
}

# ---- rows, listed explicitly: NAME, NAME/2 (one of two fingers), DUMMY:NAME/2 (a dummy the size of that finger)
set nrow {MNI MN0 MT DUMMY:M1/2 M1/2 M2/2 M2/2 M1/2 DUMMY:M1/2 MH MHE MSY MSX MEN}
set prow {DUMMY:M3/2 M3/2 M4/2 M4/2 M3/2 DUMMY:M3/2 MPI MEP MEQ}
# gate-channel track order, bottom to top (HEN, static in the loop, at the edge). INP (the sense node A, about 1 pF, the signal a few mV a wait)
# lies between quiet tracks: IB (a bias) and X (the load's diode). OUT and EQB beside INP coupled 2.3 and
# 2.4 fF into A: 10 mV onto A as each auto-zero ended, and OUT onto A as positive feedback (doc/failures.md).
set gtracks {HEN INN IB INP X Y OUT EQ EQB}
set gap 0.7;        # between diffusions in a row
set tp 0.6;         # track pitch

proc unit {spec} {
    global dev
    set dummy [string match DUMMY:* $spec]
    regsub {^DUMMY:} $spec {} n
    set f 1
    if {[regexp {^(.*)/([0-9]+)$} $n all n f]} {}
    if {![dict exists $dev $n]} { error "comparator.tcl: $n is not in ip/comparator.sp" }
    lassign [dict get $dev $n] d g s b model w l
    set w [expr {$w / double($f)}]
    if {$dummy} { set d $b; set g $b; set s $b }
    return [list $n $d $g $s $b $model $w $l $dummy]
}

# lay out a row: returns a list of {x d g s w l dummy model}
proc layrow {row} {
    global gap
    set x 0; set out {}
    foreach spec $row {
        lassign [unit $spec] n d g s b model w l dummy
        set hw [expr {$l/2.0 + 0.29}]
        lappend out [list [expr {$x + $hw}] $d $g $s $w $l $dummy $model]
        set x [expr {$x + 2*$hw + $gap}]
    }
    return $out
}
set nl [layrow $nrow]
set pl [layrow $prow]
set wn 0; foreach u $nl { set wn [expr {max($wn, [lindex $u 4])}] }
set wp 0; foreach u $pl { set wp [expr {max($wp, [lindex $u 4])}] }

# nets in each source/drain channel, in order of first use
proc sdnets {row} {
    set nets {}
    foreach u $row {
        lassign $u x d g s w l dummy
        foreach n [list $d $s] { if {[lsearch $nets $n] < 0} { lappend nets $n } }
    }
    return $nets
}
set nsd [sdnets $nl]
set psd [sdnets $pl]
# the PMOS channel, in an explicit order: INP (the auto-zero switch's end at A) next to VDD and X, away from OUT and EQB
set want {VDD INP X Y OUT EQB}
if {[lsort $want] ne [lsort $psd]} { error "comparator.tcl: the PMOS channel's nets are $psd, not $want" }
set psd $want

# vertical positions
set yntop 0.0;                                  # NMOS diffusions' top
set yng [expr {$yntop + 0.275}];                # NMOS gate contacts
set ygt0 [expr {$yng + 0.9}];                   # first gate track
set ngt [llength $gtracks]
set ypg [expr {$ygt0 + ($ngt - 1) * $tp + 0.9}];   # PMOS gate contacts
set ypbot [expr {$ypg + 0.32}];                 # PMOS diffusions' bottom
set ynsd0 [expr {$yntop - $wn - 0.8}];          # first NMOS source/drain track (going down)
set ypsd0 [expr {$ypbot + $wp + 0.8}];          # first PMOS source/drain track (going up)
proc ytrack {chan net} {
    global gtracks nsd psd ygt0 ynsd0 ypsd0 tp
    switch $chan {
        g { set i [lsearch $gtracks $net]; if {$i < 0} { error "no gate track for $net" }; return [expr {$ygt0 + $i*$tp}] }
        n { return [expr {$ynsd0 - [lsearch $nsd $net]*$tp}] }
        p { return [expr {$ypsd0 + [lsearch $psd $net]*$tp}] }
    }
}

load comparator
# every m1 line that leaves a device, as {x y1 y2}, to check that none overlaps another
set lines {}
set ends [dict create];   # net -> channel -> {xmin}
proc reach {chan net x} {
    global ends
    if {![dict exists $ends $net $chan]} { dict set ends $net $chan $x } else {
        dict set ends $net $chan [expr {min($x, [dict get $ends $net $chan])}]
    }
}
proc vline {x y1 y2} {
    global lines
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    foreach o $lines {
        lassign $o ox oy1 oy2
        if {abs($ox - $x) < 0.435 && $y1 < $oy2 + 0.3 && $oy1 < $y2 + 0.3} { error "comparator.tcl: m1 lines at x $x and $ox meet" }
    }
    lappend lines [list $x $y1 $y2]
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc drawrow {row kind} {
    global yntop ypbot yng ypg
    foreach u $row {
        lassign $u x d g s w l dummy model
        set p [expr {$kind eq "n" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        set c [mkdev $model w $w l $l {*}$p]
        set yc [expr {$kind eq "n" ? $yntop - $w/2.0 : $ypbot + $w/2.0}]
        set ysd [expr {$kind eq "n" ? $yntop - $w + 0.1 : $ypbot + $w - 0.1}];  # strip end away from the gate
        set yg [expr {$kind eq "n" ? $yng : $ypg}]
        place $c $x $yc
        set dx [expr {$l/2.0 + 0.145}]
        set hp [expr {$l < 0.33 ? 0.145 : $l/2.0 - 0.02}]
        if {$dummy} {
            # drain, gate and source joined at the gate side; the source then to the rail's track
            set ye [expr {$kind eq "n" ? $yntop - 0.3 : $ypbot + 0.3}]
            rect m1 [expr {$x - $dx - 0.115}] $ye [expr {$x + $dx + 0.115}] [expr {$yg + ($kind eq "n" ? 0.115 : -0.115)}]
            set t [ytrack $kind $s]; vline [expr {$x + $dx}] $ysd $t; via1 [expr {$x + $dx}] $t; reach $kind $s [expr {$x + $dx}]
            continue
        }
        foreach {net xx} [list $d [expr {$x - $dx}] $s [expr {$x + $dx}]] {
            set t [ytrack $kind $net]; vline $xx $ysd $t; via1 $xx $t; reach $kind $net $xx
        }
        set t [ytrack g $g]; vline $x $yg $t; via1 $x $t; reach g $g $x
    }
}
drawrow $nl n
drawrow $pl p

# columns (m3) at the right, one a net that has tracks in more than one channel, and the tracks (m2)
set xr 0
foreach u [concat $nl $pl] { set xr [expr {max($xr, [lindex $u 0] + [lindex $u 5]/2.0 + 0.29)}] }
set xcol [expr {$xr + 3.0}]
set cols [dict create]
# INP's column first, then IB's (quiet): OUT's column beside INP's coupled 1.2 fF into A. OUT and EQB (full
# swings) take the last columns, whatever the order of first use (MNI, first in the NMOS row, reaches OUT early)
set order {INP IB}
foreach net [dict keys $ends] { if {[lsearch {INP IB OUT EQB} $net] < 0} { lappend order $net } }
lappend order OUT EQB
foreach net $order {
    set chans [dict get $ends $net]
    set xend [expr {$xr + 1.5}]
    if {[dict size $chans] > 1} {
        dict set cols $net $xcol
        set xend $xcol
        set ys {}
        dict for {ch x0} $chans { lappend ys [ytrack $ch $net] }
        rect m3 [expr {$xcol - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$xcol + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        foreach y $ys { via2 $xcol $y }
        set xcol [expr {$xcol + 1.0}]
    }
    dict for {ch x0} $chans {
        set y [ytrack $ch $net]
        rect m2 [expr {$x0 - 0.2}] [expr {$y - 0.15}] [expr {$xend + 0.2}] [expr {$y + 0.15}]
    }
}

# rings: p+ (VSS) around the NMOS row and its channel, n+ (VDD) in the n-well around the PMOS row and its
# channel; the rail tracks take a via where they cross the ring's right side
set rx1 -1.5; set rx2 [expr {$xr + 1.0}]
set nb [expr {[ytrack n [lindex $nsd end]] - 1.0}]
set py [expr {[ytrack p [lindex $psd end]] + 1.0}]
ring p [expr {($rx1 + $rx2)/2}] [expr {($nb + $yng + 0.6)/2}] [expr {$rx2 - $rx1}] [expr {$yng + 0.6 - $nb}]
ring n [expr {($rx1 + $rx2)/2}] [expr {($ypg - 0.6 + $py)/2}] [expr {$rx2 - $rx1}] [expr {$py - $ypg + 0.6}]
via1 $rx2 [ytrack n VSS]
via1 $rx2 [ytrack p VDD]
foreach r {VSS VDD} c {n p} {
    set y [ytrack $c $r]
    rect m2 [expr {$rx2 - 0.2}] [expr {$y - 0.15}] [expr {$rx2 + 0.2}] [expr {$y + 0.15}]
}

# ports on their tracks (the gate channel where the net has one)
set i 1
foreach p $portlist {
    if {[dict exists $ends $p g]} { set ch g } elseif {[dict exists $ends $p n]} { set ch n } else { set ch p }
    set y [ytrack $ch $p]
    set x0 [dict get $ends $p $ch]
    pin $p m2 [expr {$x0 - 0.2}] [expr {$y - 0.15}] [expr {$x0 + 0.2}] [expr {$y + 0.15}] $i
    incr i
}
finish comparator
quit -noprompt
