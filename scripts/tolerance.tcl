# largest per-cycle difference between two transistor trajectories, each a file of 50 "cycle K VALUE" lines
set scripts [file dirname [info script]]
source [file join $scripts measure.tcl]
source [file join $scripts model.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/tolerance.tcl FIRST SECOND"
    exit 1
}
if {[catch {
    set first [measure::read_cycles [lindex $argv 0] 50]
    set second [measure::read_cycles [lindex $argv 1] 50]
    set largest [model::largest_difference $first $second]
    set worst 0
    foreach a $first b $second {
        incr cycle
        if {abs($a - $b) == $largest} {
            set worst $cycle
        }
    }
} message]} {
    puts stderr "tolerance: $message"
    exit 1
}
puts [format "largest_difference_uv = %.4g" [expr {1e6 * $largest}]]
puts "worst_cycle = $worst"
puts [format "residual_difference_uv = %.4g" [expr {1e6 * [model::agreement $first $second]}]]
