# mirror.tcl: the cascoded 2:1 PMOS mirror (ip/mirror.sp), drawn common-centroid.
# Columns D P1a P2 P1b D at one pitch, every device in one orientation: in each column the long device
# MA (10/10, at VDD) over its cascode MB (20/1, one finger: one 20 um drain diffusion at A or B).
# MB sits under MA's drain so that the x node is one straight m1 strip, across an n+ tap row. The end
# columns are dummies with every terminal at VDD (LVS drops them). One n-well, n+ tap ring at VDD.
# Sizes are read from the netlist (XMA2 and XMB2, the diode unit).
# Metal: m1 device strips (vertical), m2 buses (horizontal), one m3 strap joining the three B buses.
source [file join [file dirname [info script]] common.tcl]

set fh [open ip/mirror.sp]; set text [read $fh]; close $fh
foreach {dv wv lv} {XMA2 wa la XMB2 wb lb} {
    if {![regexp -line -nocase "^$dv\\s.*\\sw=(\\S+)\\s+l=(\\S+)" $text all $wv $lv]} { error "mirror.tcl: no $dv" }
}
set pitch [expr {$la + 0.58 + 1.42}];             # column pitch: MA's diffusion + 1.42 um
set ya 0.0;                                       # MA centre
set yb [expr {$ya - $wa/2.0 - 2.0 - $wb/2.0}];    # MB centre: 2 um between the diffusions, for a tap row
set gp 0.32;                                      # gate-to-poly-contact centre, pfet_01v8

set MA [mkdev sky130_fd_pr__pfet_01v8 w $wa l $la topc 1 botc 0]
set MB [mkdev sky130_fd_pr__pfet_01v8 w $wb l $lb topc 0 botc 1]

load mirror
# columns: dummy, P1a, P2, P1b, dummy
set roles {D A B A D}
set ncol [llength $roles]
set dxa [expr {$la/2.0 + 0.145}];   # MA drain/source column offset
set dxb [expr {$lb/2.0 + 0.145}]
set xbo [expr {-$dxa - $dxb}];      # MB centre from MA centre: MB's source under MA's drain

set ytop [expr {$ya + $wa/2.0 + $gp}];   # MA gate contacts (B)
set ybot [expr {$yb - $wb/2.0 - $gp}];   # MB gate contacts (B)
set yvdd $ya;                            # VDD bus over the MA sources
set yabus [expr {$yb + 4.0}];             # A bus over the MB drains
set ybd [expr {$yb - 4.0}];               # B bus over P2's MB drain

set xs {}
for {set i 0} {$i < $ncol} {incr i} {
    set x [expr {$i * $pitch}]
    lappend xs $x
    place $MA $x $ya
    place $MB [expr {$x + $xbo}] $yb
    set xd [expr {$x - $dxa}]; set xsrc [expr {$x + $dxa}]
    # x node: MA drain strip down to MB source strip
    rect m1 [expr {$xd - 0.115}] [expr {$yb + $wb/2.0 - 0.2}] [expr {$xd + 0.115}] [expr {$ya - $wa/2.0 + 0.2}]
    set xmb [expr {$x + $xbo}]
    set xmbd [expr {$xmb - $dxb}]
    # MA source to VDD
    via1 $xsrc $yvdd
    switch [lindex $roles $i] {
        D {
            # dummy: MA drain (hence x and MB source) at VDD, gates tied to the drains
            via1 $xd $yvdd
            rect m1 [expr {$xd - 0.115}] [expr {$ya + $wa/2.0 - 0.3}] [expr {$x - $la/2.0 + 0.3}] [expr {$ytop + 0.115}]
            rect m1 [expr {$xmbd - 0.115}] [expr {$ybot - 0.115}] [expr {$xmb + $dxb + 0.115}] [expr {$yb - $wb/2.0 + 0.3}]
        }
        A {
            via1 $x $ytop
            via1 $xmb $ybot
            via1 $xmbd $yabus
        }
        B {
            via1 $x $ytop
            via1 $xmb $ybot
            via1 $xmbd $ybd
        }
    }
}
set x0 [lindex $xs 0]; set xn [lindex $xs end]
set xl [expr {$x0 + $xbo - $dxb - 0.5}];   # left end of the buses
set xr [expr {$xn + $dxa + 0.5}]
# buses (m2, 0.6 um)
rect m2 [expr {[lindex $xs 1] - 5}] [expr {$ytop - 0.3}] [expr {[lindex $xs 3] + 5}] [expr {$ytop + 0.3}]
rect m2 [expr {[lindex $xs 1] + $xbo - 1}] [expr {$ybot - 0.3}] [expr {[lindex $xs 3] + $xbo + 1}] [expr {$ybot + 0.3}]
rect m2 [expr {[lindex $xs 1] + $xbo - 1}] [expr {$yabus - 0.3}] [expr {[lindex $xs 3] + $xbo + 1}] [expr {$yabus + 0.3}]
rect m2 [expr {[lindex $xs 2] + $xbo - 1}] [expr {$ybd - 0.3}] [expr {[lindex $xs 2] + $xbo + 1}] [expr {$ybd + 0.3}]
# B strap (m3) through the centre column, clear of the m1 vias
set xst [expr {[lindex $xs 2] + 2.0}]
rect m2 [expr {$xst + 0.3}] [expr {$ybd - 0.3}] [expr {[lindex $xs 2] + $xbo}] [expr {$ybd + 0.3}]
rect m3 [expr {$xst - 0.3}] [expr {$ybot - 0.3}] [expr {$xst + 0.3}] [expr {$ytop + 0.3}]
via2 $xst $ytop
via2 $xst $ybd
rect m2 [expr {$xst - 0.3}] [expr {$ybot - 0.3}] [expr {$xst + 0.3}] [expr {$ybot + 0.3}]
via2 $xst $ybot

# n+ tap ring in one n-well, at VDD; the VDD bus reaches its sides
set gx1 [expr {$xl - 1.5}]; set gx2 [expr {$xr + 1.5}]
set gy1 [expr {$ybot - 1.6}]; set gy2 [expr {$ytop + 1.6}]
ring n [expr {($gx1 + $gx2)/2}] [expr {($gy1 + $gy2)/2}] [expr {$gx2 - $gx1}] [expr {$gy2 - $gy1}]
rect m2 $gx1 [expr {$yvdd - 0.3}] $gx2 [expr {$yvdd + 0.3}]
via1 $gx1 $yvdd
via1 $gx2 $yvdd
# n+ tap row between MA and MB, joining the ring's sides (every p+ diffusion within 15 um of a tap, LU.3)
tapstrip n $gx1 $gx2 [expr {$ya - $wa/2.0 - 1.0}]

# ports, in the schematic's order: VDD A B
pin VDD m2 [expr {$gx1 + 1}] [expr {$yvdd - 0.3}] [expr {$gx1 + 3}] [expr {$yvdd + 0.3}] 1
pin A m2 [expr {[lindex $xs 1] + $xbo - 1}] [expr {$yabus - 0.3}] [expr {[lindex $xs 1] + $xbo + 1}] [expr {$yabus + 0.3}] 2
pin B m2 [expr {[lindex $xs 2] + $xbo - 1}] [expr {$ybot - 0.3}] [expr {[lindex $xs 2] + $xbo + 1}] [expr {$ybot + 0.3}] 3
finish mirror
quit -noprompt
