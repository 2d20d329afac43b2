# az_core drawn from the kit's device generators
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/az_core.tcl

# device sizes, as in xschem/az_core.sch: total width, length, fingers
array set size {
    M1  {nfet_01v8 220.8 4.15 48}
    M2  {nfet_01v8 220.8 4.15 48}
    M3  {nfet_01v8 64   2    32}
    M4  {pfet_01v8 88   2    22}
    M5  {pfet_01v8 88   2    22}
    M17 {pfet_01v8 88   2    22}
    M18 {pfet_01v8 88   2    22}
    M6  {pfet_01v8 16   1    4}
    M7  {pfet_01v8 16   1    4}
    M8  {nfet_01v8 8    1    4}
    M9  {nfet_01v8 8    1    4}
    M10 {nfet_01v8 16   8    2}
    M11 {nfet_01v8 16   8    2}
    M12 {pfet_01v8 360  0.5  36}
    M13 {pfet_01v8 360  0.5  36}
    M14 {pfet_01v8 13   2    4}
    M15 {nfet_01v8 0.5  0.15 1}
    M16 {nfet_01v8 0.5  0.15 1}
    M19 {nfet_01v8 0.5  0.15 1}
    M20 {nfet_01v8 0.5  0.15 1}
}

# hold capacitor array: unit size, active columns and rows, one ring of dummy units
set unit_w 30
set unit_l 30
set active_columns 16
set active_rows 7

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
set out [file join [file dirname $here] build layout]
file mkdir $out
foreach old [glob -nocomplain -directory $out *.mag] {file delete $old}
cd $out

proc finger_width {name} {
    global size
    lassign $size($name) device total length fingers
    return [expr {double($total) / $fingers}]
}

proc generated {name} {
    global size
    lassign $size($name) device total length fingers
    return [mos_cell $device [finger_width $name] $length $fingers]
}

proc pair_cells {name} {
    global size
    lassign $size($name) device total length fingers
    if {$fingers % 2} {error "$name needs an even finger count to share its drains"}
    return [finger_cells $device [finger_width $name] $length]
}

# common-centroid order of two devices in drain-sharing finger pairs,
# a b b a a b b a ..., mirrored on alternate rows, with an end dummy each side
proc centroid_rows {units rows} {
    set per_row [expr {2 * $units / $rows}]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set pattern dummy
        for {set i 0} {$i < $per_row} {incr i} {
            set owner [expr {(($i + 1) / 2 + $row) % 2 ? "b" : "a"}]
            lappend pattern $owner $owner
        }
        lappend pattern dummy
        lappend result $pattern
    }
    return $result
}

# matched devices take the cell of their partner, so their rows must agree
foreach {name twins} {M1 {M2} M4 {M5 M17 M18} M6 {M7} M8 {M9} M10 {M11} M12 {M13} M15 {M16 M19 M20}} {
    foreach twin $twins {
        if {$size($twin) ne $size($name)} {error "$twin must be drawn as $name: $size($twin) against $size($name)"}
    }
}

# device cells
set primary [pair_cells M1]
set auxiliary [pair_cells M12]
foreach name {M3 M4 M6 M8 M10 M14 M15} {set cell($name) [generated $name]}
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit_w l $unit_l]
set top_plate [layer_box $unit mimcapcontact]
set plate_edge [layer_box $unit m3]
set stripe [layer_box $unit via3]

load az_core

# the sums run north from the auxiliary pair on the ring sides between M8 and M10, M9 and M11
set sum_ref_x [expr {[dict get $cell(M3) ring_x] + 2 * [dict get $cell(M8) ring_x] + 0.6}]
set sum_out_x [expr {-$sum_ref_x}]

# capacitor array
set columns [expr {$active_columns + 2}]
set rows [expr {$active_rows + 2}]
set pitch_x [expr {[lindex $plate_edge 2] - [lindex $plate_edge 0]}]
set pitch_y $pitch_x
set half_plate [lindex $plate_edge 3]
set plate_x [expr {([lindex $top_plate 0] + [lindex $top_plate 2]) / 2.0}]
set stripe_x1 [expr {[lindex $stripe 0] - 0.08}]
set stripe_x2 [expr {[lindex $stripe 2] + 0.08}]
set stripe_y [expr {[lindex $stripe 3] + 0.08}]
proc unit_x {i} {
    global pitch_x columns
    return [expr {($i - ($columns - 1) / 2.0) * $pitch_x}]
}
proc unit_y {j} {
    global pitch_y
    return [expr {$j * $pitch_y}]
}
proc owner {i} {
    set k [expr {$i - 1}]
    return [expr {(($k + 1) / 2) % 2 ? "cmr" : "cm"}]
}
set array_x1 [expr {[unit_x 0] - $pitch_x / 2.0}]
set array_x2 [expr {[unit_x [expr {$columns - 1}]] + $pitch_x / 2.0}]
set array_y1 [expr {-$half_plate}]
set array_y2 [expr {[unit_y [expr {$rows - 1}]] + $half_plate}]

set index(cm) 0
set index(cmr) 0
for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        set x [unit_x $i]
        set y [unit_y $j]
        set dummy [expr {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1}]
        if {$dummy} {
            place $unit Cring_${i}_$j $x $y
            # dummy top plate strapped to its own bottom-plate stripe
            rect m4 [expr {$x + [lindex $top_plate 2] - 0.5}] [expr {$y - 5}] [expr {$x + $stripe_x1 + 0.1}] [expr {$y + 5}]
        } else {
            set net [owner $i]
            if {$net == "cm"} {set name Chold} else {set name Cdummy}
            place $unit $name\[$index($net)\] $x $y
            incr index($net)
            via via4 [expr {$x + $plate_x}] $y 1.6 1.6
        }
    }
}

# bottom plates joined across the row gaps in metal3, stripes in metal4
for {set j 0} {$j < $rows - 1} {incr j} {
    set y1 [expr {[unit_y $j] + $half_plate}]
    set y2 [expr {[unit_y [expr {$j + 1}]] - $half_plate}]
    rect m3 $array_x1 $y1 $array_x2 $y2
    for {set i 0} {$i < $columns} {incr i} {
        set x [unit_x $i]
        rect m4 [expr {$x + $stripe_x1}] [expr {[unit_y $j] + $stripe_y}] \
            [expr {$x + $stripe_x2}] [expr {[unit_y [expr {$j + 1}]] - $stripe_y}]
    }
}

# hold buses north of the array: cm columns step down to metal4 and pass
# under the cmr bus in metal5, then join on the cm bus in metal4
set strap_from [unit_y 1]
set cm_step [expr {$array_y2 + 1.6}]
set cmr_bus_y1 [expr {$cm_step + 0.92 + 1.7}]
set cmr_bus_y2 [expr {$cmr_bus_y1 + 2.0}]
set cm_bus_y1 [expr {$cmr_bus_y2 + 0.7}]
set cm_bus_y2 [expr {$cm_bus_y1 + 2.0}]
set last(cm) 0
set last(cmr) 0
for {set i 1} {$i <= $active_columns} {incr i} {
    set x [expr {[unit_x $i] + $plate_x}]
    set net [owner $i]
    set last($net) $x
    if {$net == "cm"} {
        vwire m5 $x $strap_from [expr {$cm_step + 0.8}] 1.6
        via via4 $x $cm_step 1.6 1.6
        vwire m4 $x [expr {$cm_step - 0.8}] $cm_bus_y2 1.6
    } else {
        vwire m5 $x $strap_from $cmr_bus_y2 1.6
    }
}

# switches: S3, the preset of cm, the preset of cmr and S3', mirrored in pairs
set switch_x [expr {$array_x1 + 24}]
set switch_y [expr {$cm_bus_y2 + 6}]
set ring_step [expr {2 * [dict get $cell(M15) ring_x]}]
set s3 [mos_place $cell(M15) M15 $switch_x $switch_y]
set preset_cm [mos_place $cell(M15) M19 [expr {$switch_x + $ring_step}] $switch_y 1]
set preset_cmr [mos_place $cell(M15) M20 [expr {$switch_x + 2 * $ring_step}] $switch_y]
set s3_dummy [mos_place $cell(M15) M16 [expr {$switch_x + 3 * $ring_step}] $switch_y 1]
set switch_cy [dict get $s3 cy]

# hold sides of the switches
set cm_a [lindex [dict get $s3 sources] 0]
set cm_b [lindex [dict get $preset_cm sources] 0]
set cmr_a [lindex [dict get $preset_cmr sources] 0]
set cmr_b [lindex [dict get $s3_dummy sources] 0]
foreach x [list $cm_a $cm_b $cmr_a $cmr_b] {column_via $x $switch_cy}
hwire m2 $cm_a $cm_b $switch_cy 0.26
hwire m2 $cmr_a $cmr_b $switch_cy 0.26
set cm_drop [expr {($cm_a + $cm_b) / 2.0}]
set cmr_drop [expr {($cmr_a + $cmr_b) / 2.0}]
via via2 $cm_drop $switch_cy
vwire m3 $cm_drop [expr {$cm_bus_y1 + 1.0}] $switch_cy 0.4
via via3 $cm_drop [expr {$cm_bus_y1 + 1.0}]
hwire m4 $cm_drop $last(cm) [expr {($cm_bus_y1 + $cm_bus_y2) / 2.0}] 2.0
via via2 $cmr_drop $switch_cy
vwire m3 $cmr_drop [expr {$cmr_bus_y1 + 1.0}] $switch_cy 0.4
via via3 $cmr_drop [expr {$cmr_bus_y1 + 1.0}]
via via4 $cmr_drop [expr {$cmr_bus_y1 + 1.0}] 1.6 1.6
rect m4 [expr {$cmr_drop - 0.8}] $cmr_bus_y1 [expr {$cmr_drop + 0.8}] $cmr_bus_y2
hwire m5 [expr {$cmr_drop - 0.8}] $last(cmr) [expr {($cmr_bus_y1 + $cmr_bus_y2) / 2.0}] 2.0

# nout and vhold; vhold of the far switch returns under the row in metal4
set nout_x [lindex [dict get $s3 drains] 0]
column_via $nout_x $switch_cy
hwire m2 [expr {$array_x1 + 0.5}] $nout_x $switch_cy 0.26
set vhold_a [lindex [dict get $preset_cm drains] 0]
set vhold_b [lindex [dict get $preset_cmr drains] 0]
set vhold_c [lindex [dict get $s3_dummy drains] 0]
foreach x [list $vhold_a $vhold_b $vhold_c] {column_via $x $switch_cy}
hwire m2 $vhold_a $vhold_b $switch_cy 0.26
set vhold_mid [expr {($vhold_a + $vhold_b) / 2.0}]
set vhold_end [expr {$vhold_c + 1.2}]
set vhold_y [expr {$switch_cy - 2.2}]
hwire m2 $vhold_c $vhold_end $switch_cy 0.26
stack $vhold_end $switch_cy m2 m3
vwire m3 $vhold_end $vhold_y $switch_cy 0.4
stack $vhold_mid $switch_cy m2 m3
vwire m3 $vhold_mid $vhold_y $switch_cy 0.4
stack $vhold_mid $vhold_y m3 m4
stack $vhold_end $vhold_y m3 m4
hwire m4 $vhold_mid [expr {$vhold_end + 3}] $vhold_y 0.6

# gates: p2 in metal2 up from each of S3 and S3', preset in metal3 up the middle of the row, then both west
# to the edge 12 um clear of nout, beyond the extraction's 8 um halo, and 4 um apart
set preset_y [expr {[dict get $s3 pad_y] + 2.4}]
set clock_x $vhold_mid
set clock_y [expr {$switch_cy + 12}]
set preset_track [expr {$clock_y + 4}]

# the p2 vias stand off the gate pads towards the hold side, since the pad of S3 already lies beside its
# drain on nout; S3' mirrors it so that cm and cmr see the same p2
set p2_offset 0.3
foreach placed [list $s3 $s3_dummy] sign {1 -1} {
    set pad [dict get $placed x]
    set x [expr {$pad + $sign * $p2_offset}]
    hwire m1 $pad $x [dict get $placed pad_y] 0.23
    via via1 $x [expr {[dict get $placed pad_y] + 0.03}]
    path m2 0.26 $x [dict get $placed pad_y] $x $clock_y
    set riser($sign) $x
}
path m2 0.3 $riser(-1) $clock_y [expr {$array_x1 + 0.65}] $clock_y
foreach placed [list $preset_cm $preset_cmr] {
    set x [dict get $placed x]
    via via1 $x [expr {[dict get $placed pad_y] + 0.03}]
    via via2 $x [expr {[dict get $placed pad_y] + 0.03}]
    path m3 0.3 $x [dict get $placed pad_y] $x $preset_y
}
path m3 0.3 [dict get $preset_cm x] $preset_y [dict get $preset_cmr x] $preset_y
path m3 0.3 $clock_x $preset_y $clock_x $preset_track [expr {$array_x1 + 0.65}] $preset_track

# switch rings to the array's bottom plates
set switch_tie [dict get $s3 ring_x1]
stack $switch_tie [expr {$switch_cy - 0.5}] m1 m3
vwire m3 $switch_tie [expr {$array_y2 - 2}] [expr {$switch_cy - 0.5}] 0.4

# nout leaves west in metal2 between vss lines in metal2, under a vss plate in metal3 that joins the tie
# of the switch rings
set shield_x2 [expr {$switch_tie + 0.2}]
foreach offset {-0.6 0.6} {
    set y [expr {$switch_cy + $offset}]
    hwire m2 [expr {$array_x1 + 0.5}] [expr {$switch_tie - 0.4}] $y 0.3
    for {set x [expr {$array_x1 + 2}]} {$x < $switch_tie - 1} {set x [expr {$x + 4}]} {
        via via2 $x $y 0 0
    }
}
hwire m3 [expr {$array_x1 + 0.5}] $shield_x2 $switch_cy 1.8

# auxiliary pair, common-centroid in its own well on aux_source
lassign $size(M12) device total length fingers
set aux_pattern [lindex [centroid_rows [expr {$fingers / 2}] 1] 0]
set aux_w [finger_width M12]
set aux_length [expr {0.29 + [llength $aux_pattern] * ($length + 0.29)}]
set aux_x0 [expr {-$aux_length / 2.0}]
set aux_y [expr {$cm_bus_y2 + 8.5}]
set aux [finger_array $auxiliary $aux_pattern {a} $aux_x0 $aux_y X12]
set aux_pitch [dict get $aux pitch]
proc finger_x {array k} {
    return [expr {[dict get $array x1] + 0.29 + [dict get $array pitch] * ($k + 0.5) - 0.145}]
}
set bus_sum_out [expr {$aux_y + 1.5}]
set bus_sum_ref [expr {$aux_y - 1.5}]
foreach column [dict get $aux columns] {
    lassign $column x net
    switch $net {
        a {column_via $x $bus_sum_out}
        b {column_via $x $bus_sum_ref}
        source {column_via $x $aux_y}
    }
}
set aux_ring_x1 [expr {[dict get $aux x1] - 1.7}]
set aux_ring_x2 [expr {[dict get $aux x2] + 1.7}]
set aux_ring_y1 [expr {[dict get $aux gate_bottom] - 1.3}]
set aux_ring_y2 [expr {[dict get $aux gate_top] + 1.3}]
tap_ring n $aux_ring_x1 $aux_ring_y1 $aux_ring_x2 $aux_ring_y2 0.5
rect nwell [expr {$aux_ring_x1 - 0.2}] [expr {$aux_ring_y1 - 0.2}] [expr {$aux_ring_x2 + 0.2}] [expr {$aux_ring_y2 + 0.2}]

# gate straps: a fingers at the top on cm, b fingers at the bottom on cmr
set first_a [lsearch $aux_pattern a]
set last_a [lsearch -all $aux_pattern a]
set last_a [lindex $last_a end]
set first_b [lsearch $aux_pattern b]
set last_b [lindex [lsearch -all $aux_pattern b] end]
hwire m1 [expr {[finger_x $aux $first_a] - $length / 2.0}] [expr {[finger_x $aux $last_a] + $length / 2.0}] [dict get $aux gate_top] 0.23
hwire m1 [expr {[finger_x $aux $first_b] - $length / 2.0}] [expr {[finger_x $aux $last_b] + $length / 2.0}] [dict get $aux gate_bottom] 0.23
set aux_cm_x [finger_x $aux $first_a]
set aux_cmr_x [finger_x $aux $last_b]
stack $aux_cm_x [dict get $aux gate_top] m1 m3
vwire m3 $aux_cm_x [expr {$cm_bus_y1 + 1.0}] [dict get $aux gate_top] 0.4
via via3 $aux_cm_x [expr {$cm_bus_y1 + 1.0}]
stack $aux_cmr_x [dict get $aux gate_bottom] m1 m3
vwire m3 $aux_cmr_x [expr {$cmr_bus_y1 + 1.0}] [dict get $aux gate_bottom] 0.4
via via3 $aux_cmr_x [expr {$cmr_bus_y1 + 1.0}]
via via4 $aux_cmr_x [expr {$cmr_bus_y1 + 1.0}] 1.6 1.6
rect m4 [expr {$aux_cmr_x - 0.8}] $cmr_bus_y1 [expr {$aux_cmr_x + 0.8}] $cmr_bus_y2

# end dummies: gate, drain and source on aux_source
foreach k [list 0 [expr {[llength $aux_pattern] - 1}]] {
    set x [finger_x $aux $k]
    if {$k == 0} {set outer [expr {[dict get $aux x1] + 0.145}]} else {set outer [expr {[dict get $aux x2] - 0.145}]}
    hwire m1 $outer $x [dict get $aux gate_top] 0.23
    vwire m1 $outer $aux_y [dict get $aux gate_top] 0.23
}

# auxiliary tail M14 east of the pair in a well of its own
set m14_x [expr {max($aux_ring_x2, $sum_ref_x) + 5.0 + [dict get $cell(M14) ring_x]}]
set m14_y [expr {$aux_y - 0.8 - [dict get $cell(M14) centre]}]
set tail_aux [mos_place $cell(M14) M14 $m14_x $m14_y]
set vdd_aux_x [expr {[dict get $tail_aux ring_x2] + 2.5}]
mos_bus $tail_aux drains 0.8 $aux_ring_x1 ""
set m14_vdd_y [mos_bus $tail_aux sources -0.8 [dict get $tail_aux ring_x1] $vdd_aux_x]
foreach x [list $aux_ring_x1 $aux_ring_x2] {via via1 [expr {$x + ($x < 0 ? 0.25 : -0.25)}] $aux_y}
foreach x [list [dict get $tail_aux ring_x1] [dict get $tail_aux ring_x2]] {via via1 $x $m14_vdd_y}
hwire m2 $sum_out_x [dict get $aux x2] $bus_sum_out 0.3
hwire m2 [dict get $aux x1] $sum_ref_x $bus_sum_ref 0.3
hwire m2 [dict get $aux x1] [dict get $aux x2] $aux_y 0.3
mos_gate $tail_aux [dict get $tail_aux x]

# primary pair, two common-centroid rows in one p-tap ring
lassign $size(M1) device total length fingers
set pair_rows [centroid_rows [expr {$fingers / 2}] 2]
set pair_w [finger_width M1]
set pair_reach [expr {[dict get $primary reach]}]
set pair_length [expr {0.29 + [llength [lindex $pair_rows 0]] * ($length + 0.29)}]
set pair_x0 [expr {-$pair_length / 2.0}]
set row_pitch [expr {2 * $pair_reach + 2.0}]
set pair_y2 [expr {$aux_ring_y2 + 6 + $pair_reach}]
set pair_y1 [expr {$pair_y2 + $row_pitch}]
set fold_out_x [expr {$pair_x0 - 1.0}]
set fold_ref_x [expr {-$fold_out_x}]
set inp_x [expr {$pair_x0 - 2.5}]
set inn_x [expr {-$inp_x}]
set row 0
foreach pattern $pair_rows y [list $pair_y1 $pair_y2] {
    set fingers_drawn [finger_array $primary $pattern {a} $pair_x0 $y X1_$row]
    set bus(a) [expr {$y + $pair_w * 0.3}]
    set bus(b) [expr {$y - $pair_w * 0.3}]
    set bus(source) $y
    foreach column [dict get $fingers_drawn columns] {
        lassign $column x net
        column_via $x $bus($net)
    }
    hwire m2 $fold_out_x [dict get $fingers_drawn x2] $bus(a) 0.4
    hwire m2 [dict get $fingers_drawn x1] $fold_ref_x $bus(b) 0.4
    hwire m2 [dict get $fingers_drawn x1] [dict get $fingers_drawn x2] $bus(source) 0.4
    via via2 $fold_out_x $bus(a)
    via via2 $fold_ref_x $bus(b)
    via via2 0 $bus(source)
    set tail_y($row) $bus(source)
    set first_a [lsearch $pattern a]
    set last_a [lindex [lsearch -all $pattern a] end]
    set first_b [lsearch $pattern b]
    set last_b [lindex [lsearch -all $pattern b] end]
    set top [dict get $fingers_drawn gate_top]
    set bottom [dict get $fingers_drawn gate_bottom]
    hwire m1 [expr {[finger_x $fingers_drawn $first_a] - $length / 2.0}] [expr {[finger_x $fingers_drawn $last_a] + $length / 2.0}] $top 0.23
    hwire m1 [expr {[finger_x $fingers_drawn $first_b] - $length / 2.0}] [expr {[finger_x $fingers_drawn $last_b] + $length / 2.0}] $bottom 0.23
    set x [finger_x $fingers_drawn $first_a]
    via via1 $x [expr {$top + 0.03}]
    hwire m2 $inp_x $x [expr {$top + 0.03}] 0.3
    stack $inp_x [expr {$top + 0.03}] m2 m3
    set x [finger_x $fingers_drawn $last_b]
    via via1 $x [expr {$bottom - 0.03}]
    hwire m2 $x $inn_x [expr {$bottom - 0.03}] 0.3
    stack $inn_x [expr {$bottom - 0.03}] m2 m3
    set gate_top($row) $top
    set gate_bottom($row) $bottom
    # end dummies on tail
    foreach k [list 0 [expr {[llength $pattern] - 1}]] {
        set x [finger_x $fingers_drawn $k]
        if {$k == 0} {set outer [expr {$pair_x0 + 0.145}]} else {set outer [expr {[dict get $fingers_drawn x2] - 0.145}]}
        hwire m1 $outer $x $top 0.23
        vwire m1 $outer $y $top 0.23
    }
    set pair_x2 [dict get $fingers_drawn x2]
    incr row
}
vwire m3 $inp_x [expr {$gate_top(1) + 0.03}] [expr {$gate_top(0) + 0.03}] 0.4
vwire m3 $inn_x [expr {$gate_bottom(1) - 0.03}] [expr {$gate_bottom(0) - 0.03}] 0.4
set pair_ring_x1 [expr {$pair_x0 - 4.5}]
set pair_ring_x2 [expr {$pair_x2 + 4.5}]
set pair_ring_y1 [expr {$gate_bottom(1) - 1.5}]
set pair_ring_y2 [expr {$gate_top(0) + 1.5}]
tap_ring p $pair_ring_x1 $pair_ring_y1 $pair_ring_x2 $pair_ring_y2 0.5

# cascodes, mirror and tail: M10 M8 M3 M9 M11 with shared ring sides
set n_y [expr {$pair_ring_y2 + [dict get $cell(M10) ring_y] + 0.8}]
set step_3_8 [expr {[dict get $cell(M3) ring_x] + [dict get $cell(M8) ring_x]}]
set step_8_10 [expr {[dict get $cell(M8) ring_x] + [dict get $cell(M10) ring_x] + 1.2}]
set tail [mos_place $cell(M3) M3 0 $n_y]
set cascode_out [mos_place $cell(M8) M8 [expr {-$step_3_8}] $n_y]
set cascode_ref [mos_place $cell(M8) M9 $step_3_8 $n_y 1]
set mirror_out [mos_place $cell(M10) M10 [expr {-$step_3_8 - $step_8_10}] $n_y]
set mirror_ref [mos_place $cell(M10) M11 [expr {$step_3_8 + $step_8_10}] $n_y 1]

# the rings of M3 (shared with M8 and M9), M10 and M11 reach the pair ring in metal1
foreach placed [list $tail $mirror_out $mirror_ref] {
    foreach x [list [dict get $placed ring_x1] [dict get $placed ring_x2]] {
        vwire m1 $x [expr {$pair_ring_y2 - 0.3}] [expr {[dict get $placed ring_y1] + 0.4}] 0.23
    }
}

set tail_bus [mos_bus $tail drains -0.5]
mos_bus $tail sources 0.5 [dict get $tail ring_x1] [dict get $tail ring_x2]
foreach x [list [dict get $tail ring_x1] [dict get $tail ring_x2]] {via via1 $x [expr {[dict get $tail cy] + 0.5}]}
vwire m3 0 $tail_y(1) $tail_bus 0.4
via via2 0 $tail_bus

foreach mirror [list $mirror_out $mirror_ref] cascode [list $cascode_out $cascode_ref] trunk [list $sum_out_x $sum_ref_x] {
    mos_bus $mirror drains -0.5 $trunk $trunk
    set vss_y [mos_bus $mirror sources 2.5 [dict get $mirror ring_x1] [dict get $mirror ring_x2]]
    foreach x [list [dict get $mirror ring_x1] [dict get $mirror ring_x2]] {via via1 $x $vss_y}
    set sum_y [mos_bus $cascode sources -0.5 $trunk $trunk]
    via via2 $trunk $sum_y
}
set cascode_drain_y [expr {[dict get $cascode_out cy] + 0.5}]
mos_bus $cascode_out drains 0.5
mos_bus $cascode_ref drains 0.5
vwire m3 $sum_out_x $bus_sum_out $sum_y 0.4
vwire m3 $sum_ref_x $bus_sum_ref $sum_y 0.4
via via2 $sum_out_x $bus_sum_out
via via2 $sum_ref_x $bus_sum_ref

# routing tracks between the nmos and pmos rows
set track_vbnc [expr {[dict get $mirror_out ring_y2] + 1.0}]
set track_mirror [expr {$track_vbnc + 1.0}]
set track_o1 [expr {$track_mirror + 1.0}]

set vbn_x 3.0
mos_gate $tail $vbn_x
stack $vbn_x [expr {[dict get $tail pad_y] + 0.03}] m2 m3

foreach cascode [list $cascode_out $cascode_ref] sign {1 -1} {
    set x [expr {[dict get $cascode x] + 0.6 * $sign}]
    mos_gate $cascode $x
    vwire m2 $x [dict get $cascode pad_y] $track_vbnc 0.26
}
hwire m2 [expr {[dict get $cascode_out x] + 0.47}] [expr {[dict get $cascode_ref x] - 0.47}] $track_vbnc 0.3
set vbnc_x -6.0
stack $vbnc_x $track_vbnc m2 m3

foreach mirror [list $mirror_out $mirror_ref] {
    set x [dict get $mirror x]
    mos_gate $mirror $x
    vwire m2 $x [dict get $mirror pad_y] $track_mirror 0.26
}

set o1_low_x [expr {[dict get $cascode_out x] - 0.6}]
stack $o1_low_x $cascode_drain_y m2 m3
vwire m3 $o1_low_x $cascode_drain_y $track_o1 0.4
stack $o1_low_x $track_o1 m2 m3
set mirror_low_x [expr {[dict get $cascode_ref x] + 0.6}]
stack $mirror_low_x $cascode_drain_y m2 m3
vwire m3 $mirror_low_x $cascode_drain_y $track_mirror 0.4
stack $mirror_low_x $track_mirror m2 m3

# folding sources and pmos cascodes: M6 M4 M17 M18 M5 M7 with shared ring sides
set step_17 [dict get $cell(M4) ring_x]
set step_6 [dict get $cell(M6) ring_x]
set p_y [expr {$track_o1 + 1.0 + [dict get $cell(M4) ring_y]}]
set stack_out [mos_place $cell(M4) M17 [expr {-$step_17}] $p_y]
set stack_ref [mos_place $cell(M4) M18 $step_17 $p_y 1]
set fold_out [mos_place $cell(M4) M4 [expr {-3 * $step_17}] $p_y]
set fold_ref [mos_place $cell(M4) M5 [expr {3 * $step_17}] $p_y 1]
set cascode_p_out [mos_place $cell(M6) M6 [expr {-4 * $step_17 - $step_6}] $p_y]
set cascode_p_ref [mos_place $cell(M6) M7 [expr {4 * $step_17 + $step_6}] $p_y 1]

foreach upper [list $stack_out $stack_ref] lower [list $fold_out $fold_ref] cascode [list $cascode_p_out $cascode_p_ref] trunk [list $fold_out_x $fold_ref_x] {
    set vdd_y [mos_bus $upper sources 1.0 [dict get $upper ring_x1] [dict get $upper ring_x2]]
    foreach x [list [dict get $upper ring_x1] [dict get $upper ring_x2]] {via via1 $x $vdd_y}
    mos_bus $upper drains -1.0
    mos_bus $lower sources -1.0 [dict get $upper x] [dict get $upper x]
    mos_bus $lower drains 1.0
    set fold_y [mos_bus $cascode sources 1.0 $trunk $trunk]
    hwire m2 [dict get $lower x] [dict get $cascode x] $fold_y 0.3
    via via2 $trunk $fold_y
    set cascode_drain_y [mos_bus $cascode drains -1.0]
}
vwire m3 $fold_out_x $bus(a) $fold_y 0.4
vwire m3 $fold_ref_x $bus(b) $fold_y 0.4

set o1_high_x [expr {[dict get $cascode_p_out x] - 0.6}]
stack $o1_high_x $cascode_drain_y m2 m3
vwire m3 $o1_high_x $track_o1 $cascode_drain_y 0.4
stack $o1_high_x $track_o1 m2 m3
hwire m2 $o1_high_x $o1_low_x $track_o1 0.3
set mirror_high_x [expr {[dict get $cascode_p_ref x] + 0.6}]
stack $mirror_high_x $cascode_drain_y m2 m3
vwire m3 $mirror_high_x $track_mirror $cascode_drain_y 0.4
stack $mirror_high_x $track_mirror m2 m3
hwire m2 [dict get $mirror_out x] $mirror_high_x $track_mirror 0.3

# pmos gates: vbp across the four sources, vbpc to the cascodes above it
set vbp_y [expr {[dict get $stack_out pad_y] + 0.03}]
foreach placed [list $fold_out $stack_out $stack_ref $fold_ref] {mos_gate $placed [dict get $placed x]}
hwire m2 [dict get $fold_out x] [dict get $fold_ref x] $vbp_y 0.3
set track_vbpc [expr {$vbp_y + 1.2}]
foreach placed [list $cascode_p_out $cascode_p_ref] {
    set x [dict get $placed x]
    mos_gate $placed $x
    vwire m2 $x [dict get $placed pad_y] $track_vbpc 0.26
}
hwire m2 [dict get $cascode_p_out x] [dict get $cascode_p_ref x] $track_vbpc 0.3

# vdd across the top, to the stacked sources and down to M14 in metal4
set vdd_y [expr {$track_vbpc + 1.5}]
set core_x1 $array_x1
set core_x2 $array_x2
hwire m2 [dict get $cascode_p_out ring_x1] [dict get $cascode_p_ref ring_x2] $vdd_y 1.0
foreach placed [list $stack_out $stack_ref] {
    set x [dict get $placed x]
    set y [expr {[dict get $placed cy] + 1.0}]
    stack $x $y m2 m3
    vwire m3 $x $y $vdd_y 0.4
    stack $x $vdd_y m2 m3
}
stack $vdd_aux_x $vdd_y m2 m4
vwire m4 $vdd_aux_x $m14_vdd_y $vdd_y 1.0
stack $vdd_aux_x $m14_vdd_y m2 m4

# vbp down to M14
set vbp_x [dict get $tail_aux x]
stack $vbp_x $vbp_y m2 m3
vwire m3 $vbp_x [expr {[dict get $tail_aux pad_y] + 0.03}] $vbp_y 0.4
stack $vbp_x [expr {[dict get $tail_aux pad_y] + 0.03}] m2 m3

# bias risers to the top edge
set top_edge [expr {$vdd_y + 3.0}]
vwire m3 $vbn_x [expr {[dict get $tail pad_y] + 0.03}] $top_edge 0.4
vwire m3 $vbnc_x $track_vbnc $top_edge 0.4

# vss: the pair ring to the array's bottom plates on both sides
foreach x [list [expr {$pair_ring_x1 + 0.25}] [expr {$pair_ring_x2 - 0.25}]] {
    stack $x [expr {$pair_ring_y1 + 0.25}] m1 m3
    vwire m3 $x [expr {$array_y2 - 2}] [expr {$pair_ring_y1 + 0.25}] 1.0
}

# ports, in the order of the schematic
set vss_x [expr {$pair_ring_x1 + 0.25}]
pin vdd m2 [expr {[dict get $cascode_p_out ring_x1]}] [expr {$vdd_y - 0.5}] [expr {[dict get $cascode_p_out ring_x1] + 1}] [expr {$vdd_y + 0.5}] 1
pin vss m3 [expr {$vss_x - 0.5}] [expr {$array_y2 + 1}] [expr {$vss_x + 0.5}] [expr {$array_y2 + 2}] 2
pin inp m3 [expr {$inp_x - 0.2}] [expr {$gate_top(1)}] [expr {$inp_x + 0.2}] [expr {$gate_top(1) + 0.4}] 3
pin inn m3 [expr {$inn_x - 0.2}] [expr {$gate_bottom(0) - 0.4}] [expr {$inn_x + 0.2}] [expr {$gate_bottom(0)}] 4
pin vhold m4 [expr {$vhold_end + 2.4}] [expr {$vhold_y - 0.3}] [expr {$vhold_end + 3}] [expr {$vhold_y + 0.3}] 5
pin nout m2 [expr {$array_x1 + 0.5}] [expr {$switch_cy - 0.13}] [expr {$array_x1 + 0.9}] [expr {$switch_cy + 0.13}] 6
pin p2 m2 [expr {$array_x1 + 0.5}] [expr {$clock_y - 0.15}] [expr {$array_x1 + 0.9}] [expr {$clock_y + 0.15}] 7
pin preset m3 [expr {$array_x1 + 0.5}] [expr {$preset_track - 0.15}] [expr {$array_x1 + 0.9}] [expr {$preset_track + 0.15}] 8
pin vbp m2 [expr {[dict get $fold_out x] - 0.2}] [expr {$vbp_y - 0.15}] [expr {[dict get $fold_out x] + 0.2}] [expr {$vbp_y + 0.15}] 9
pin vbpc m2 [expr {[dict get $cascode_p_out x] - 0.2}] [expr {$track_vbpc - 0.15}] [expr {[dict get $cascode_p_out x] + 0.2}] [expr {$track_vbpc + 0.15}] 10
pin vbn m3 [expr {$vbn_x - 0.2}] [expr {$top_edge - 0.4}] [expr {$vbn_x + 0.2}] $top_edge 11
pin vbnc m3 [expr {$vbnc_x - 0.2}] [expr {$top_edge - 0.4}] [expr {$vbnc_x + 0.2}] $top_edge 12
pin o1 m2 [expr {$o1_high_x - 0.2}] [expr {$track_o1 - 0.15}] [expr {$o1_high_x + 0.2}] [expr {$track_o1 + 0.15}] 13

# hold nodes named for the benches' probes
rect m4 [expr {$cm_drop - 0.8}] $cm_bus_y1 [expr {$cm_drop + 0.8}] $cm_bus_y2
label cm c m4
rect m5 [expr {$cmr_drop - 0.8}] $cmr_bus_y1 [expr {$cmr_drop + 0.8}] $cmr_bus_y2
label cmr c m5

# save, then check the flattened copy with the full rules
select top cell
set extent {}
foreach value [box values] {lappend extent [magic::i2u $value]}
lassign $extent x1 y1 x2 y2
puts [format "az_core: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
writeall force
gds write az_core.gds

flatten az_core_flat
load az_core_flat
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc listall count total]
puts "az_core: drc(full) errors: $errors"
if {$errors != 0} {
    foreach {why boxes} [drc listall why] {
        set where {}
        foreach area [lrange $boxes 0 3] {
            set microns {}
            foreach value $area {lappend microns [magic::i2u $value]}
            lappend where $microns
        }
        puts "  $why: [llength $boxes] at [join $where {, }]"
    }
    exit 1
}
quit -noprompt
