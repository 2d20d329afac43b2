set root [pwd]
source [file join $root scripts sequencer.tcl]

set period_ns 20000.0
set results [file join $root build flow results sky130hd az_sequencer base]
set logs [file join $root build flow logs sky130hd az_sequencer base]
set libraries [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners [dict create \
    slow [file join $libraries sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $libraries sky130_fd_sc_hd__ff_n40C_1v95.lib]]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic timing]
}
file mkdir $folder

proc quit {message} {
    puts stderr "timing: $message"
    exit 1
}

# the derate must have reached the routed constraints
if {[catch {files::read_text [file join $results 6_final.sdc]} constraints]} {
    quit $constraints
}
foreach line {{set_timing_derate -early 0.9500} {set_timing_derate -late 1.0500}} {
    if {[string first $line $constraints] < 0} {
        quit "6_final.sdc lacks '$line'"
    }
}

# one corner loaded at a time
set figures {}
dict for {corner library} $corners {
    if {![file readable $library]} {
        quit "no Liberty for the $corner corner: $library"
    }
    set log [file join $folder $corner.log]
    set env(SEQUENCER_LIB) $library
    set env(SEQUENCER_RESULTS) $results
    if {[catch {exec openroad -no_init -exit [file join $root scripts corner_slack.tcl] > $log 2>@1} message]} {
        quit "OpenROAD failed at the $corner corner ($message), see $log"
    }
    if {[catch {sequencer::slack [files::read_text $log] $period_ns} slack]} {
        quit "$corner corner: $slack"
    }
    lappend figures setup_slack_${corner}_ns [dict get $slack setup] hold_slack_${corner}_ns [dict get $slack hold]
}

if {[catch {
    sequencer::route_violations [files::read_text [file join $logs 5_2_route.log]] \
        [files::read_text [file join $logs 5_2_route.json]]
} violations]} {
    quit $violations
}
lappend figures route_violations $violations

foreach {name value} $figures {
    if {[string match *_ns $name]} {
        puts [format "%s = %.4f" $name $value]
    } else {
        puts "$name = $value"
    }
}
