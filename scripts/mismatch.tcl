# offsets of the mismatch samples of make mismatch, nulled and raw, with their statistics per corner
source [file join [file dirname [info script]] files.tcl]

namespace eval mismatch {}

# mean, sample standard deviation, and the value of largest magnitude with its sign
proc mismatch::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count values, at least 2 needed"
    }
    set sum 0.0
    set worst 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
        set sum [expr {$sum + $value}]
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] worst $worst]
}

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
                set figures [mismatch::statistics [set $name]]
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
