namespace eval model {
    # the order of the parameter file, as the model reads it
    variable names {
        alpha_m alpha_n
        null_gain_m100_db null_gain_m75_db null_gain_m50_db null_gain_m25_db null_gain_0_db
        null_gain_p25_db null_gain_p50_db null_gain_p75_db null_gain_p100_db
        injection_m_uv injection_n_uv share_m share_n offset_m_uv offset_n_uv decay_a decay_b
    }
}

# figures printed by a deck as "name = number"; a name printed twice keeps its last value
proc model::figures {text} {
    set figures {}
    foreach {all name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
        if {[string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# the null gain bench's lines "nout_step LEVEL gain_db GAIN", as parameters named by the level in mV
proc model::gain_table {text} {
    set table {}
    foreach {all level gain} [regexp -all -inline -line {^nout_step\s+(\S+)\s+gain_db\s+(\S+)\s*$} $text] {
        if {![string is double -strict $level] || ![string is double -strict $gain]} {
            error "unparsed gain line: $all"
        }
        set millivolts [expr {round(1000.0 * $level)}]
        if {abs(1000.0 * $level - $millivolts) > 1e-6} {
            error "nout step $level is not a whole number of mV"
        }
        if {$millivolts < 0} {
            set name null_gain_m[expr {-$millivolts}]_db
        } elseif {$millivolts > 0} {
            set name null_gain_p${millivolts}_db
        } else {
            set name null_gain_0_db
        }
        if {[dict exists $table $name]} {
            error "nout step $level given twice"
        }
        dict set table $name $gain
    }
    return $table
}

proc model::figure {figures deck name} {
    if {![dict exists $figures $deck $name]} {
        error "$deck printed no $name"
    }
    set value [dict get $figures $deck $name]
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
        error "$deck printed $name = $value"
    }
    return $value
}

# the model's parameters from the figures of each deck, a dictionary deck -> figures; signs follow the
# model: both raw offsets are in series with the non-inverting input of their amplifier
proc model::parameters {figures} {
    variable names
    set parameters [dict create \
        alpha_m [figure $figures correction alpha_m] \
        alpha_n [figure $figures null_injection alpha_n] \
        injection_m_uv [figure $figures injection injection_vdd_uv] \
        injection_n_uv [figure $figures null_injection injection_uv] \
        share_m [figure $figures sharing share_m] \
        share_n [figure $figures sharing share_n] \
        offset_m_uv [expr {1000.0 * [figure $figures main_offset vos_mv]}] \
        offset_n_uv [expr {-1000.0 * [figure $figures null_offset offset_mv]}] \
        decay_a [figure $figures null_phase_a decay_small_4] \
        decay_b [figure $figures phase_b decay_b]]
    foreach name $names {
        if {[string match null_gain_* $name]} {
            dict set parameters $name [figure $figures null_gain $name]
        }
    }
    set ordered {}
    foreach name $names {
        dict set ordered $name [dict get $parameters $name]
    }
    return $ordered
}

proc model::write_parameters {path parameters note} {
    set channel [open $path w]
    puts $channel "# $note"
    dict for {name value} $parameters {
        puts $channel "$name [format %.9g $value]"
    }
    close $channel
}

# largest per-cycle difference between two trajectories of equal length
proc model::largest_difference {first second} {
    if {[llength $first] == 0 || [llength $first] != [llength $second]} {
        error "trajectories of [llength $first] and [llength $second] cycles"
    }
    set largest 0.0
    foreach a $first b $second {
        set difference [expr {abs($a - $b)}]
        if {$difference > $largest} {
            set largest $difference
        }
    }
    return $largest
}

proc model::agreement {first second} {
    if {[llength $first] == 0 || [llength $first] != [llength $second]} {
        error "trajectories of [llength $first] and [llength $second] cycles"
    }
    return [expr {abs([lindex $first end] - [lindex $second end])}]
}
