# offsets of the mismatch samples of make mismatch, nulled and raw, with their statistics per corner
source [file join [file dirname [info script]] files.tcl]
source [file join [file dirname [info script]] model.tcl]

namespace eval mismatch {}

# the two offsets that the offset bench prints for one sample
proc mismatch::sample {text} {
    set offsets {}
    foreach name {vos_signed_uv raw_offset_uv} {
        set lines [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $lines] != 2} {
            error "no single line $name"
        }
        set value [lindex $lines 1]
        if {![string is double -strict $value]} {
            error "unparsed $name: $value"
        }
        lappend offsets $value
    }
    return $offsets
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/mismatch.tcl FOLDER SAMPLES"
        exit 1
    }
    lassign $argv folder count
    set table [open [file join $folder offsets.txt] w]
    puts $table "# corner sample nulled_uv raw_uv, written by scripts/mismatch.tcl"
    set status 0
    foreach corner {tt ss_cold ff_hot} {
        set nulled {}
        set raw {}
        if {[catch {
            for {set index 1} {$index <= $count} {incr index} {
                set path [file join $folder spec offset ${corner}_sample_$index run.log]
                lassign [mismatch::sample [files::read_text $path]] after before
                lappend nulled $after
                lappend raw $before
                puts $table "$corner $index $after $before"
            }
            foreach name {nulled raw} {
                set figures [model::statistics [set $name]]
                puts [format "%-8s %-7s %2d samples: mean %9.3f uV, sigma %8.3f uV, worst %9.3f uV" $corner $name \
                    [dict get $figures count] [dict get $figures mean] [dict get $figures sigma] [dict get $figures worst]]
            }
        } message]} {
            puts stderr "mismatch: $corner: $message"
            set status 1
        }
    }
    close $table
    exit $status
}
