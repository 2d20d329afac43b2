set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sequencer.tcl]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "flow: $name is not set"
        exit 1
    }
}

set variant base
set work [file join $root build flow]
set results [file join $work results sky130hd az_sequencer $variant]
set output [file join $root build logic]
set kit_spice [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set masters [file join $env(FLOW_HOME) platforms sky130hd cdl sky130hd.cdl]

# stock flow, out of tree, from an empty variant so that no stage of an earlier run is reused
foreach kind {logs objects reports results} {
    file delete -force [file join $work $kind sky130hd az_sequencer $variant]
}
file mkdir $work $output
set log [file join $work flow.log]
set started [clock milliseconds]
if {[catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
        FLOW_VARIANT=$variant NUM_CORES=2 > $log 2>@1
} message]} {
    puts stderr "flow: the flow failed ($message), see $log"
    exit 1
}
foreach name {6_final.odb 6_final.v 6_final.spef 6_final.sdc} {
    if {![file exists [file join $results $name]]} {
        puts stderr "flow: no $name in $results"
        exit 1
    }
}
puts "flow: routed in [expr {([clock milliseconds] - $started) / 1000}] s, results in $results"

# transistor-level netlist
set cdl [file join $output az_sequencer.cdl]
set script [file join $output write_cdl.tcl]
set channel [open $script w]
puts $channel "read_db [file join $results 6_final.odb]"
puts $channel "write_cdl -masters $masters $cdl"
close $channel
file delete -force $cdl
if {[catch {exec openroad -no_init -exit $script > [file join $output write_cdl.log] 2>@1} message]} {
    puts stderr "flow: write_cdl failed ($message)"
    exit 1
}
if {[catch {
    set spice [sequencer::cdl_to_spice [files::read_text $cdl] \
        [sequencer::cells [files::read_text $kit_spice]]]
} message]} {
    puts stderr "flow: $message"
    exit 1
}
set channel [open [file join $output az_sequencer.spice] w]
puts -nonewline $channel $spice
close $channel
puts "flow: [regexp -all -line -nocase {^x} $spice] instances in [file join $output az_sequencer.spice]"
