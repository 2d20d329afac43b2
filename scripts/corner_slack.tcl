foreach name {SEQUENCER_LIB SEQUENCER_RESULTS} {
    if {![info exists env($name)]} {
        puts stderr "corner_slack: $name is not set"
        exit 1
    }
}
set results $env(SEQUENCER_RESULTS)

read_liberty $env(SEQUENCER_LIB)
read_db [file join $results 6_final.odb]
read_spef [file join $results 6_final.spef]
read_sdc [file join $results 6_final.sdc]
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -violators

# seconds, whatever the units of the Liberty
puts "setup_slack_s [sta::worst_slack_cmd max]"
puts "hold_slack_s [sta::worst_slack_cmd min]"
