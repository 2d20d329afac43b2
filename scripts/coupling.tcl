namespace eval coupling {
    variable clocks {p2 preset p1 p1b p2b}
    variable victims {nout nip}
    variable holds {{cm cmr} {cn cnr}}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# a SPICE value in farads, with an optional scale factor and unit
proc coupling::farads {text} {
    variable scales
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|mil|m|u|n|p|f|a)?(f)?$} \
            $text all number scale unit]} {
        error "unreadable capacitance $text"
    }
    if {$scale ne ""} {
        set number [expr {$number * [dict get $scales $scale]}]
    }
    return [expr {double($number)}]
}

# capacitance between each pair of nets, summed over every capacitor line in either order, and the nets that
# the netlist names on its subcircuit lines and capacitors
proc coupling::read {text} {
    regsub -all {\n\+} $text { } text
    set pairs {}
    set nets {}
    set count 0
    foreach line [split $text \n] {
        regsub {\s[*;$].*} [string tolower $line] {} line
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        set first [lindex $fields 0]
        if {$first eq ".subckt"} {
            lappend nets {*}[lrange $fields 2 end]
            continue
        }
        if {[string index $first 0] ne "c"} continue
        if {[llength $fields] < 4} {error "short capacitor line: $line"}
        lassign $fields name a b value
        foreach field [lrange $fields 4 end] {
            if {![regexp {^[a-z_]+=\S+$} $field]} {error "unparsed capacitor line: $line"}
        }
        if {[catch {farads $value} farads]} {error "$farads in: $line"}
        set key [lsort [list $a $b]]
        dict set pairs $key [expr {[get $pairs $key] + $farads}]
        lappend nets $a $b
        incr count
    }
    if {$count == 0} {error "no capacitor lines in the netlist"}
    return [dict create pairs $pairs nets [lsort -unique $nets]]
}

proc coupling::get {pairs key} {
    if {[dict exists $pairs $key]} {return [dict get $pairs $key]}
    return 0.0
}

proc coupling::between {netlist a b} {
    return [get [dict get $netlist pairs] [lsort [list $a $b]]]
}

# figures in fF: each clock net to each victim, and the coupling of each hold node less that of its dummy
proc coupling::figures {text} {
    variable clocks
    variable victims
    variable holds
    set netlist [read $text]
    set nets [dict get $netlist nets]
    set result {}
    foreach clock $clocks {
        if {$clock ni $nets} continue
        foreach victim $victims {
            if {$victim ni $nets} continue
            lappend result ${clock}_${victim}_ff [expr {1e15 * [between $netlist $clock $victim]}]
        }
        foreach pair $holds {
            lassign $pair hold dummy
            set present [expr {($hold in $nets) + ($dummy in $nets)}]
            if {$present == 0} continue
            if {$present == 1} {error "$hold and $dummy must both be in the netlist"}
            set difference [expr {[between $netlist $clock $hold] - [between $netlist $clock $dummy]}]
            lappend result ${clock}_${hold}_${dummy}_ff [expr {1e15 * $difference}]
        }
    }
    if {[llength $result] == 0} {error "no clock net with a victim or a hold node in the netlist"}
    return $result
}

proc coupling::report {path} {
    if {![file readable $path]} {error "no readable netlist $path"}
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set lines {}
    foreach {name value} [figures $text] {
        lappend lines [format "%s = %.5f" $name $value]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_NETLIST)] && $env(SIGNOFF_NETLIST) ne ""} {
        set path $env(SIGNOFF_NETLIST)
    } else {
        puts stderr "usage: tclsh scripts/coupling.tcl [NETLIST], or with SIGNOFF_NETLIST set"
        exit 2
    }
    if {[catch {coupling::report $path} text]} {
        puts stderr "coupling: $text"
        exit 1
    }
    puts $text
}
