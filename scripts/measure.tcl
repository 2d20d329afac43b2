namespace eval measure {}

# per-cycle offsets written by a deck as lines "cycle K VALUE", K from 1 without gaps
proc measure::read_cycles {path count} {
    if {![file readable $path]} {
        error "no cycle file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set offsets {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[scan $line "cycle %d %g%s" index value rest] != 2} {
            error "unparsed line in $path: $line"
        }
        if {$index != [llength $offsets] + 1} {
            error "cycle $index out of order in $path"
        }
        lappend offsets $value
    }
    if {[llength $offsets] != $count} {
        error "$path holds [llength $offsets] cycles, not $count"
    }
    return $offsets
}

# largest offset of the sign opposite to the injected one, as a share of the injection
proc measure::overshoot_pct {offsets injected} {
    if {$injected == 0} {
        error "injected offset is zero"
    }
    if {[llength $offsets] == 0} {
        error "no offsets"
    }
    set sign [expr {$injected > 0 ? 1.0 : -1.0}]
    set worst 0.0
    foreach value $offsets {
        set opposite [expr {-$sign * $value}]
        if {$opposite > $worst} {
            set worst $opposite
        }
    }
    return [expr {100.0 * $worst / abs($injected)}]
}

proc measure::residual {offsets} {
    if {[llength $offsets] == 0} {
        error "no offsets"
    }
    return [lindex $offsets end]
}
