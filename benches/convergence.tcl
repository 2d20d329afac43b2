set scripts [file join [file dirname [info script]] .. scripts]
source [file join $scripts measure.tcl]
source [file join $scripts deck.tcl]
source [file join $scripts model.tcl]

set cycles 50
set injection 10e-3

# --parameters runs the parameter decks alone; --reltol sets the tolerance of the whole-amplifier run;
# --sequenced runs the whole amplifier alone, with preset, en and arm from the routed sequencer
set parameters_only 0
set sequenced 0
set reltol ""
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --parameters {
            set parameters_only 1
        }
        --sequenced {
            set sequenced 1
        }
        --injection {
            set arguments [lassign $arguments injection]
            if {![string is double -strict $injection] || $injection == 0} {
                puts stderr "convergence: --injection needs a non-zero number of volts"
                exit 1
            }
        }
        --reltol {
            set arguments [lassign $arguments reltol]
            if {![string is double -strict $reltol] || $reltol <= 0} {
                puts stderr "convergence: --reltol needs a positive number"
                exit 1
            }
        }
        default {
            puts stderr "convergence: unknown option $option"
            exit 1
        }
    }
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VCM} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "convergence: $name is not set"
        exit 1
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)

set transistor_file [file join $folder transistor_cycles.txt]
set model_file [file join $folder model_cycles.txt]
set parameter_file [file join $folder model_parameters.txt]
file delete -force $transistor_file $model_file $parameter_file

set spiceinit [open [file join $folder .spiceinit] w]
puts $spiceinit "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $spiceinit

proc fail {message} {
    puts stderr "convergence: $message"
    exit 1
}

# an error line that matches one of tolerated is a measure whose failure the caller checks itself
proc run_deck {path {tolerated {}}} {
    set log [file rootname $path].log
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        fail "ngspice failed on $path: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {![regexp {^\s*Error} $line]} continue
        set known 0
        foreach pattern $tolerated {
            if {[regexp $pattern $line]} {
                set known 1
            }
        }
        if {!$known} {
            fail "ngspice reported an error in $path: $line"
        }
    }
    return $text
}

# mean error of each of the 50 nulling cycles, into transistor_cycles.txt, for the control blocks below
set cycle_means {let error = (v(out) - v(vref))/100
let k = 1
while k <= 50
  let start = 110u + (k - 1)*20u
  let stop = start + 20u
  let cycle = 1e9
  meas tran cycle avg error from=$&start to=$&stop
  echo "cycle $&k $&cycle" >> transistor_cycles.txt
  let k = k + 1
end
}

# the whole amplifier with the injection source, from its operating point with preset and en from sources, or
# sequenced from power-up by the routed sequencer
proc write_deck {path control} {
    global env root injection reltol sequenced
    set channel [open $path w]
    puts $channel "nulling of an offset injected in series with the main path"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    if {$reltol ne ""} {
        puts $channel ".options reltol=$reltol"
    }
    puts $channel [deck::injected_top [file join $root spice az_opamp.spice]]
    puts $channel ".param signal=0"
    puts $channel ".param injection=$injection"
    if {$sequenced} {
        puts $channel ".param settled=0"
        puts $channel ".include [file join $root benches channel.spice]"
        puts $channel [string map [list {$ROOT} $root] [files::read_text [file join $root benches sequencer.spice]]]
        puts $channel "vholdsource holdsource 0 0"
    } else {
        puts $channel ".param enable_at=110.002u"
        puts $channel ".param settled=1"
        puts $channel ".include [file join $root benches channel.spice]"
        puts $channel ".include [file join $root benches sequence.spice]"
    }
    puts $channel $control
    close $channel
}

# sequenced from power-up: 50 cycles of the whole amplifier alone, and the first rise of arm against the first
# fall of clip once the loops run
if {$sequenced} {
    if {![file readable [file join $root build logic az_sequencer_cosim.vvp]]} {
        fail "no routed sequencer build/logic/az_sequencer_cosim.vvp (make logic)"
    }
    cd $folder
    write_deck [file join $folder sequenced.spice] [string map [list @CYCLES $cycle_means] {.control
save v(out) v(vref) v(vdd) v(clip) v(arm) v(en)
tran 100n 1110.5u uic
@CYCLES
* a clip that never falls once en has risen leaves the run's end as its time
let half = 0.5*v(vdd)[length(v(vdd)) - 1]
let run_end = time[length(time) - 1]
let en_rise = -1
meas tran en_rise when v(en)=$&half rise=1
let clip_fall = run_end
meas tran clip_fall when v(clip)=$&half fall=1 td=$&en_rise
let arm_rise = -1
meas tran arm_rise when v(arm)=$&half rise=1
let en_rise_us = en_rise*1e6
let clip_fall_us = clip_fall*1e6
let arm_rise_us = arm_rise*1e6
echo "en_rise_us = $&en_rise_us"
echo "clip_fall_us = $&clip_fall_us"
echo "arm_rise_us = $&arm_rise_us"
.endc
.end}]
    set text [run_deck [file join $folder sequenced.spice] {{^Error: measure  clip_fall  when\(WHEN\) : out of interval$}}]
    if {[catch {measure::read_cycles $transistor_file $cycles} offsets]} {
        fail $offsets
    }
    foreach value $offsets {
        if {abs($value) > 1.0} {
            fail "a cycle measurement failed"
        }
    }
    set times [model::figures $text]
    foreach name {en_rise_us clip_fall_us arm_rise_us} {
        if {![dict exists $times $name]} {
            fail "the sequenced run printed no $name"
        }
    }
    if {[dict get $times en_rise_us] < 0 || [dict get $times arm_rise_us] < 0} {
        fail "en or arm never rose"
    }
    puts "residual_uv = [format %.4g [expr {1e6 * [measure::residual $offsets]}]]"
    puts "overshoot_pct = [format %.4g [measure::overshoot_pct $offsets $injection]]"
    puts "clip_fall_us = [format %.6g [dict get $times clip_fall_us]]"
    puts "arm_rise_us = [format %.6g [dict get $times arm_rise_us]]"
    puts "arm_margin_us = [format %.6g [expr {[dict get $times arm_rise_us] - [dict get $times clip_fall_us]}]]"
    exit 0
}

# parameter decks

set blocks [file join $root benches blocks]
set parameter_decks [list \
    correction [file join $root benches model correction_slope.spice] \
    injection [file join $blocks injection.spice] \
    null_injection [file join $blocks null_injection.spice] \
    null_gain [file join $blocks null_gain.spice] \
    main_offset [file join $blocks main_offset.spice] \
    null_offset [file join $blocks null_offset.spice] \
    null_phase_a [file join $blocks null_phase_a.spice] \
    sharing [file join $root benches model sharing.spice] \
    phase_b [file join $root benches model phase_b.spice] \
    clip [file join $blocks clip.spice]]

cd $folder

set figures {}
foreach {name source} $parameter_decks {
    set path [file join $folder parameters_$name.spice]
    if {[catch {model::block_deck $source [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] \
            [dict create injection $injection] [file join $blocks bias_reference.spice]} text]} {
        fail $text
    }
    set channel [open $path w]
    puts $channel $text
    close $channel
    set text [run_deck $path]
    set deck_figures [model::figures $text]
    if {$name eq "null_gain"} {
        if {[catch {model::gain_table $text} table]} {
            fail "null_gain: $table"
        }
        set deck_figures [dict merge $deck_figures $table]
    }
    dict set figures $name $deck_figures
}
dict set figures channel [dict create vref_v $env(SIGNOFF_VCM)]
if {[catch {model::parameters $figures} parameters]} {
    fail $parameters
}
model::write_parameters $parameter_file $parameters \
    "measured by the block benches of the convergence command at corner $env(SIGNOFF_CORNER)"

if {$parameters_only} {
    dict for {name value} $parameters {
        puts "$name = [format %.6g $value]"
    }
    exit 0
}

# model

set program [file join $folder model.vvp]
if {[catch {exec iverilog -g2012 -o $program [file join $root model az_opamp_model.sv] \
        [file join $root model convergence_tb.sv] 2>@1} message]} {
    fail "iverilog failed: $message"
}
if {[catch {exec vvp -n $program +model_parameters=$parameter_file +injection=$injection +cycles=$cycles \
        +trajectory=$model_file > [file join $folder model.log] 2>@1} message]} {
    fail "the model failed: $message"
}
if {[catch {measure::read_cycles $model_file $cycles} model_offsets]} {
    fail $model_offsets
}

# transistors

write_deck [file join $folder convergence.spice] [string map [list @CYCLES $cycle_means] {.control
save v(out) v(vref)
tran 100n 1110.5u
@CYCLES.endc
.end}]
run_deck [file join $folder convergence.spice]

if {[catch {measure::read_cycles $transistor_file $cycles} offsets]} {
    fail $offsets
}
foreach value $offsets {
    if {abs($value) > 1.0} {
        fail "a cycle measurement failed"
    }
}

# figures

puts "overshoot_pct = [format %.4g [measure::overshoot_pct $offsets $injection]]"
puts "residual_uv = [format %.4g [expr {1e6 * [measure::residual $offsets]}]]"
puts "model_residual_uv = [format %.4g [expr {1e6 * [measure::residual $model_offsets]}]]"
puts "agreement_uv = [format %.4g [expr {1e6 * [model::agreement $offsets $model_offsets]}]]"
puts "largest_difference_uv = [format %.4g [expr {1e6 * [model::largest_difference $offsets $model_offsets]}]]"
dict for {name value} $parameters {
    puts "$name = [format %.6g $value]"
}
