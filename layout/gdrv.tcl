# gdrv: RS between dummies, the bypass MB, MMD and the PG diode MPD in one row, under the MIM
# lead capacitor CS. Run by `make build/layout/gdrv.gds` in build/layout.

source [file join [file dirname [info script]] draw.tcl]

# sizes (um) and unit counts, as in xschem/gdrv.sch
set size {
    MMD {type nfet_01v8_lvt w 12 l 0.5}
    MB  {type nfet_01v8 w 4 l 0.15}
    RS  {w 0.69 l 6 dummies 1}
    MPD {type pfet_01v8_lvt w 15 l 1 units 3}
    CS  {w 32 l 32 units 36 columns 6}
}
proc size {device key} { dict get $::size $device $key }

# kit devices; the MPD units are the fingers of one device
proc mos {device nf top} {
    magic::gencell_makecell sky130::sky130_fd_pr__[size $device type] \
        w [size $device w] l [size $device l] nf $nf guard 0 topc $top botc [expr {!$top}]
}
set md [mos MMD 1 0]
set mb [mos MB 1 0]
set pd [mos MPD [size MPD units] 1]
set rs [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    w [size RS w] l [size RS l] guard 0]
set cs [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w [size CS w] l [size CS l]]
lassign [measure $md ndiff] md_x1 md_y1 md_x2 md_y2
lassign [measure $md polycont] - md_gy1 - md_gy2
lassign [measure $mb ndiff] mb_x1 mb_y1 mb_x2 mb_y2
lassign [measure $mb polycont] - mb_gy1 - mb_gy2
lassign [measure $pd pdiff] pd_x1 pd_y1 pd_x2 pd_y2
lassign [measure $pd polycont] - pd_gy1 - pd_gy2
lassign [measure $rs xpolycontact] - rs_y1 - rs_y2
lassign [measure $rs ppolyres] - rs_body1 - rs_body2
lassign [measure $cs mimcap] cap_x1 cap_y1 cap_x2 cap_y2
lassign [measure $cs metal3] plate_x1 plate_y1 plate_x2 plate_y2

# ntap of draw.tcl, standing
proc ntap_column {x y1 y2} {
    rect nsubdiff [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect locali [expr {$x - 0.17}] [expr {$y1 + 0.05}] [expr {$x + 0.17}] [expr {$y2 - 0.05}]
    rect nsubdiffcont [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    vwire metal1 $x $y1 $y2 0.4
}

load gdrv

# row plan (um), in the frame of the first MIM unit. Every device lies wholly under that
# unit's mimcap, which must not cross diffusion, poly, li or metal1.
set TAP_Y [expr {$cap_y1 + 1.4}]
set X_LEFT [expr {$cap_x1 + 0.5}]
set X_VSS [expr {$X_LEFT + 0.5}]
set X_RS [expr {$X_LEFT + 1.7 + 1.5 * [size RS dummies]}]
set X_NS [expr {$X_RS + 1.5 * [size RS dummies] + 1.5}]
set X_MB [expr {$X_NS + 1.5}]
set X_MD [expr {$X_MB + $mb_x2 + 1.7 - $md_x1}]
set X_PG [expr {$X_MD + 1.5}]
set X_PD [expr {$X_MD + 3.8 - $pd_x1}]
set X_VSTORE [expr {$X_PD + $pd_x2 + 0.7}]
set Y_BAR [expr {$cap_y1 - 2.4}]
set Y_PORT [expr {$Y_BAR - 1.2}]

# RS and its dummies, bottom ends on the VSS tap row
set rs_oy [expr {$TAP_Y + 1.0 - $rs_y1}]
set rs_top [expr {$rs_oy + ($rs_body2 + $rs_y2) / 2.0}]
set rs_bottom [expr {$rs_oy + ($rs_y1 + $rs_body1) / 2.0}]
for {set k -[size RS dummies]} {$k <= [size RS dummies]} {incr k} {
    set x [expr {$X_RS + 1.5 * $k}]
    place $rs $x $rs_oy
    set end [expr {$k == 0 ? $rs_bottom : $rs_top}]
    vwire metal1 $x $TAP_Y $end 0.59
}

# MB: drain on the left strip, source strip bent round the gate contact to the tap row
set mb_oy [expr {$TAP_Y + 1.4 - $mb_y1}]
place $mb [expr {$X_MB - ($mb_x1 + $mb_x2) / 2.0}] $mb_oy
set mb_gate [expr {$mb_oy + ($mb_gy1 + $mb_gy2) / 2.0}]
set mb_bottom [expr {$mb_oy + $mb_y1}]
set mb_mid [expr {$mb_oy + ($mb_y1 + $mb_y2) / 2.0}]
set mb_left [expr {$X_MB + $mb_x1 - ($mb_x1 + $mb_x2) / 2.0 + 0.145}]
set mb_right [expr {$X_MB + $mb_x2 - ($mb_x1 + $mb_x2) / 2.0 - 0.145}]
rect metal1 [expr {$mb_right - 0.115}] $mb_bottom [expr {$X_MB + 0.75}] [expr {$mb_bottom + 0.3}]
vwire metal1 [expr {$X_MB + 0.6}] $TAP_Y [expr {$mb_bottom + 0.3}] 0.3

# MMD: source on the left strip, drain on the right, gate contact below
set md_oy [expr {$TAP_Y + 1.4 - $md_y1}]
place $md [expr {$X_MD - ($md_x1 + $md_x2) / 2.0}] $md_oy
set md_gate [expr {$md_oy + ($md_gy1 + $md_gy2) / 2.0}]
set md_top [expr {$md_oy + $md_y2}]
set md_left [expr {$X_MD + $md_x1 - ($md_x1 + $md_x2) / 2.0 + 0.145}]
set md_right [expr {$X_MD + $md_x2 - ($md_x1 + $md_x2) / 2.0 - 0.145}]
ptap $X_LEFT [expr {$X_MD + 1.0}] $TAP_Y

# MPD in its own n-well, strips alternating VSTORE and PG from the left. VSTORE strips run
# down to the tap row, PG strips join the gate bar above on metal2. The tap also stands
# beside the whole device, so that no p-diffusion is 15 um or more from it (LU.3).
set pd_oy [expr {$TAP_Y + 1.0 - $pd_y1}]
place $pd $X_PD $pd_oy
set pd_gate [expr {$pd_oy + ($pd_gy1 + $pd_gy2) / 2.0}]
set pd_mid [expr {$pd_oy + ($pd_y1 + $pd_y2) / 2.0}]
set fingers [size MPD units]
if {$fingers % 2 == 0} { error "MPD needs an odd number of units to end on a PG strip" }
set strip_pitch [expr {($pd_x2 - $pd_x1 - 0.29) / $fingers}]
set pd_strips {}
for {set k 0} {$k <= $fingers} {incr k} {
    lappend pd_strips [expr {$X_PD + $pd_x1 + 0.145 + $k * $strip_pitch}]
}
set pd_last [lindex $pd_strips end]
hwire metal1 [expr {$X_PD + $pd_x1 + 0.145 + $strip_pitch / 2.0}] [expr {$pd_last + 0.16}] $pd_gate 0.23
via1 $pd_last $pd_gate
for {set k 0} {$k <= $fingers} {incr k} {
    set x [lindex $pd_strips $k]
    if {$k % 2 == 0} {
        vwire metal1 $x $TAP_Y [expr {$pd_oy + $pd_y1}] 0.23
    } else {
        via1 $x $pd_mid
    }
}
vwire metal2 $pd_last $pd_mid $pd_gate 0.32
ntap [expr {$X_PD + $pd_x1 - 0.3}] [expr {$X_VSTORE + 0.25}] $TAP_Y
ntap_column $X_VSTORE [expr {$TAP_Y - 0.25}] [expr {$pd_oy + $pd_y2}]
rect nwell [expr {$X_PD + $pd_x1 - 0.6}] [expr {$TAP_Y - 0.55}] [expr {$X_VSTORE + 0.8}] \
    [expr {$pd_gate + 0.5}]

set devices_top [expr {max($rs_oy + $rs_y2, $md_top, $pd_gate + 0.5)}]
if {$devices_top > $cap_y2 - 0.3 || $X_VSTORE + 0.8 > $cap_x2 - 0.3} {
    error "the devices reach beyond the first MIM unit ($devices_top um high)"
}

# NS: RS top end, MB drain and MMD source to the MIM top plates
set ns_top [expr {max($rs_top, $md_top - 0.4)}]
via1 $X_RS $rs_top
hwire metal2 $X_RS $X_NS $rs_top 0.32
via1 $mb_left $mb_mid
hwire metal2 $mb_left $X_NS $mb_mid 0.32
via1 $md_left [expr {$md_top - 0.4}]
hwire metal2 $md_left $X_NS [expr {$md_top - 0.4}] 0.32
vwire metal2 $X_NS $ns_top $Y_BAR 0.32
via2 $X_NS $Y_BAR
via3 $X_NS $Y_BAR

# PG: MMD drain to the diode strips, and down to its port
if {$pd_mid < $md_oy + $md_y1 + 0.3 || $pd_mid > $md_top - 0.8} {
    error "the middle of MPD ($pd_mid um) is not beside the drain of MMD"
}
via1 $md_right $pd_mid
hwire metal2 $md_right $pd_last $pd_mid 0.32
vwire metal2 $X_PG $pd_mid $Y_PORT 0.32

# EAO and SU from the gate contacts
foreach {x gate} [list $X_MD $md_gate $X_MB $mb_gate] {
    vwire metal1 $x $gate [expr {$gate - 0.6}] 0.29
    via1 $x [expr {$gate - 0.6}]
    vwire metal2 $x [expr {$gate - 0.6}] $Y_PORT 0.32
}

# VSTORE and VSS from their tap rows
via1 $X_VSTORE $TAP_Y
vwire metal2 $X_VSTORE $TAP_Y $Y_PORT 0.32
via1 $X_VSS $TAP_Y
vwire metal2 $X_VSS $TAP_Y $Y_PORT 0.32

# CS: units abutted on their metal3 in each row, and the rows joined into one bottom plate
# (VSS). Metal4 bars take the top plates of each column down to the NS bar below the array.
set pitch_x [expr {$plate_x2 - $plate_x1}]
set pitch_y [expr {$cap_y2 - $cap_y1 + 1.2}]
set units [size CS units]
set columns [size CS columns]
set rows [expr {($units + $columns - 1) / $columns}]
set bar_x {}
for {set r 0} {$r < $rows} {incr r} {
    set count [expr {min($columns, $units - $r * $columns)}]
    set above [expr {$r < $rows - 1 ? $pitch_y - ($plate_y2 - $plate_y1) : 0}]
    rect metal3 $plate_x1 [expr {$r * $pitch_y + $plate_y1}] \
        [expr {($count - 1) * $pitch_x + $plate_x2}] [expr {$r * $pitch_y + $plate_y2 + $above}]
    for {set c 0} {$c < $count} {incr c} {
        place $cs [expr {$c * $pitch_x}] [expr {$r * $pitch_y}]
        dict set column_top $c $r
    }
}
dict for {c r} $column_top {
    set x [expr {$c * $pitch_x + ($cap_x1 + $cap_x2) / 2.0}]
    vwire metal4 $x [expr {$Y_BAR - 0.4}] [expr {$r * $pitch_y}] 2.0
    lappend bar_x $x
}
hwire metal4 [expr {$X_NS - 0.25}] [expr {[lindex $bar_x end] + 1.0}] $Y_BAR 0.8

# bottom plate to VSS, below the first unit
rect metal3 $plate_x1 [expr {$cap_y1 - 1.2}] [expr {$X_VSS + 0.6}] $plate_y1
via2 $X_VSS [expr {$cap_y1 - 0.8}]

# ports, in the schematic's order
label_port VSTORE metal2 $X_VSTORE [expr {$Y_PORT + 0.1}] 1
label_port VSS metal2 $X_VSS [expr {$Y_PORT + 0.1}] 2
label_port EAO metal2 $X_MD [expr {$Y_PORT + 0.1}] 3
label_port PG metal2 $X_PG [expr {$Y_PORT + 0.1}] 4
label_port SU metal2 $X_MB [expr {$Y_PORT + 0.1}] 5
box_um [expr {$X_NS - 0.1}] [expr {$rs_top - 0.1}] [expr {$X_NS + 0.1}] [expr {$rs_top + 0.1}]
label NS c metal2

select top cell
writeall force gdrv $md $mb $pd $rs $cs
gds write gdrv.gds
quit -noprompt
