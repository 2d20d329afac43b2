set root [pwd]
source [file join $root scripts sequencer.tcl]

set rtl [file join $root rtl az_sequencer.sv]
set model [file join $root model az_opamp_model.sv]
set parameters [file join $root tests cases model_parameters_tt.txt]
set verilog [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set gates [list [file join $root build flow results sky130hd az_sequencer base 6_final.v] \
    [file join $verilog primitives.v] [file join $verilog sky130_fd_sc_hd.v]]
set bench [file join $root tb az_sequencer_tb.sv]
set reset_test [file join $root tb az_sequencer_reset_tb.sv]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic bench]
}
file mkdir $folder

proc quit {message} {
    puts stderr "logic: $message"
    exit 1
}

proc simulate {name top sources {defines {}} {plusargs {}}} {
    global folder
    foreach source $sources {
        if {![file readable $source]} {
            quit "no file $source"
        }
    }
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    if {[catch {exec iverilog -g2012 {*}$defines -s $top -o $image {*}$sources > $log 2>@1} message]} {
        quit "iverilog failed on $name, see $log"
    }
    if {[catch {exec vvp -n $image {*}$plusargs >> $log 2>@1} message]} {
        quit "vvp failed on $name ($message), see $log"
    }
    return [files::read_text $log]
}

set gate_defines {-DFUNCTIONAL -DUNIT_DELAY=#1}
set model_plusarg [list +model_parameters=$parameters]
if {![file readable $parameters]} {
    quit "no model parameters $parameters"
}

set failures 0
set unknown 0
foreach {name top sources defines plusargs} [list \
    bench_rtl az_sequencer_tb [list $rtl $model $bench] {} $model_plusarg \
    bench_gates az_sequencer_tb [list {*}$gates $model $bench] $gate_defines $model_plusarg \
    reset_rtl az_sequencer_reset_tb [list $rtl $reset_test] {} {} \
    reset_gates az_sequencer_reset_tb [list {*}$gates $reset_test] $gate_defines {}] {
    set log [simulate $name $top $sources $defines $plusargs]
    if {[string match bench_* $name]} {
        set figure failures
    } else {
        set figure unknown_outputs
    }
    if {[catch {sequencer::count $log $figure} count]} {
        quit "$name: $count"
    }
    puts "logic: $name gives $count"
    foreach line [split $log \n] {
        if {[string match "FAIL *" $line] || [string match "unknown *" $line]} {
            puts "  $line"
        }
    }
    if {$figure eq "failures"} {
        incr failures $count
    } else {
        incr unknown $count
    }
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
