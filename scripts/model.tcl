namespace eval model {
    # the order of the parameter file, as the model reads it
    variable names {
        alpha_m alpha_n
        null_gain_m100_db null_gain_m75_db null_gain_m50_db null_gain_m25_db null_gain_0_db
        null_gain_p25_db null_gain_p50_db null_gain_p75_db null_gain_p100_db
        injection_m_uv injection_n_uv share_m share_n offset_m_uv offset_n_uv decay_a decay_b
        vref_v trip_high_v release_high_v trip_low_v release_low_v out_high_v out_low_v
    }
    # printed by the clip detector's block bench in absolute volts at its corner
    variable clip_levels {trip_high_v release_high_v trip_low_v release_low_v out_high_v out_low_v}
}

# a parameter deck after its title line, with the given includes and parameters, and the bias reference by its
# full path, because the deck is run from another folder
proc model::block_deck {source includes parameters reference} {
    if {![file readable $source]} {
        error "no deck $source"
    }
    set channel [open $source]
    set lines [split [read $channel] \n]
    close $channel
    set body [join [lrange $lines 1 end] \n]
    regsub -line -all {^\.include\s+bias_reference\.spice\s*$} $body ".include $reference" body

    # any other include by a bare name lies beside the deck
    set folder [file dirname [file normalize $source]]
    regsub -line -all {^\.include\s+([^/\s]+)\s*$} $body ".include $folder/\\1" body

    set text "[lindex $lines 0], for the model\n"
    foreach path $includes {
        append text ".include $path\n"
    }
    dict for {name value} $parameters {
        append text ".param $name=$value\n"
    }
    return $text$body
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

# the model's parameters from the figures of each deck, a dictionary deck -> figures, where the entry channel
# holds the corner's reference vref_v; signs follow the model: both raw offsets are in series with the
# non-inverting input of their amplifier
proc model::parameters {figures} {
    variable names
    variable clip_levels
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
        decay_b [figure $figures phase_b decay_b] \
        vref_v [figure $figures channel vref_v]]
    foreach name $clip_levels {
        dict set parameters $name [figure $figures clip $name]
    }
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

# mean, sample standard deviation, and the value of largest magnitude with its sign
proc model::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count values, at least 2 needed"
    }
    set sum 0.0
    set worst 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
        set sum [expr {$sum + $value}]
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] worst $worst]
}

# three times the sample standard deviation
proc model::three_sigma {values} {
    return [expr {3.0 * [dict get [statistics $values] sigma]}]
}

# terms of the optimum-ratio analysis (Dzahini and Ghazlane, section II), all offsets and steps in V:
# Vos = (a Vos,m + Vos,n)/A'n + dVcn/alpha_n + dVcm/(a alpha_n) with a = alpha_m/alpha_n and A'n = An/alpha_n
proc model::ratio_terms {alpha_m alpha_n gain main_step null_step main_offset null_offset} {
    foreach {name value} [list alpha_m $alpha_m alpha_n $alpha_n gain $gain] {
        if {$value <= 0} {
            error "$name is not positive"
        }
    }
    set main_step [expr {abs($main_step)}]
    set null_step [expr {abs($null_step)}]
    set main_offset [expr {abs($main_offset)}]
    set null_offset [expr {abs($null_offset)}]
    set ratio [expr {double($alpha_m) / $alpha_n}]
    set auxiliary_gain [expr {double($gain) / $alpha_n}]
    set terms [dict create \
        ratio $ratio \
        offset_term [expr {($ratio * $main_offset + $null_offset) / $auxiliary_gain}] \
        null_injection_term [expr {$null_step / $alpha_n}] \
        main_injection_term [expr {$main_step / ($ratio * $alpha_n)}]]
    dict set terms total [expr {[dict get $terms offset_term] + [dict get $terms null_injection_term] \
        + [dict get $terms main_injection_term]}]
    if {$null_step > 0 && $main_offset > 0 && $null_offset > 0} {
        set best_ratio [expr {sqrt($main_step * $null_offset / ($null_step * $main_offset))}]
        set best_alpha_n [expr {sqrt($gain * $null_step / $null_offset)}]
        dict set terms best_ratio $best_ratio
        dict set terms best_alpha_n $best_alpha_n
        dict set terms best_alpha_m [expr {$best_ratio * $best_alpha_n}]
        dict set terms best_total [expr {($best_ratio * $main_offset + $null_offset) * $best_alpha_n / $gain \
            + $null_step / $best_alpha_n + $main_step / ($best_ratio * $best_alpha_n)}]
    }
    return $terms
}
