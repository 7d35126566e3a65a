# pass: the 300 fingers of the regulator's pass device (pfet_01v8_lvt, W 10 L 1 each) in rows
# with dummies at their ends. Run by Magic in build/layout (make build/layout/pass.gds).

source [file join [file dirname [info script]] draw.tcl]

set ROWS 5
set NF 60
set W 10
set L 1

# row pitch, and the gap between a row and its dummies (um)
set PITCH 12.0
set GAP 0.7

# Metal for the 12 mA of a start-up into the 1 uF output, at the kit's average current limits
# for 90 C (met1 and met2 2.8 mA/um, met3 6.8 mA/um, 0.29 mA a via1 cut, 0.48 mA a via2 cut). A
# strip carries at most 80 uA (0.23 um of met1, three via1 cuts), a row 2.4 mA (3 um met2
# straps), each of the eight comb fingers of a net 1.5 mA (2.6 um of met3) and each spine all
# 12 mA (3 um of met3, good for 20 mA).
set STRAP 3.0
set FINGER 2.6
set COMB 16
set SPINE 3.0

# contact area between two metals, cut arrays filled in by Magic
proc contacts {via lower upper x1 y1 x2 y2} {
    rect $lower [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $upper [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $via $x1 $y1 $x2 $y2
}

# kit devices: the row of fingers, and one finger for each dummy
set row [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w $W l $L nf $NF guard 0 topc 1 botc 1]
set dummy [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w $W l $L nf 1 guard 0 topc 1 botc 1]
lassign [measure $row pdiff] x0 - x1 -
lassign [measure $row polycont] - gate_bottom - gate_top
lassign [measure $dummy pdiff] dx0 - dx1 -
set gate_top [expr {$gate_top - 0.085}]
set gate_bottom [expr {$gate_bottom + 0.085}]
set finger [expr {($x1 - $x0 - 0.29) / $NF}]

load pass

# strip k of a row at x0 + 0.145 + k * finger: even strips VSTORE, odd strips VOUT
set first_gate [expr {$x0 + 0.145 + $finger / 2.0}]
set last_gate [expr {$x1 - 0.145 - $finger / 2.0}]
set dummy_left [expr {$x0 - $GAP - $dx1}]
set dummy_right [expr {$x1 + $GAP - $dx0}]
set edge_left [expr {$dummy_left + $dx0 - 1.6}]
set edge_right [expr {$dummy_right + $dx1 + 1.6}]
set top_tap [expr {($ROWS - 0.5) * $PITCH}]
set bottom_tap [expr {-0.5 * $PITCH}]

# rows, with the straps interleaved from row to row: VOUT, VSTORE | VSTORE, VOUT | ...
for {set r 0} {$r < $ROWS} {incr r} {
    set y [expr {$r * $PITCH}]
    place $row 0 $y
    place $dummy $dummy_left $y
    place $dummy $dummy_right $y

    set low [expr {$y - 1.0 - $STRAP / 2.0}]
    set high [expr {$y + 1.0 + $STRAP / 2.0}]
    if {$r % 2} { lassign [list $high $low] low high }
    dict set strap VOUT $r $low
    dict set strap VSTORE $r $high
    hwire metal2 [expr {$x0 - 0.05}] [expr {$x1 + 0.05}] $low $STRAP
    hwire metal2 [expr {$x0 - 0.05}] [expr {$x1 + 0.05}] $high $STRAP
    for {set k 0} {$k <= $NF} {incr k} {
        set xs [expr {$x0 + 0.145 + $k * $finger}]
        set ys [expr {$k % 2 ? $low : $high}]
        rect metal1 [expr {$xs - 0.16}] [expr {$ys - 0.55}] [expr {$xs + 0.16}] [expr {$ys + 0.55}]
        rect via1 [expr {$xs - 0.13}] [expr {$ys - 0.5}] [expr {$xs + 0.13}] [expr {$ys + 0.5}]
    }

    # gate strapped along both ends of the fingers, and fed from both sides of the array
    foreach gate [list [expr {$y + $gate_top}] [expr {$y + $gate_bottom}]] {
        hwire metal1 [expr {$first_gate - $L / 2.0 + 0.02}] [expr {$last_gate + $L / 2.0 - 0.02}] $gate 0.23
        via1 $first_gate $gate
        via1 $last_gate $gate
        hwire metal2 [expr {$edge_left + 0.4}] $first_gate $gate 0.32
        hwire metal2 $last_gate [expr {$edge_right - 0.4}] $gate 0.32
        via2 [expr {$edge_left + 0.4}] $gate
        via2 [expr {$edge_right - 0.4}] $gate
    }

    # dummies: both strips and both gate contacts tied to the taps above and below
    foreach x [list $dummy_left $dummy_right] {
        rect metal1 [expr {$x + $dx0 + 0.03}] [expr {$y - $PITCH / 2.0 - 0.3}] \
            [expr {$x + $dx1 - 0.03}] [expr {$y + $PITCH / 2.0 + 0.3}]
    }
}

# n-well taps between the rows and outside the outer ones
for {set r 0} {$r <= $ROWS} {incr r} {
    ntap [expr {$dummy_left + $dx0}] [expr {$dummy_right + $dx1}] [expr {($r - 0.5) * $PITCH}]
}
rect nwell [expr {$dummy_left + $dx0 - 0.6}] [expr {$bottom_tap - 0.6}] \
    [expr {$dummy_right + $dx1 + 0.6}] [expr {$top_tap + 0.6}]

# met3 comb: VSTORE fingers down from the top spine, VOUT fingers up from the bottom one
set span [expr {($x1 - $x0) / $COMB}]
set vstore_spine [expr {$top_tap + 0.8 + $SPINE / 2.0}]
set vout_spine [expr {$bottom_tap - 0.8 - $SPINE / 2.0}]
for {set i 0} {$i < $COMB} {incr i} {
    set xc [expr {$x0 + ($i + 0.5) * $span}]
    set a [expr {$xc - $FINGER / 2.0 + 0.1}]
    set b [expr {$xc + $FINGER / 2.0 - 0.1}]
    if {$i % 2} {
        vwire metal3 $xc $vout_spine [dict get $strap VOUT [expr {$ROWS - 1}]] $FINGER
        dict for {r at} [dict get $strap VOUT] {
            contacts via2 metal2 metal3 $a [expr {$at - 1.3}] $b [expr {$at + 1.3}]
        }
    } else {
        vwire metal3 $xc $vstore_spine [expr {$bottom_tap - 0.3}] $FINGER
        dict for {r at} [dict get $strap VSTORE] {
            contacts via2 metal2 metal3 $a [expr {$at - 1.3}] $b [expr {$at + 1.3}]
        }
        for {set r 0} {$r <= $ROWS} {incr r} {
            set yt [expr {($r - 0.5) * $PITCH}]
            contacts via1 metal1 metal2 $a [expr {$yt - 0.13}] $b [expr {$yt + 0.13}]
            contacts via2 metal2 metal3 $a [expr {$yt - 0.14}] $b [expr {$yt + 0.14}]
        }
    }
}
hwire metal3 [expr {$x0 + $span / 2.0 - $FINGER / 2.0}] [expr {$x1 - $span / 2.0 + $FINGER / 2.0}] $vstore_spine $SPINE
hwire metal3 [expr {$x0 + $span / 2.0 - $FINGER / 2.0}] [expr {$x1 - $span / 2.0 + $FINGER / 2.0}] $vout_spine $SPINE

# PG buses at both sides
set pg_low [expr {$gate_bottom - 0.4}]
set pg_high [expr {($ROWS - 1) * $PITCH + $gate_top + 0.4}]
vwire metal3 [expr {$edge_left + 0.4}] $pg_low $pg_high 0.8
vwire metal3 [expr {$edge_right - 0.4}] $pg_low $pg_high 0.8

# ports, in the schematic's order
label_port VSTORE metal3 [expr {($x0 + $x1) / 2.0}] $vstore_spine 1
label_port PG metal3 [expr {$edge_left + 0.4}] [expr {($pg_low + $pg_high) / 2.0}] 2
label_port VOUT metal3 [expr {($x0 + $x1) / 2.0}] $vout_spine 3

select top cell
writeall force pass $row $dummy
gds write pass.gds
quit -noprompt
