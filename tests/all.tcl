set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]

set passed 0
set failed 0
set misses {}

proc check {name script expected} {
    global passed failed misses
    if {[catch {uplevel 1 $script} result]} {
        set result "error: $result"
    }
    if {$result eq $expected} {
        incr passed
    } else {
        incr failed
        lappend misses "$name: got {$result}, expected {$expected}"
    }
}

proc fails {name script} {
    global passed failed misses
    if {[catch {uplevel 1 $script} result]} {
        incr passed
    } else {
        incr failed
        lappend misses "$name: returned {$result} where it must fail"
    }
}

proc rounded {value} {
    return [format %.6g $value]
}

set cases [file join $here cases]

# cycle file
check read_four {measure::read_cycles [file join $cases cycles_four.txt] 4} {0.01 0.004 -0.001 0.0005}
fails read_short {measure::read_cycles [file join $cases cycles_four.txt] 50}
fails read_garbled {measure::read_cycles [file join $cases cycles_garbled.txt] 3}
fails read_gap {measure::read_cycles [file join $cases cycles_gap.txt] 2}
fails read_missing {measure::read_cycles [file join $cases no_such_file.txt] 4}

# overshoot, known answers
check overshoot_ten {rounded [measure::overshoot_pct {0.01 0.004 -0.001 0.0005} 0.01]} 10
check overshoot_none {rounded [measure::overshoot_pct {0.01 0.004 0.001 0.0005} 0.01]} 0
check overshoot_negative_injection {rounded [measure::overshoot_pct {-0.01 -0.004 0.001 -0.0005} -0.01]} 10
check overshoot_sign {rounded [measure::overshoot_pct {-0.01 -0.004 0.001 -0.0005} 0.01]} 100
check overshoot_worst_late {rounded [measure::overshoot_pct {0.01 -0.001 -0.002} 0.01]} 20
check overshoot_worst_early {rounded [measure::overshoot_pct {0.01 -0.002 -0.001} 0.01]} 20
fails overshoot_zero_injection {measure::overshoot_pct {0.01 0.004} 0}
fails overshoot_empty {measure::overshoot_pct {} 0.01}

# residual
check residual_last {measure::residual {0.01 0.004 -0.001 0.0005}} 0.0005
fails residual_empty {measure::residual {}}

# injected top level
set injected [deck::injected_top [file join $root spice az_opamp.spice]]
check injected_core {regexp -line {^xcore \S+ \S+ inp_main inn } $injected} 1
check injected_source {regexp -line {^vinjection inp_main inp dc \{injection\}$} $injected} 1
check injected_others_untouched {regexp -line {^xswitches \S+ \S+ inp inn } $injected} 1
fails injected_two_cores {deck::injected_top [file join $cases top_two_cores.spice]}
fails injected_missing {deck::injected_top [file join $cases no_such_top.spice]}

# pulse and overlap measurement of the clock generator's hold bench, on known waveforms
proc deck_figures {deck} {
    global cases
    set log [exec sh -c "cd [list $cases] && ngspice -b [list $deck] 2>&1"]
    foreach line [split $log \n] {
        if {[string match "Error:*" $line] && ![string match "*out of interval*" $line]} {
            error "ngspice: $line"
        }
    }
    set figures {}
    foreach {all name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)} $log] {
        dict set figures $name [format %.6g $value]
    }
    return $figures
}

proc deck_figure {deck names} {
    set figures [deck_figures $deck]
    set values {}
    foreach name $names {
        lappend values [dict get $figures $name]
    }
    return $values
}

check pulses_known {deck_figure runt_count.spice {pulse_count runt_count overlap_v}} {5 2 1.8}
check overlap_rising {deck_figure overlap_rising.spice {pulse_count runt_count overlap_v}} {4 0 1.2}
check overlap_falling {deck_figure overlap_falling.spice {pulse_count runt_count overlap_v}} {4 0 1.2}
fails overlap_missing {deck_figure overlap_missing.spice {pulse_count runt_count overlap_v}}

# figures of a nulling run, on known waveforms with the short pulse and the hold excursion in either place
proc channel_figures {deck} {
    set names {ripple_uv phase_a_uv phase_b_uv phase_split_uv vhold_dip_mv settle_cycle p1_pulses p2_pulses shortest_phase_us}
    set failed [catch {deck_figure $deck $names} figures]
    file delete [file join $::cases cycles.txt]
    if {$failed} {
        error $figures
    }
    set values {}
    foreach value $figures {
        lappend values [format %.3g $value]
    }
    return $values
}
check channel_known {channel_figures channel_known.spice} {30 12 7 5 30 4 4 4 5}
check channel_known_swapped {channel_figures channel_known_swapped.spice} {30 12 7 5 30 4 4 4 5}
fails channel_missing_start {channel_figures channel_missing_start.spice}
fails channel_open_pulse {channel_figures channel_open_pulse.spice}

# a listed miss is printed and kept, and fails nothing
set listed {}
set channel [open [file join $here misses.txt]]
foreach line [split [read $channel] \n] {
    if {[regexp {^(\S+)\s+\S} $line -> name]} {
        lappend listed $name
    }
}
close $channel

set unlisted 0
foreach miss $misses {
    set name [lindex [split $miss :] 0]
    if {$name in $listed} {
        puts "listed miss: $miss"
    } else {
        puts "miss: $miss"
        incr unlisted
    }
}
puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
