# drawing helpers for the scripted layouts, in microns on the 5 nm grid

proc grid {x} {
    return [expr {round($x * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# a via centred on (x, y) with the kit's own enclosures
array set via_size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}

proc via {kind x y {width 0} {height 0}} {
    global via_size
    if {$width == 0} {set width $via_size($kind)}
    if {$height == 0} {set height $via_size($kind)}
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    set xa [grid [expr {$x - $hw}]]
    set ya [grid [expr {$y - $hh}]]
    set xb [grid [expr {$xa + $width}]]
    set yb [grid [expr {$ya + $height}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    sky130::${kind}_draw
}

# via stack from metal1 up to the named metal, with square landing pads
proc stack {x y from to} {
    set order {li m1 m2 m3 m4 m5}
    set cuts {mcon via1 via2 via3 via4}
    set pads {0.17 0.32 0.5 0.5 1.6}
    set first [lsearch $order $from]
    set last [lsearch $order $to]
    for {set i $first} {$i < $last} {incr i} {
        set cut [lindex $cuts $i]
        via $cut $x $y
        set pad [lindex $pads $i]
        set upper [lindex $order [expr {$i + 1}]]
        set half [expr {$pad / 2.0}]
        rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# via1 on a column of metal1, with both metals extended along the column
proc column_via {x y} {
    set xa [grid [expr {$x - 0.13}]]
    set xb [grid [expr {$xa + 0.26}]]
    set ya [grid [expr {$y - 0.13}]]
    set yb [grid [expr {$ya + 0.26}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint via1
    box values ${xa}um [expr {$ya - 0.05}]um ${xb}um [expr {$yb + 0.05}]um
    paint m1
    paint m2
}

# a Manhattan path through the given points, each segment running half a
# width past its ends so that corners close
proc path {layer width args} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc place {cell name x y {orientation ""}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um {*}$orientation
    identify $name
}

# a port on a drawn metal shape of the top cell
proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# substrate or well tap strip: diffusion, contacts, local interconnect and metal1
proc tap {kind x1 y1 x2 y2} {
    if {$kind == "p"} {
        set diff psd
        set cont psc
    } else {
        set diff nsd
        set cont nsc
    }
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect viali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

proc tap_ring {kind x1 y1 x2 y2 width} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $kind $x1 [expr {$y2 - $width}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + $width}] $y2
    tap $kind [expr {$x2 - $width}] $y1 $x2 $y2
}

# bounding box in microns of one layer of a cell; loads the cell, so call it
# before the top cell is loaded
proc layer_box {cell layer} {
    load $cell
    select top cell
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    set result {}
    foreach value $bbox {lappend result [magic::i2u $value]}
    return $result
}

# single-finger cells of the kit's generator for an interdigitated array, one
# with its gate contact at the top and one at the bottom, and where their
# channels and gate pads sit about the cell origin
proc finger_cells {device w l} {
    set gate [string range $device 0 3]
    set top [magic::gencell_makecell sky130::sky130_fd_pr__$device w $w l $l nf 1 guard 0 topc 1 botc 0]
    set bottom [magic::gencell_makecell sky130::sky130_fd_pr__$device w $w l $l nf 1 guard 0 topc 0 botc 1]
    set channel [layer_box $top $gate]
    set pad [layer_box $top pc]
    set centre [expr {([lindex $channel 1] + [lindex $channel 3]) / 2.0}]
    set reach [expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0 - $centre}]
    return [dict create device $device w $w l $l top $top bottom $bottom centre $centre reach $reach]
}

# interdigitated fingers from finger_cells
#
# pattern lists one owner per finger, "dummy" for an end dummy. Fingers of the
# owners in top_owners and the dummies take their gate contact at the top, the
# others at the bottom, so that each gate strap runs along one side only.
# Columns alternate source (odd) and drain (even), and the outer columns of the
# end dummies are sources, which leaves every dummy with drain and source
# shorted. x0 is the left edge of the diffusion, y0 its centre.
proc finger_array {cells pattern top_owners x0 y0 prefix} {
    set w [dict get $cells w]
    set l [dict get $cells l]
    set centre [dict get $cells centre]
    set pitch [expr {$l + 0.29}]
    set index 0
    foreach owner $pattern {
        set cx [expr {$x0 + 0.29 + $l / 2.0 + $index * $pitch}]
        if {$owner == "dummy" || [lsearch $top_owners $owner] >= 0} {
            place [dict get $cells top] ${prefix}_$index $cx [expr {$y0 - $centre}]
        } else {
            place [dict get $cells bottom] ${prefix}_$index $cx [expr {$y0 + $centre}]
        }
        incr index
    }
    set columns {}
    set count [llength $pattern]
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$x0 + 0.145 + $k * $pitch}]
        if {$k == 0 || $k == $count || $k % 2 == 1} {
            set net source
        } else {
            set left [lindex $pattern [expr {$k - 1}]]
            set right [lindex $pattern $k]
            if {$left != $right} {error "fingers $left and $right would share a drain"}
            set net $left
        }
        lappend columns [list $x $net]
    }
    set reach [dict get $cells reach]
    return [dict create columns $columns pitch $pitch fingers $count \
        x1 $x0 x2 [expr {$x0 + 0.29 + $count * $pitch}] \
        y1 [expr {$y0 - $w / 2.0}] y2 [expr {$y0 + $w / 2.0}] \
        gate_top [expr {$y0 + $reach}] gate_bottom [expr {$y0 - $reach}]]
}

# a multi-finger device of the kit's generator in its own guard ring, with
# metal1 on the ring's left and right sides and gate contacts at the top
proc mos_cell {device w l nf} {
    set gate [string range $device 0 3]
    if {$gate == "nfet"} {set ring psd} else {set ring nsd}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device w $w l $l nf $nf \
        guard 1 topc 1 botc 0 viagl 100 viagr 100]
    set channel [layer_box $cell $gate]
    set pad [layer_box $cell pc]
    set outer [layer_box $cell $ring]
    return [dict create cell $cell w $w l $l nf $nf \
        channel_x1 [lindex $channel 0] channel_x2 [lindex $channel 2] \
        centre [expr {([lindex $channel 1] + [lindex $channel 3]) / 2.0}] \
        pad_y [expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0}] \
        pad_x1 [lindex $pad 0] pad_x2 [lindex $pad 2] \
        ring_x [expr {[lindex $outer 2] - 0.085}] ring_y [expr {[lindex $outer 3] - 0.085}]]
}

# places a mos_cell with its origin at (x, y), mirrored left to right if flip
# is set, and returns its terminals in the parent's coordinates: the centre
# line of its channel, the source and drain columns (drain first, from the
# left of the unmirrored cell), the gate pad row and the ring's centre lines
proc mos_place {device name x y {flip 0}} {
    if {$flip} {
        place [dict get $device cell] $name $x $y h
        set sign -1
    } else {
        place [dict get $device cell] $name $x $y
        set sign 1
    }
    set l [dict get $device l]
    set pitch [expr {$l + 0.29}]
    set first [expr {[dict get $device channel_x1] - 0.145}]
    set drains {}
    set sources {}
    for {set k 0} {$k <= [dict get $device nf]} {incr k} {
        set column [expr {$x + $sign * ($first + $k * $pitch)}]
        if {$k % 2 == 0} {lappend drains $column} else {lappend sources $column}
    }
    set w [dict get $device w]
    set cy [expr {$y + [dict get $device centre]}]
    return [dict create x $x cy $cy w $w drains $drains sources $sources \
        pad_y [expr {$y + [dict get $device pad_y]}] \
        pad_x1 [expr {$x + [dict get $device pad_x1]}] pad_x2 [expr {$x + [dict get $device pad_x2]}] \
        ring_x1 [expr {$x - [dict get $device ring_x]}] ring_x2 [expr {$x + [dict get $device ring_x]}] \
        ring_y1 [expr {$y - [dict get $device ring_y]}] ring_y2 [expr {$y + [dict get $device ring_y]}]]
}

# metal2 bus across a placed device at offset from its channel centre, with a
# via on each listed column; x1 and x2 may stretch it beyond the columns
proc mos_bus {placed which offset {x1 ""} {x2 ""} {width 0.3}} {
    set columns [dict get $placed $which]
    set y [expr {[dict get $placed cy] + $offset}]
    set left [expr {min([lindex $columns 0], [lindex $columns end])}]
    set right [expr {max([lindex $columns 0], [lindex $columns end])}]
    if {$x1 != ""} {set left [expr {min($left, $x1)}]}
    if {$x2 != ""} {set right [expr {max($right, $x2)}]}
    hwire m2 $left $right $y $width
    foreach column $columns {column_via $column $y}
    return $y
}

# metal1 strap over every gate pad of a placed device, and a via to metal2 at x
proc mos_gate {placed {x ""}} {
    set y [dict get $placed pad_y]
    set x1 [dict get $placed pad_x1]
    set x2 [dict get $placed pad_x2]
    if {$x != ""} {
        set x1 [expr {min($x1, $x)}]
        set x2 [expr {max($x2, $x)}]
        via via1 $x [expr {$y + 0.03}]
    }
    hwire m1 $x1 $x2 $y 0.23
    return $y
}
