namespace eval fingers {}

# Magic extracts every finger of a drawn transistor as a device of its own, which
# multiplies the transistors of the whole-amplifier transients. This joins the
# fingers that share model, gate, bulk, length, finger width and the pair of
# source and drain nets into one device with nf, W the sum of the fingers and
# the junction areas and perimeters added per net. Everything else is kept.
proc fingers::merge {text} {
    set kept {}
    set groups {}
    set order {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt } $line]} {set inside 1}
        if {![regexp {^X} $line] || ![regexp {__[np]fet_} $line]} {
            lappend kept $line
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 12} {error "unparsed device line: $line"}
        lassign $fields name drain gate source bulk model
        set values {}
        foreach field [lrange $fields 6 end] {
            if {![regexp {^(ad|pd|as|ps|w|l)=([-+0-9.eE]+)$} $field all key value]} {
                error "unparsed device parameter $field in: $line"
            }
            dict set values $key $value
        }
        if {[dict size $values] != 6} {error "missing device parameter in: $line"}
        set ends [lsort [list $drain $source]]
        set key [list $model $gate $bulk {*}$ends [dict get $values l] [dict get $values w]]
        if {![dict exists $groups $key]} {
            lappend order $key
            lappend kept "@$key"
            dict set groups $key [dict create name $name drain $drain source $source count 0 area {} perimeter {}]
        }
        set group [dict get $groups $key]
        dict incr group count
        foreach {net area perimeter} [list $drain [dict get $values ad] [dict get $values pd] \
                                           $source [dict get $values as] [dict get $values ps]] {
            dict set group area $net [expr {[fingers::get [dict get $group area] $net] + $area}]
            dict set group perimeter $net [expr {[fingers::get [dict get $group perimeter] $net] + $perimeter}]
        }
        dict set groups $key $group
    }
    if {!$inside} {error "no .subckt in the netlist"}

    set result {}
    foreach line $kept {
        if {[string index $line 0] ne "@"} {
            lappend result $line
            continue
        }
        set key [string range $line 1 end]
        lassign $key model gate bulk
        set l [lindex $key end-1]
        set w [lindex $key end]
        set group [dict get $groups $key]
        set drain [dict get $group drain]
        set source [dict get $group source]
        set count [dict get $group count]
        set area [dict get $group area]
        set perimeter [dict get $group perimeter]
        if {$drain eq $source} {
            # drain and source shorted, as in an end dummy: halve the joined junction
            set ad [expr {[dict get $area $drain] / 2.0}]
            set as $ad
            set pd [expr {[dict get $perimeter $drain] / 2.0}]
            set ps $pd
        } else {
            set ad [dict get $area $drain]
            set as [dict get $area $source]
            set pd [dict get $perimeter $drain]
            set ps [dict get $perimeter $source]
        }
        lappend result [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%s nf=%d" \
            [dict get $group name] $drain $gate $source $bulk $model $ad $pd $as $ps \
            [expr {$w * $count}] $l $count]
    }
    return [join $result \n]
}

proc fingers::get {values net} {
    if {[dict exists $values $net]} {return [dict get $values $net]}
    return 0.0
}

proc fingers::merge_file {from to} {
    if {![file readable $from]} {error "no extracted netlist $from"}
    set channel [open $from]
    set text [read $channel]
    close $channel
    set merged [fingers::merge $text]
    set channel [open $to w]
    puts -nonewline $channel $merged
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/fingers.tcl EXTRACTED MERGED"
        exit 2
    }
    if {[catch {fingers::merge_file {*}$argv} message]} {
        puts stderr "fingers: $message"
        exit 1
    }
}
