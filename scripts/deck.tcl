source [file join [file dirname [info script]] files.tcl]

namespace eval deck {}

# the top level with a bench source in series with the main path's non-inverting input
proc deck::injected_top {path} {
    set text [files::read_text $path]

    set count [regsub -line -all {^(xcore\s+\S+\s+\S+\s+)inp(\s)} $text {\1inp_main\2} text]
    if {$count != 1} {
        error "$path has $count xcore lines with inp, not one"
    }
    set count [regsub -line -all {^\.ends az_opamp\s*$} $text "vinjection inp_main inp dc {injection}\n.ends az_opamp" text]
    if {$count != 1} {
        error "$path has $count .ends az_opamp lines, not one"
    }
    return $text
}
