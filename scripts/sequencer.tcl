source [file join [file dirname [info script]] files.tcl]

namespace eval sequencer {
    variable ports {vdd vss clk rst_n hold clip preset en ready arm}
    variable supplies {VDD vdd VSS vss}
}

# a figure printed once as "NAME = INTEGER"
proc sequencer::count {text name} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*)\\s*\$" $text]
    if {[llength $found] == 0} {
        error "no line $name"
    }
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] lines $name"
    }
    set value [lindex $found 1]
    if {![string is integer -strict $value] || $value < 0} {
        error "unparsed value of $name: $value"
    }
    return $value
}

# worst setup and hold slack in ns from lines "setup_slack_s VALUE" and "hold_slack_s VALUE"
proc sequencer::slack {text period_ns} {
    set slack {}
    foreach check {setup hold} {
        set found [regexp -all -inline -line "^${check}_slack_s\\s+(\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "expected one line ${check}_slack_s, found [expr {[llength $found] / 2}]"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "unparsed ${check} slack: $value"
        }
        set value [expr {$value * 1e9}]
        if {abs($value) > $period_ns} {
            error "$check slack of $value ns is beyond the period, so the paths are unconstrained"
        }
        dict set slack $check $value
    }
    return $slack
}

# The route log and its metrics must agree on the violations left after the last iteration.
proc sequencer::route_violations {log metrics} {
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.?\s*$} $log]
    if {[llength $counts] == 0} {
        error "no violation count in the route log"
    }
    set from_log [lindex $counts end]
    set found [regexp -all -inline -line {"detailedroute__route__drc_errors"\s*:\s*([^,\s]*)\s*,?\s*$} $metrics]
    if {[llength $found] != 2} {
        error "expected one detailedroute__route__drc_errors in the route metrics"
    }
    set from_metrics [lindex $found 1]
    if {![string is integer -strict $from_metrics]} {
        error "unparsed route metric: $from_metrics"
    }
    if {$from_log != $from_metrics} {
        error "route log gives $from_log violations, its metrics $from_metrics"
    }
    return $from_log
}

# subcircuit names and port counts of a cell library
proc sequencer::cells {text} {
    set cells {}
    foreach line [sequencer::logical_lines $text] {
        if {[string match -nocase ".subckt *" $line]} {
            dict set cells [string tolower [lindex $line 1]] [expr {[llength $line] - 2}]
        }
    }
    if {[dict size $cells] == 0} {
        error "no subcircuits in the cell library"
    }
    return $cells
}

# SPICE lines with their continuations joined, comments dropped
proc sequencer::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "continuation without a line: $line"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Escaped names (cycle_count\[0\]$_DFFE_PN0P_) are replaced by plain ones, because ngspice
# reads a dollar sign after a blank as the start of a comment.
proc sequencer::plain_name {name} {
    regsub -all {\\} $name {} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# the routed CDL as one subcircuit az_sequencer on the cells of the kit's SPICE
proc sequencer::cdl_to_spice {cdl cells} {
    variable ports
    variable supplies
    set body {}
    set subcircuits 0
    set names {}
    set instances 0
    foreach line [sequencer::logical_lines $cdl] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt"} {
            incr subcircuits
            if {[lindex $fields 1] ne "az_sequencer"} {
                error "subcircuit [lindex $fields 1], not az_sequencer"
            }
            set given [lsort [string map $supplies [lrange $fields 2 end]]]
            if {$given ne [lsort $ports]} {
                error "ports [lrange $fields 2 end] do not match $ports"
            }
            continue
        }
        if {$keyword eq ".ends"} continue
        if {[string index $keyword 0] ne "x"} {
            error "unexpected line: $line"
        }
        set master [string tolower [lindex $fields end]]
        if {![dict exists $cells $master]} {
            error "cell $master is not in the kit's SPICE"
        }
        set nodes [lrange $fields 1 end-1]
        if {[llength $nodes] != [dict get $cells $master]} {
            error "[lindex $fields 0] has [llength $nodes] nodes, $master has [dict get $cells $master] ports"
        }
        set renamed {}
        foreach name [lrange $fields 0 end-1] {
            if {[dict exists $supplies $name]} {
                set plain [dict get $supplies $name]
            } else {
                set plain [sequencer::plain_name $name]
            }
            # ngspice ignores case
            set key [string tolower $plain]
            if {[dict exists $names $key] && [dict get $names $key] ne $name} {
                error "names [dict get $names $key] and $name both become $plain"
            }
            dict set names $key $name
            lappend renamed $plain
        }
        lappend body "[join $renamed] $master"
        incr instances
    }
    if {$subcircuits != 1} {
        error "$subcircuits subcircuits in the CDL, expected one"
    }
    if {$instances == 0} {
        error "no instances in the CDL"
    }
    return "* generated by scripts/flow.tcl from the routed az_sequencer (write_cdl)\n.subckt az_sequencer $ports\n[join $body \n]\n.ends az_sequencer\n"
}
