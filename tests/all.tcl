set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]
source [file join $root scripts model.tcl]

source [file join $root scripts sequencer.tcl]
source [file join $root scripts fingers.tcl]
source [file join $root scripts coupling.tcl]
source [file join $root scripts mismatch.tcl]
source [file join $root scripts plots.tcl]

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

# figures of an overload run, on known waveforms at either rail, with the last departure above and below the
# level before it and a frozen slot before the overdrive, inside it, after it and in a hold
proc overload_figures {deck} {
    set names {recovery_periods cm_shift_mv error_before_uv out_from_rail_mv frozen_full_scale frozen_overdrive
        full_scale_slots}
    return [lmap value [deck_figure $deck $names] {format %.3g $value}]
}
check overload_known {overload_figures overload_known.spice} {6 50 4 30 1 6 6}
check overload_swapped {overload_figures overload_swapped.spice} {6 -50 4 20 2 6 6}
check overload_unrecovered {overload_figures overload_unrecovered.spice} {9 50 4 30 1 6 6}
check overload_late_start {overload_figures overload_late_start.spice} {6 -50 4 20 1 6 5}
fails overload_missing {overload_figures overload_missing.spice}
fails overload_garbled {overload_figures overload_garbled.spice}
fails overload_no_phase {overload_figures overload_no_phase.spice}
fails overload_never_enabled {overload_figures overload_never_enabled.spice}

# figures of the swing bench, on known waveforms with each comparator's levels in both orders
proc swing_figures {deck} {
    set names {swing_high_v swing_low_v trip_high_v release_high_v trip_low_v release_low_v margin_high_mv margin_low_mv
        clipped_margin_high_mv clipped_margin_low_mv}
    set values {}
    foreach value [deck_figure $deck $names] {
        lappend values [format %.3g $value]
    }
    return $values
}
check swing_known {swing_figures swing_known.spice} {1.8 0.0503 1.82 1.81 0.02 0.0301 10.4 20.2 180 20}
check swing_swapped {swing_figures swing_swapped.spice} {1.8 0.0503 1.81 1.82 0.03 0.02 10.5 20.3 180 20.1}
fails swing_chatter {swing_figures swing_chatter.spice}
fails swing_reversed {swing_figures swing_reversed.spice}
fails swing_missing {swing_figures swing_missing.spice}
fails swing_inside {swing_figures swing_inside.spice}

# figures of the clip detector's bench, on known waveforms with the worst current and the outer levels either way
proc clip_figures {deck} {
    set names {trip_high_v release_high_v trip_low_v release_low_v out_high_v out_low_v idd_ua delay_high_ns
        delay_low_ns clipped_margin_high_mv clipped_margin_low_mv}
    set values {}
    foreach value [deck_figure $deck $names] {
        lappend values [format %.3g $value]
    }
    return $values
}
check clip_known {clip_figures clip_known.spice} {1.75 1.74 0.0199 0.0301 1.76 0.01 3 -100 50 9.93 9.95}
check clip_swapped {clip_figures clip_swapped.spice} {1.75 1.75 0.0199 0.0151 1.76 0.01 3 -100 50 5.05 5.07}
fails clip_chatter {clip_figures clip_chatter.spice}
fails clip_order {clip_figures clip_order.spice}
fails clip_missing {clip_figures clip_missing.spice}
fails clip_short {clip_figures clip_short.spice}

# model on hand-set parameters, against the closed form of its own equations
set model_build [file join $root build tests]
file mkdir $model_build
set model_program [file join $model_build convergence.vvp]
exec iverilog -g2012 -o $model_program [file join $root model az_opamp_model.sv] \
    [file join $root model convergence_tb.sv]

proc run_model {parameters injection} {
    global model_program model_build cases
    set trajectory [file join $model_build trajectory.txt]
    file delete -force $trajectory
    exec vvp -n $model_program +model_parameters=[file join $cases $parameters] +injection=$injection \
        +cycles=50 +trajectory=$trajectory
    return [measure::read_cycles $trajectory 50]
}

proc residual_uv {parameters injection} {
    return [format %.6g [expr {1e6 * [lindex [run_model $parameters $injection] end]}]]
}

proc closed_uv {value} {
    return [format %.6g [expr {1e6 * $value}]]
}

# flat gain A, alpha_m 5: x = s alpha_m/(A + alpha_m), and every deviation from it halves each cycle
set gain 1000.0
set static [expr {10e-3 * 5 / ($gain + 5)}]
check model_flat_residual {residual_uv model_flat.txt 10e-3} [closed_uv $static]
check model_flat_sign {residual_uv model_flat.txt -10e-3} [closed_uv [expr {-$static}]]
check model_flat_decay {
    set offsets [run_model model_flat.txt 10e-3]
    format %.6f [expr {([lindex $offsets 9] - $static)/([lindex $offsets 8] - $static)}]
} 0.500000
set settling [expr {0.5 / log(2)}]
check model_flat_first_cycle {
    closed_uv [lindex [run_model model_flat.txt 10e-3] 0]
} [closed_uv [expr {(10e-3 + $static + (10e-3 - $static) * $settling) / 2}]]

# raw offsets and injection steps: Cn holds its target plus step/(1 - decay), Cm its own step twice over
set null_target [expr {20e-6 / (1 / 10.0 + 1 / $gain)}]
set null_error [expr {20e-6 - ($null_target + 10e-6 / 0.5) / 10}]
set static [expr {(10e-3 + 100e-6) * 5 / ($gain + 5) + $null_error * $gain / ($gain + 5)}]
set step [expr {50e-6 / 5}]
check model_steps_residual {residual_uv model_steps.txt 10e-3} \
    [closed_uv [expr {$static + $step * (1 + $settling)}]]

# sharing onto Cm: the deviation D at the end of phase B is decay r (Vcn - Vcm)/(1 - decay (1 - r))
set target [expr {-10e-3 / (1 / 5.0 + 1 / $gain)}]
set static [expr {10e-3 * 5 / ($gain + 5)}]
set deviation [expr {0.5 * 0.01 * (0 - $target) / (1 - 0.5 * 0.99)}]
check model_sharing_residual {residual_uv model_sharing.txt 10e-3} \
    [closed_uv [expr {$static + $deviation / 5 * (1 + $settling / 0.5) / 2}]]

# 1/A = g0 + g1 v integrates to g0 v + g1 v^2/2, so phase B settles on a quadratic
set g0 1e-3
set g1 5e-3
set b [expr {$g0 + 1 / 5.0}]
set target [expr {(-$b + sqrt($b * $b - 2 * $g1 * 10e-3)) / $g1}]
check model_sloped_residual {residual_uv model_sloped.txt 10e-3} [closed_uv [expr {10e-3 + $target / 5}]]

# clip and freeze on hand-set levels: out = 0.9 + 100 (signal + error) within 0.1 and 1.7 V, trip and release
# at 1.65 and 1.6 V and at 0.15 and 0.2 V; 2 mV injected, so Cm settles at V* = -2 mV/(1/5 + 1/1000)
set clip_program [file join $model_build clip.vvp]
exec iverilog -g2012 -o $clip_program [file join $root model az_opamp_model.sv] [file join $here model_clip_tb.sv]

proc run_clip {steps injection cycles {parameters model_clip.txt}} {
    global clip_program model_build cases
    set trajectory [file join $model_build clip_trajectory.txt]
    file delete -force $trajectory
    exec vvp -n $clip_program +model_parameters=[file join $cases $parameters] +injection=$injection \
        +cycles=$cycles +trajectory=$trajectory +steps=[file join $cases $steps]
    set run [dict create transitions {} freeze {} unwinding {}]
    foreach line [split [files::read_text $trajectory] \n] {
        if {[regexp {^cycle (\d+) (\S+) (\S+) (\S+) ([01]) ([01])$} $line -> k offset hold null_hold frozen unwind]} {
            dict set run cycle $k [list $offset $hold $null_hold $frozen $unwind]
        } elseif {[regexp {^clip ([01]) at (\S+)$} $line -> level at]} {
            dict lappend run transitions $level [format %.4g $at]
        } elseif {[regexp {^frozen ([01]) at (\S+)$} $line -> level at]} {
            dict lappend run freeze $level [format %.4g $at]
        } elseif {[regexp {^unwind ([01]) at (\S+)$} $line -> level at]} {
            dict lappend run unwinding $level [format %.4g $at]
        }
    }
    if {[dict size [dict get $run cycle]] != $cycles} {
        error "[dict size [dict get $run cycle]] cycles of $cycles"
    }
    return $run
}

proc cycle_of {run k field} {
    return [lindex [dict get $run cycle $k] [lsearch {offset hold null_hold frozen unwind} $field]]
}

set rate [expr {log(2.0)}]
set settled [expr {-2e-3 / (1 / 5.0 + 1 / 1000.0)}]

# arm low: a clipped phase B winds Cm at ln(1/d_B) (V* - V_rail) a phase, V_rail the hold level at which out
# reaches the rail, here 5 x ((1.7 - 0.9)/100 - 20 mV - 2 mV) = -70 mV
set run [run_clip clip_wind.txt 2e-3 12]
check model_clip_wind {
    closed_uv [expr {[cycle_of $run 10 hold] - [cycle_of $run 9 hold]}]
} [closed_uv [expr {$rate * ($settled + 70e-3)}]]
check model_clip_error {closed_uv [cycle_of $run 10 offset]} [closed_uv -12e-3]
# with the signal gone out stays clipped until Cm reaches 5 x ((1.7 - 0.9)/100 - 2 mV) = 30 mV, then settles
set reach [expr {([cycle_of $run 10 hold] - 30e-3) / ($rate * (30e-3 - $settled))}]
check model_clip_unwind {closed_uv [cycle_of $run 11 hold]} \
    [closed_uv [expr {$settled + 0.5 ** (1 - $reach) * (30e-3 - $settled)}]]
check model_clip_transitions {dict get $run transitions} {1 295 0 330.1}
set run [run_clip clip_wind_low.txt 2e-3 10]
check model_clip_wind_low {
    closed_uv [expr {[cycle_of $run 10 hold] - [cycle_of $run 9 hold]}]
} [closed_uv [expr {$rate * ($settled - 50e-3)}]]
check model_clip_span {closed_uv [cycle_of [run_clip clip_span.txt 2e-3 12] 12 hold]} [closed_uv 0.1]

# arm high: the freeze keeps Cm through the clipped phases B and is released by the phase A in which clip falls
set run [run_clip clip_freeze.txt 2e-3 13]
check model_freeze_hold {
    lmap k {10 11 12} {expr {[cycle_of $run $k hold] == [cycle_of $run 9 hold]}}
} {1 1 1}
check model_freeze_phases {lmap k {9 10 11 12 13} {cycle_of $run $k frozen}} {0 1 1 1 0}
check model_freeze_error {closed_uv [cycle_of $run 11 offset]} [closed_uv -12e-3]
check model_freeze_released {expr {[cycle_of $run 13 hold] != [cycle_of $run 12 hold]}} 1
check model_freeze_no_unwind {list [lmap k {9 10 11 12 13} {cycle_of $run $k unwind}] [dict get $run unwinding]} \
    {{0 0 0 0 0} {}}
set run [run_clip clip_disarm.txt 2e-3 12]
check model_freeze_disarmed {lmap k {10 11 12} {cycle_of $run $k frozen}} {1 1 0}
check model_freeze_disarmed_wind {
    closed_uv [expr {[cycle_of $run 12 hold] - [cycle_of $run 11 hold]}]
} [closed_uv [expr {$rate * ($settled + 70e-3)}]]
set run [run_clip clip_mid_phase.txt 2e-3 11]
check model_freeze_mid_phase {
    list [expr {[cycle_of $run 10 hold] == [cycle_of $run 9 hold]}] [cycle_of $run 10 frozen] \
        [cycle_of $run 11 frozen]
} {1 1 0}

# the same overdrive at the lower rail, where the null amplifier pulls out further down: no unwinding either
set run [run_clip clip_freeze_low.txt 2e-3 13]
check model_freeze_low_hold {
    lmap k {10 11 12} {expr {[cycle_of $run $k hold] == [cycle_of $run 9 hold]}}
} {1 1 1}
check model_freeze_low_phases {
    lmap k {9 10 11 12 13} {list [cycle_of $run $k frozen] [cycle_of $run $k unwind]}
} {{0 0} {1 0} {1 0} {1 0} {0 0}}
check model_freeze_low_error {closed_uv [cycle_of $run 11 offset]} [closed_uv 12e-3]

# A hold wound with arm low keeps out clipped after the signal is back at zero. arm rises at 315 us, in the
# phase A of cycle 11, so the phase B of cycle 11 is frozen and its end finds the null amplifier pulling out off
# the rail. The phase B of cycle 12 then unwinds the hold as model_clip_unwind does, clip falls at its end, and
# the phase A of cycle 13 releases the freeze.
proc unwound_uv {run rail} {
    global rate settled
    set reach [expr {([cycle_of $run 10 hold] - $rail) / ($rate * ($rail - $settled))}]
    return [closed_uv [expr {$settled + 0.5 ** (1 - $reach) * ($rail - $settled)}]]
}
set run [run_clip clip_unwind.txt 2e-3 13]
check model_unwind_phases {
    lmap k {10 11 12 13} {list [cycle_of $run $k frozen] [cycle_of $run $k unwind]}
} {{0 0} {1 0} {1 1} {0 0}}
check model_unwind_frozen_hold {expr {[cycle_of $run 11 hold] == [cycle_of $run 10 hold]}} 1
check model_unwind_hold {closed_uv [cycle_of $run 12 hold]} [unwound_uv $run 30e-3]
check model_unwind_transitions {
    lmap name {transitions freeze unwinding} {dict get $run $name}
} {{1 295 0 350.1} {1 315 0 350.1} {1 330.1 0 350.1}}

# the same at the lower rail, where the hold is wound below -50 mV
set run [run_clip clip_unwind_low.txt 2e-3 13]
check model_unwind_low_phases {
    lmap k {10 11 12 13} {list [cycle_of $run $k frozen] [cycle_of $run $k unwind]}
} {{0 0} {1 0} {1 1} {0 0}}
check model_unwind_low_frozen_hold {expr {[cycle_of $run 11 hold] == [cycle_of $run 10 hold]}} 1
check model_unwind_low_hold {closed_uv [cycle_of $run 12 hold]} [unwound_uv $run -50e-3]
check model_unwind_low_transitions {
    lmap name {transitions freeze unwinding} {dict get $run $name}
} {{1 295 0 350.1} {1 315 0 350.1} {1 330.1 0 350.1}}

# arm rising at 323 us freezes the phase B of cycle 11 in progress, and its end is sampled all the same
set run [run_clip clip_unwind_mid_phase.txt 2e-3 13]
check model_unwind_mid_phase {
    list [expr {[cycle_of $run 11 hold] == [cycle_of $run 10 hold]}] \
        [lmap k {11 12 13} {list [cycle_of $run $k frozen] [cycle_of $run $k unwind]}] \
        [closed_uv [cycle_of $run 12 hold]] [dict get $run freeze] [dict get $run unwinding]
} [list 1 {{1 0} {1 1} {0 0}} [unwound_uv $run 30e-3] {1 323 0 350.1} {1 330.1 0 350.1}]

# Wound over two phases B, the hold stays clipped through the first unwinding phase B, which ramps it by
# ln(1/d_B) (V* - V_high), and unwind stays set for the next one.
set run [run_clip clip_unwind_long.txt 2e-3 15]
check model_unwind_long_phases {
    lmap k {12 13 14 15} {list [cycle_of $run $k frozen] [cycle_of $run $k unwind]}
} {{1 0} {1 1} {1 1} {0 0}}
check model_unwind_long_ramp {
    closed_uv [expr {[cycle_of $run 13 hold] - [cycle_of $run 12 hold]}]
} [closed_uv [expr {$rate * ($settled - 30e-3)}]]
check model_unwind_long_transitions {
    lmap name {transitions unwinding} {dict get $run $name}
} {{1 295 0 390.1} {1 350.1 0 390.1}}

# A frozen phase B leaves nout where the null amplifier drives it with the clipped error, at the end of the
# measured span on the side of its pull, and the next phase A shares 1% of it onto Cn, which then settles by
# d_A = 0.5 towards zero: V_cn = 0.5 V_cn,9 + 0.01 (+-100 mV - 0.5 V_cn,9) in the line of cycle 10
proc shared_uv {run nout} {
    set settling [expr {0.5 * [cycle_of $run 9 null_hold]}]
    return [closed_uv [expr {$settling + 0.01 * ($nout - $settling)}]]
}
set run [run_clip clip_freeze.txt 2e-3 11 model_clip_shared.txt]
check model_frozen_nout_high {closed_uv [cycle_of $run 10 null_hold]} [shared_uv $run 0.1]
set run [run_clip clip_freeze_low.txt 2e-3 11 model_clip_shared.txt]
check model_frozen_nout_low {closed_uv [cycle_of $run 10 null_hold]} [shared_uv $run -0.1]

# 10 mV injected clips out from time zero until the first phase B has brought Cm below 5 x (8 mV - 10 mV)
check model_clip_start {dict get [run_clip clip_none.txt 10e-3 2] transitions} {0 130.1}

# clip falls at the release level, not at the trip level, at either rail
check model_clip_release {dict get [run_clip clip_release.txt 0 1] transitions} {1 30 0 50 1 70 0 85}
fails model_clip_steps_garbled {run_clip clip_garbled.txt 2e-3 12}

# parameter reader
foreach case {missing garbled extra unknown repeated range levels no_level} {
    fails model_reader_$case {run_model model_parameters_$case.txt 10e-3}
}
fails model_reader_no_file {run_model no_such_parameters.txt 10e-3}
check model_reader_typical {llength [run_model model_parameters_tt.txt 10e-3]} 50

# parameters from the deck figures
check figures_parsed {model::figures "alpha_m = 5.1\nnoise\n decay_b = 0.56 \nx = abc\n"} {alpha_m 5.1 decay_b 0.56}
check gain_table_named {
    model::gain_table "nout_step -0.1 gain_db 75.9\nnout_step 0 gain_db 79.0\nnout_step 0.025 gain_db 79.2\n"
} {null_gain_m100_db 75.9 null_gain_0_db 79.0 null_gain_p25_db 79.2}
fails gain_table_garbled {model::gain_table "nout_step -0.1 gain_db 7x5.9\n"}
fails gain_table_twice {model::gain_table "nout_step 0 gain_db 79\nnout_step 0.0 gain_db 78\n"}
set deck_figures [dict create \
    correction {alpha_m 5.09} null_injection {alpha_n 8.2 injection_uv -4.6} injection {injection_vdd_uv 0.02} \
    sharing {share_m 4e-4 share_n 6e-4} main_offset {vos_mv -0.004} null_offset {offset_mv -0.02} \
    null_phase_a {decay_small_4 0.52} phase_b {decay_b 0.56} channel {vref_v 0.9} \
    clip {trip_high_v 1.75 release_high_v 1.745 trip_low_v 0.02 release_low_v 0.025 out_high_v 1.758 \
        out_low_v 0.008 idd_ua 6.1 delay_high_ns 120 delay_low_ns 95} \
    null_gain {null_gain_m100_db 76 null_gain_m75_db 77 null_gain_m50_db 78 null_gain_m25_db 78.5 \
        null_gain_0_db 79 null_gain_p25_db 79.2 null_gain_p50_db 79.4 null_gain_p75_db 79.5 null_gain_p100_db 79.6}]
check parameters_offsets {
    set parameters [model::parameters $deck_figures]
    list [rounded [dict get $parameters offset_m_uv]] [rounded [dict get $parameters offset_n_uv]]
} {-4 20}
check parameters_order {lrange [dict keys [model::parameters $deck_figures]] 0 2} {alpha_m alpha_n null_gain_m100_db}
check parameters_clip {
    set parameters [model::parameters $deck_figures]
    lmap name {vref_v trip_high_v release_high_v trip_low_v release_low_v out_high_v out_low_v} {
        dict get $parameters $name
    }
} {0.9 1.75 1.745 0.02 0.025 1.758 0.008}
check parameters_count {llength [dict keys [model::parameters $deck_figures]]} 26
fails parameters_missing {model::parameters [dict remove $deck_figures phase_b]}
fails parameters_no_clip {model::parameters [dict remove $deck_figures clip]}
fails parameters_no_reference {model::parameters [dict remove $deck_figures channel]}
fails parameters_clip_level {model::parameters [dict set deck_figures clip out_low_v {}]}
fails parameters_garbled {model::parameters [dict set deck_figures sharing share_m nan]}

# trajectory comparison, with the worst cycle early and late and each trajectory first
check difference_worst_early {rounded [model::largest_difference {0.01 0.004 0.001} {0.008 0.0035 0.0012}]} 0.002
check difference_worst_late {rounded [model::largest_difference {0.01 0.004 0.001} {0.0095 0.0035 0.004}]} 0.003
check difference_swapped {rounded [model::largest_difference {0.008 0.0035 0.0012} {0.01 0.004 0.001}]} 0.002
check agreement_last {rounded [model::agreement {0.01 0.002 15e-6} {0.009 0.003 17e-6}]} 2e-06
check agreement_swapped {rounded [model::agreement {0.009 0.003 17e-6} {0.01 0.002 15e-6}]} 2e-06
check agreement_sign {rounded [model::agreement {0.01 -5e-6} {0.01 5e-6}]} 1e-05
fails difference_lengths {model::largest_difference {0.01 0.004} {0.01}}
fails difference_empty {model::largest_difference {} {}}
fails agreement_lengths {model::agreement {0.01 0.004} {0.01}}

# the model's own parameter decks on ideal stand-ins for the leaf cells, with known answers
proc stand_in_figures {deck} {
    global root cases model_build
    set text [model::block_deck [file join $root benches model $deck] [list [file join $cases stand_in_cells.spice]] \
        [dict create vdd 1.8 vcm 0.9 injection 10e-3] [file join $root benches blocks bias_reference.spice]]
    set path [file join $model_build stand_in_$deck]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set log [exec sh -c "cd [list $model_build] && ngspice -b [list $path] 2>&1"]
    foreach line [split $log \n] {
        if {[regexp {^\s*Error} $line]} {
            error "ngspice: $line"
        }
    }
    return [model::figures $log]
}

proc stand_in_figure {deck names {digits 4}} {
    set figures [stand_in_figures $deck]
    return [lmap name $names {format %.${digits}g [dict get $figures $name]}]
}

check correction_slope_known {stand_in_figure correction_slope.spice alpha_m} 5
check sharing_known {stand_in_figure sharing.spice {c_nout_ff cm_pf cn_pf share_m share_n}} \
    {40 100 50 0.0003998 0.0007994}
# S3 closes at 12.0005 us and the decay is read at 21.89 us: exp(-30 uS x 9.8895 us/(5 x 100 pF)) = 0.552
check phase_b_known {stand_in_figure phase_b.spice {decay_b hold_step_mv} 3} {0.552 -5}
check block_deck_reference {
    regexp -line {^\.include \S+/benches/blocks/bias_reference\.spice$} \
        [model::block_deck [file join $root benches blocks null_gain.spice] {} {} /x/benches/blocks/bias_reference.spice]
} 1
check block_deck_beside {
    set text [model::block_deck [file join $root benches blocks clip.spice] {} {} /x/bias_reference.spice]
    list [regexp -line "^\\.include [file join $root benches blocks clip_figures.spice]\$" $text] \
        [regexp -line {^\.include clip_figures} $text]
} {1 0}
fails block_deck_missing {model::block_deck [file join $cases no_such_deck.spice] {} {} x}

# optimum-ratio terms, known answers
check three_sigma_known {rounded [model::three_sigma {1 2 3 4 5}]} 4.74342
check three_sigma_shifted {rounded [model::three_sigma {-4 -3 -2 -1 0}]} 4.74342
fails three_sigma_one {model::three_sigma {1}}
set terms [model::ratio_terms 5 10 10000 5e-6 10e-6 1e-3 1e-3]
check ratio_terms_each {
    lmap name {ratio offset_term null_injection_term main_injection_term total} {rounded [dict get $terms $name]}
} {0.5 1.5e-06 1e-06 1e-06 3.5e-06}
check ratio_terms_optimum {
    lmap name {best_ratio best_alpha_n best_alpha_m best_total} {rounded [dict get $terms $name]}
} {0.707107 10 7.07107 3.41421e-06}
check ratio_terms_signs {
    rounded [dict get [model::ratio_terms 5 10 10000 -5e-6 -10e-6 -1e-3 1e-3] total]
} 3.5e-06
fails ratio_terms_no_gain {model::ratio_terms 5 10 0 5e-6 10e-6 1e-3 1e-3}

# figures of the logic bench and the reset test
proc case_text {name} {
    global cases
    return [files::read_text [file join $cases $name]]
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
# injection step of the core's bench, on known waveforms in both orders
check injection_known {deck_figure injection_known.spice {injection_uv common_uv}} {-2 -4}
check injection_swapped {deck_figure injection_swapped.spice {injection_uv common_uv}} {2 -4}
fails injection_missing {deck_figure injection_missing.spice {injection_uv common_uv}}

# loop gain of the follower by double injection, on a known two-pole loop with the input's capacitance beyond
# the injection, in three states with the least crossover and the least margin in either phase
proc follower_figures {deck} {
    set names {ugbw_hold_mhz ugbw_a_mhz ugbw_b_mhz pm_hold_deg pm_a_deg pm_b_deg ugbw_mhz pm_deg}
    set failed [catch {deck_figure $deck $names} figures]
    file delete {*}[glob -nocomplain -directory $::cases follower_loop_*.txt]
    if {$failed} {
        error $figures
    }
    return [lmap value $figures {format %.3g $value}]
}
check follower_known {follower_figures follower_known.spice} {3.93 5.2 2.65 52 44 62.3 2.65 44}
check follower_swapped {follower_figures follower_swapped.spice} {3.93 2.65 5.2 52 62.3 44 2.65 44}
fails follower_no_crossing {follower_figures follower_no_crossing.spice}
fails follower_wrong_phase {follower_figures follower_wrong_phase.spice}

# fingers of the extracted core joined per device
proc merged_devices {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return [lsearch -all -inline -regexp [split [fingers::merge $text] \n] {^X}]
}
set merged [merged_devices fingers_pair.spice]
set channel [open [file join $cases fingers_pair.spice]]
set merged_text [fingers::merge [read $channel]]
close $channel
check fingers_count {llength $merged} 5
check fingers_swapped_ends {lindex $merged 0} \
    {X0 s ga da vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.87 ps=6.87 w=4 l=1 nf=2}
check fingers_other_gate {lindex $merged 1} \
    {X2 db gb s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1 nf=1}
check fingers_shorted_dummy {lindex $merged 2} \
    {X3 s s s vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.6 as=0.2 ps=1.6 w=2 l=1 nf=1}
check fingers_other_width {lindex $merged 3} \
    {X4 db gb s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=4 l=1 nf=1}
check fingers_rest_kept {regexp -all -line {^(X5 da vss|Cw0 da db)} $merged_text} 2
fails fingers_garbled {merged_devices fingers_garbled.spice}
fails fingers_bare {merged_devices fingers_bare.spice}
fails fingers_missing {fingers::merge_file [file join $cases no_such_netlist.spice] [file join $cases unused.spice]}

# clock couplings into the null path in fF: pairs in either order and summed, holds less their dummies
proc coupling_figure {name figure} {
    return [format %.4g [dict get [coupling::figures [case_text $name]] $figure]]
}
check coupling_summed {coupling_figure coupling_known.spice p2_nout_ff} 0.018
check coupling_hold {coupling_figure coupling_known.spice p2_cm_cmr_ff} 0.25
check coupling_hold_swapped {coupling_figure coupling_swapped.spice p2_cm_cmr_ff} -0.25
check coupling_one_side {coupling_figure coupling_swapped.spice preset_cm_cmr_ff} -0.04
check coupling_scaled {coupling_figure coupling_known.spice p1_nip_ff} 0.03
check coupling_continued {coupling_figure coupling_known.spice p1_cn_cnr_ff} 0.05
check coupling_absent {coupling_figure coupling_known.spice preset_nout_ff} 0
check coupling_names {dict keys [coupling::figures [case_text coupling_known.spice]]} \
    {p2_nout_ff p2_nip_ff p2_cm_cmr_ff p2_cn_cnr_ff preset_nout_ff preset_nip_ff preset_cm_cmr_ff\
    preset_cn_cnr_ff p1_nout_ff p1_nip_ff p1_cm_cmr_ff p1_cn_cnr_ff}
check coupling_report {lindex [split [coupling::report [file join $cases coupling_known.spice]] \n] 0} \
    {p2_nout_ff = 0.01800}
fails coupling_missing {coupling::report [file join $cases no_such_netlist.spice]}
fails coupling_garbled {coupling::figures [case_text coupling_garbled.spice]}
fails coupling_bare {coupling::figures [case_text coupling_bare.spice]}
fails coupling_half_pair {coupling::figures [case_text coupling_half_pair.spice]}

# statistics and samples of make mismatch
proc statistics_of {values} {
    set figures [model::statistics $values]
    return [lmap name {count mean sigma worst} {rounded [dict get $figures $name]}]
}
check mismatch_known {statistics_of {1 -3 2}} {3 0 2.64575 -3}
check mismatch_worst_positive {statistics_of {-4 7 1}} {3 1.33333 5.50757 7}
check mismatch_worst_reversed {statistics_of {1 7 -4}} {3 1.33333 5.50757 7}
check mismatch_worst_negative {lindex [statistics_of {6 -9}] 3} -9
check mismatch_worst_negative_reversed {lindex [statistics_of {-9 6}] 3} -9
fails mismatch_one {model::statistics {4}}
fails mismatch_garbled_value {model::statistics {4 x5}}
check mismatch_sample {mismatch::sample [files::read_text [file join $cases mismatch_sample.log]]} {-4.25 612.5}
fails mismatch_sample_missing {mismatch::sample [files::read_text [file join $cases mismatch_sample_missing.log]]}
fails mismatch_sample_garbled {mismatch::sample [files::read_text [file join $cases mismatch_sample_garbled.log]]}
fails mismatch_no_log {files::read_text [file join $cases no_such_run.log]}

# inputs of the datasheet's plots: the offsets of make mismatch, the noise terms and the histogram bins
check plots_offsets_known {
    set offsets [plots::read_offsets [file join $cases plots_offsets.txt]]
    lmap corner {tt ss_cold ff_hot} {list [dict get $offsets $corner nulled] [dict get $offsets $corner raw]}
} {{{3.86926 -1.5} {-80.976 412.25}} {{2.25 0.5} {-1200 35.5}} {{-4.125 1e-1} {760.5 -2.5e2}}}
foreach case {garbled short nan no_corner twice} {
    fails plots_offsets_$case {plots::read_offsets [file join $cases plots_offsets_$case.txt]}
}
fails plots_offsets_missing {plots::read_offsets [file join $cases no_such_offsets.txt]}

proc noise_terms_of {name} {
    global cases
    return [plots::noise_terms [files::read_text [file join $cases $name]]]
}
check plots_noise_known {noise_terms_of plots_noise_run.txt} {vn_main_nv 12 vn_phase_a_nv 16 vn_phase_b_nv 15 vn_10k_nv 25}
foreach case {garbled missing total} {
    fails plots_noise_$case {noise_terms_of plots_noise_$case.txt}
}
fails plots_noise_no_log {noise_terms_of no_such_run.txt}

check plots_bin_width_two {rounded [plots::bin_width {-80 100 -20 40} 10]} 20
check plots_bin_width_reversed {rounded [plots::bin_width {40 -20 100 -80} 10]} 20
check plots_bin_width_five {rounded [plots::bin_width {0.5 -5.5} 2]} 5
check plots_bin_width_one {rounded [plots::bin_width {0 1200} 12]} 100
fails plots_bin_width_flat {plots::bin_width {2 2 2} 10}
fails plots_bin_width_single {plots::bin_width {2} 10}
fails plots_bin_width_garbled {plots::bin_width {2 x3} 10}

# last clock period written for the plot, on known waveforms in both orders: window ends in us, mean error of
# each phase in uV, and p1 and p2 in the middle of each phase
proc last_period_window {deck} {
    global cases
    set path [file join $cases last_period.txt]
    file delete $path
    set failed [catch {
        deck_figures $deck
        files::read_text $path
    } text]
    file delete $path
    if {$failed} {
        error $text
    }
    set times {}
    set sums {0.0 0.0}
    set counts {0 0}
    set levels {}
    foreach line [split [string trim $text] \n] {
        lassign $line time error - p1 - p2
        lappend times $time
        foreach phase {0 1} from {52e-6 62e-6} to {58e-6 68e-6} {
            if {$time > $from && $time < $to} {
                lset sums $phase [expr {[lindex $sums $phase] + $error}]
                lset counts $phase [expr {[lindex $counts $phase] + 1}]
            }
        }
        foreach phase {a b} middle {55e-6 65e-6} {
            if {abs($time - $middle) < 0.5e-6} {
                dict set levels $phase [list $p1 $p2]
            }
        }
    }
    return [list [format %.0f [expr {[lindex $times 0]*1e6}]] [format %.0f [expr {[lindex $times end]*1e6}]] \
        [format %.3g [expr {[lindex $sums 0]/[lindex $counts 0]*1e6}]] \
        [format %.3g [expr {[lindex $sums 1]/[lindex $counts 1]*1e6}]] \
        {*}[lmap level [concat [dict get $levels a] [dict get $levels b]] {format %.3g $level}]]
}
check last_period_known {last_period_window last_period_known.spice} {50 70 20 -10 1.8 0 0 1.8}
check last_period_swapped {last_period_window last_period_swapped.spice} {50 70 -10 20 1.8 0 0 1.8}
fails last_period_missing {last_period_window last_period_missing.spice}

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
