# ladder: res_high_po string, 5-level nfet tree, code buffers and CFF, drawn from the kit's
# device generators. Run by `make layout` in build/layout.

source [file join [file dirname [info script]] draw.tcl]

load ladder

# kit devices, sized as in xschem/ladder.sch
set unit [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l 6.3 guard 0]
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 1 guard 0 topc 0 botc 1]
set pbuf [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 1]
set nbuf [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0]
set cff [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 32 l 32]

# resistor array geometry
set PX 1.5
set PY 14.0
set COLS 77
set ROWS {76 75 75 65}
set INNER 3.55
set OUTER 4.7
set DUMMY 4.15
proc X {c} { return [expr {$c * $::PX}] }
proc Y {r} { return [expr {-$r * $::PY}] }

# unit positions: each row is folded, forward on the even columns and back on the odd ones,
# so the two halves of a row interleave. A unit runs from its entry end to the other end.
set first 1
for {set r 0} {$r < [llength $ROWS]} {incr r} {
    set n [lindex $ROWS $r]
    set forward [expr {($n + 1) / 2}]
    set entry [expr {$r == 0 ? -1 : 1}]
    for {set i 0} {$i < $n} {incr i} {
        if {$i < $forward} { set c [expr {2 * $i}] } else { set c [expr {2 * ($n - 1 - $i) + 1}] }
        set u [expr {$first + $i}]
        dict set col $u $c
        dict set row $u $r
        dict set entry_end $u $entry
        set entry [expr {-$entry}]
        place $unit [X $c] [Y $r]
    }
    place $unit [X -1] [Y $r]
    for {set c $n} {$c < $COLS} {incr c} { place $unit [X $c] [Y $r] }
    set first [expr {$first + $n}]
}
set NU [expr {$first - 1}]

# joints between consecutive units: metal2 bars, forward run inner, backward run outer
proc level {u} {
    set c [dict get $::col $u]
    return [expr {($c % 2 == 0) ? $::INNER : $::OUTER}]
}
for {set u 1} {$u < $NU} {incr u} {
    set v [expr {$u + 1}]
    set ru [dict get $row $u]
    set rv [dict get $row $v]
    set end [expr {-[dict get $entry_end $u]}]
    set xu [X [dict get $col $u]]
    set xv [X [dict get $col $v]]
    if {$ru == $rv} {
        set y [expr {[Y $ru] + $end * [level $u]}]
        via1 $xu $y
        via1 $xv $y
        hwire metal2 $xu $xv $y 0.32
        dict set joint $u [list $xu $xv $y]
    } else {
        # wrap to the row below through the channel
        set y1 [expr {[Y $ru] - $OUTER}]
        set y2 [expr {[Y $rv] + $OUTER}]
        set yc [expr {([Y $ru] + [Y $rv]) / 2.0}]
        via1 $xu $y1
        via1 $xv $y2
        vwire metal2 $xu $y1 $yc 0.32
        hwire metal2 $xu $xv $yc 0.32
        vwire metal2 $xv $yc $y2 0.32
    }
}

# VSS rails on both sides, dummies tied to them at both ends
set left -3.2
set right [expr {[X $COLS] + 0.3}]
set last_row [expr {[llength $ROWS] - 1}]
set vss_y [expr {[Y $last_row] - 6.0}]
for {set r 0} {$r < [llength $ROWS]} {incr r} {
    set n [lindex $ROWS $r]
    foreach end {1 -1} {
        set y [expr {[Y $r] + $end * $DUMMY}]
        hwire metal1 $left [X -1] $y 0.3
        hwire metal1 [expr {[X $n] - 0.2}] $right $y 0.3
    }
}
hwire metal1 [X -1] [X 0] [expr {[Y 0] - $DUMMY}] 0.3

# VOUT leaves the last unit's free end
set vout_y [expr {[Y $last_row] - 7.2}]
set xu [X [dict get $col $NU]]
set yu [expr {[Y $last_row] - [dict get $entry_end $NU] * $OUTER}]
via1 $xu $yu
vwire metal2 $xu $yu $vout_y 0.32

# taps: tap c is node TOP - c, dropped on metal3 from its joint bar to the tree
set TOP 259
set tree_y0 [expr {[Y $last_row] - 10.0}]
for {set c 0} {$c < 32} {incr c} {
    lassign [dict get $joint [expr {$TOP - $c}]] xa xb yj
    set xt [expr {(max($xa, $xb) + min($xa, $xb)) / 2.0}]
    if {abs($xa - $xb) < 2.0 * $PX} {
        # the fold's own joint is one column wide: extend it over the next column
        set xt [expr {max($xa, $xb) + $PX}]
        hwire metal2 [expr {max($xa, $xb)}] $xt $yj 0.32
    }
    set tap_x($c) [expr {$xt - 0.22}]
    via2 $tap_x($c) $yj
    vwire metal3 $tap_x($c) $yj [expr {$tree_y0 + 0.6}] 0.3
}

# tree: one row per level, switch input on the left strip and output on the right
set XB -34.0
set PB 3.0
for {set b 0} {$b < 5} {incr b} { set tree_y($b) [expr {$tree_y0 - 6.0 * $b}] }
for {set c 0} {$c < 32} {incr c} { set in_x(0,$c) [expr {$tap_x($c) + 0.22}] }
for {set b 0} {$b < 5} {incr b} {
    set y $tree_y($b)
    set count [expr {32 >> $b}]
    set xmax -1e9
    for {set j 0} {$j < $count / 2} {incr j} {
        set xs {}
        foreach side {0 1} {
            set x $in_x($b,[expr {2 * $j + $side}])
            lappend xs $x
            set xmax [expr {max($xmax, $x)}]
            place $switch $x $y
            via1 [expr {$x - 0.22}] [expr {$y + 0.6}]
            via2 [expr {$x - 0.22}] [expr {$y + 0.6}]
            via1 [expr {$x + 0.22}] [expr {$y - 0.3}]
            set track [expr {$side ? $y - 2.6 : $y - 2.0}]
            vwire metal1 $x [expr {$y - 1.1}] $track 0.29
            via1 $x $track
        }
        set xo [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
        hwire metal2 [expr {[lindex $xs 0] + 0.22}] [expr {[lindex $xs 1] + 0.22}] [expr {$y - 0.3}] 0.32
        if {$b < 4} {
            set in_x([expr {$b + 1}],$j) $xo
            via2 [expr {$xo - 0.22}] [expr {$y - 0.3}]
            vwire metal3 [expr {$xo - 0.22}] [expr {$y - 0.3}] [expr {$tree_y([expr {$b + 1}]) + 0.6}] 0.3
        } else {
            set fb_x [expr {$xo - 0.22}]
        }
    }
    # gate lines of this level, from its buffers to its last switch
    hwire metal2 [expr {$XB + $PB * 2 * $b + 0.22}] [expr {$xmax + 0.3}] [expr {$y - 2.0}] 0.32
    hwire metal2 [expr {$XB + $PB * (2 * $b + 1) + 0.22}] [expr {$xmax + 0.3}] [expr {$y - 2.6}] 0.32
    via2 [expr {$XB + $PB * 2 * $b + 0.22}] [expr {$y - 2.0}]
    via2 [expr {$XB + $PB * (2 * $b + 1) + 0.22}] [expr {$y - 2.6}]
    ptap [expr {$left - 0.3}] [expr {$xmax + 1.0}] [expr {$y - 3.5}]
}

# code buffers: Ck -> CkB -> CkT, inverters from VSTORE
set yp [expr {$tree_y(4) - 7.5}]
set yn [expr {$yp - 2.6}]
set ymid [expr {$yn + 1.2}]
set xb_last [expr {$XB + 9 * $PB}]
rect nwell [expr {$XB - 1.2}] [expr {$yp - 0.74}] [expr {$xb_last + 1.2}] [expr {$yp + 2.2}]
ntap [expr {$XB - 1.0}] [expr {$xb_last + 1.0}] [expr {$yp + 1.6}]
ptap [expr {$XB - 1.0}] [expr {$left + 0.3}] [expr {$yn - 1.3}]
for {set k 0} {$k < 10} {incr k} {
    set x [expr {$XB + $PB * $k}]
    place $pbuf $x $yp
    place $nbuf $x $yn
    vwire metal1 [expr {$x - 0.22}] [expr {$yp + 0.5}] [expr {$yp + 1.6}] 0.23
    vwire metal1 [expr {$x - 0.22}] [expr {$yn - 0.3}] [expr {$yn - 1.3}] 0.23
    vwire metal1 $x [expr {$yn + 0.3}] [expr {$yp - 0.5}] 0.29
    hwire metal1 [expr {$x - 0.7}] $x $ymid 0.29
    via1 [expr {$x - 0.7}] $ymid
    via1 [expr {$x + 0.22}] [expr {$yp + 0.18}]
    via1 [expr {$x + 0.22}] [expr {$yn - 0.155}]
    vwire metal2 [expr {$x + 0.22}] [expr {$yn - 0.315}] [expr {$yp + 0.34}] 0.32
    via2 [expr {$x + 0.22}] [expr {$yp - 0.55}]
    set bit [expr {$k / 2}]
    set track [expr {$k % 2 ? $tree_y($bit) - 2.6 : $tree_y($bit) - 2.0}]
    vwire metal3 [expr {$x + 0.22}] [expr {$yp - 0.55}] $track 0.3
    if {$k % 2} {
        hwire metal2 [expr {$x - $PB + 0.22}] [expr {$x - 0.7}] $ymid 0.32
    } else {
        vwire metal2 [expr {$x - 0.7}] $ymid [expr {$yn - 2.5}] 0.32
        set code_x($bit) [expr {$x - 0.7}]
    }
}

# VSS: left rail down to the buffers, right rail down to the row under the array
vwire metal1 $left [expr {[Y 0] + 5.3}] [expr {$yn - 1.3}] 0.6
vwire metal1 $right [expr {[Y 0] + 5.3}] $vss_y 0.6
hwire metal1 $left $right $vss_y 0.6

# CFF: bottom plate (metal3) on VOUT, top plate (metal4) on FB
set cx [expr {$right + 20.0}]
set cy [expr {$tree_y(2)}]
place $cff $cx $cy
set plate_left [expr {$cx - 16.93}]
rect metal3 [expr {$plate_left - 2.0}] [expr {$vout_y - 0.8}] $plate_left [expr {$vout_y + 0.8}]
hwire metal2 $xu [expr {$plate_left - 1.5}] $vout_y 0.4
via2 [expr {$plate_left - 1.5}] $vout_y
set fb_y [expr {$tree_y(4) - 4.5}]
set fb_via [expr {$plate_left - 3.0}]
via2 $fb_x [expr {$tree_y(4) - 0.3}]
vwire metal3 $fb_x [expr {$tree_y(4) - 0.3}] $fb_y 0.4
hwire metal3 [expr {$fb_x - 0.2}] $fb_via $fb_y 0.4
via3 $fb_via $fb_y
vwire metal4 $fb_via $fb_y [expr {$cy - 10.0}] 0.6
hwire metal4 $fb_via [expr {$cx - 5.0}] [expr {$cy - 10.0}] 0.6

# ports, in the schematic's order
label_port VSTORE metal1 [expr {$XB - 0.5}] [expr {$yp + 1.6}] 1
label_port VSS metal1 $left [expr {[Y 0] + 5.0}] 2
label_port VOUT metal2 [expr {$xu + 3.0}] $vout_y 3
label_port FB metal3 [expr {$fb_x + 3.0}] $fb_y 4
foreach bit {4 3 2 1 0} index {5 6 7 8 9} {
    label_port C$bit metal2 $code_x($bit) [expr {$yn - 2.3}] $index
}

select top cell
writeall force ladder $unit $switch $pbuf $nbuf $cff
gds write ladder.gds
quit -noprompt
