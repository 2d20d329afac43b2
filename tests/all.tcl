set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]
source [file join $root scripts sequencer.tcl]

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

# figures of the logic bench and the reset test
proc case_text {name} {
    global cases
    return [sequencer::read_text [file join $cases $name]]
}
check bench_pass {sequencer::count [case_text logic_bench_pass.txt] failures} 0
check bench_three {sequencer::count [case_text logic_bench_three.txt] failures} 3
check reset_one {sequencer::count [case_text reset_test_one.txt] unknown_outputs} 1
fails bench_other_figure {sequencer::count [case_text reset_test_one.txt] failures}
fails bench_unfinished {sequencer::count [case_text logic_bench_unfinished.txt] failures}
fails bench_twice {sequencer::count [case_text logic_bench_twice.txt] failures}
fails bench_garbled {sequencer::count [case_text logic_bench_garbled.txt] failures}
fails bench_missing {case_text no_such_log.txt}

# slack of one corner, from seconds to ns
proc slack_ns {name} {
    set slack [sequencer::slack [case_text $name] 20000.0]
    return [list [rounded [dict get $slack setup]] [rounded [dict get $slack hold]]]
}
check slack_slow {slack_ns corner_slack_slow.txt} {46.9335 0.82956}
check slack_negative {slack_ns corner_slack_negative.txt} {1.25 -0.035}
fails slack_missing {slack_ns corner_slack_missing.txt}
fails slack_unconstrained {slack_ns corner_slack_unconstrained.txt}
fails slack_garbled {slack_ns corner_slack_garbled.txt}

# routing violations after the last iteration, in either order
check route_falling {sequencer::route_violations [case_text route_falling_log.txt] [case_text route_falling.json]} 0
check route_rising {sequencer::route_violations [case_text route_rising_log.txt] [case_text route_rising.json]} 4
fails route_disagree {sequencer::route_violations [case_text route_falling_log.txt] [case_text route_rising.json]}
fails route_no_count {sequencer::route_violations [case_text route_no_count_log.txt] [case_text route_falling.json]}
fails route_no_total {sequencer::route_violations [case_text route_falling_log.txt] [case_text route_no_total.json]}

# routed CDL to the subcircuit of the transistor-level benches
set small_cells [sequencer::cells [case_text cells_small.spice]]
check cells_ports {dict get $small_cells sky130_fd_sc_hd__dfrtp_1} 8
check cdl_small {sequencer::cdl_to_spice [case_text sequencer_small.cdl] $small_cells} [case_text sequencer_small.spice]
fails cdl_ports {sequencer::cdl_to_spice [case_text sequencer_ports.cdl] $small_cells}
fails cdl_unknown_cell {sequencer::cdl_to_spice [case_text sequencer_unknown_cell.cdl] $small_cells}
fails cdl_pin_count {sequencer::cdl_to_spice [case_text sequencer_pin_count.cdl] $small_cells}
fails cdl_collision {sequencer::cdl_to_spice [case_text sequencer_collision.cdl] $small_cells}
fails cdl_two {sequencer::cdl_to_spice [case_text sequencer_two.cdl] $small_cells}
fails cells_empty {sequencer::cells [case_text cycles_four.txt]}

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
