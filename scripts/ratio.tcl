# optimum-ratio analysis at each corner from the runs of make ratio; the argument is their folder
source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] files.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/ratio.tcl FOLDER"
    exit 1
}
set folder [lindex $argv 0]

proc sample_values {folder bench corner name} {
    set values {}
    for {set sample 1} {$sample <= 10} {incr sample} {
        set figures [model::figures [files::read_text [file join $folder offsets spec $bench ${corner}_sample_$sample run.log]]]
        if {![dict exists $figures $name]} {
            error "$bench at $corner sample $sample printed no $name"
        }
        lappend values [dict get $figures $name]
    }
    return $values
}

set status 0
foreach corner {tt ss_cold ff_hot} {
    if {[catch {
        set parameters [model::figures [files::read_text [file join $folder nominal spec parameters $corner command.log]]]
        foreach name {alpha_m alpha_n null_gain_0_db injection_m_uv injection_n_uv} {
            if {![dict exists $parameters $name]} {
                error "the parameter run at $corner printed no $name"
            }
        }
        set main_offsets [sample_values $folder main_offset $corner vos_mv]
        set null_offsets [sample_values $folder null_offset $corner offset_mv]
        set main_offset [expr {1e-3 * [model::three_sigma $main_offsets]}]
        set null_offset [expr {1e-3 * [model::three_sigma $null_offsets]}]
        set gain [expr {10 ** ([dict get $parameters null_gain_0_db] / 20.0)}]
        set terms [model::ratio_terms [dict get $parameters alpha_m] [dict get $parameters alpha_n] $gain \
            [expr {1e-6 * [dict get $parameters injection_m_uv]}] [expr {1e-6 * [dict get $parameters injection_n_uv]}] \
            $main_offset $null_offset]
    } message]} {
        puts stderr "ratio: $message"
        set status 1
        continue
    }
    puts "$corner:"
    puts [format "  alpha_m = %.4g, alpha_n = %.4g, alpha_m/alpha_n = %.4g (chosen)" \
        [dict get $parameters alpha_m] [dict get $parameters alpha_n] [dict get $terms ratio]]
    puts [format "  A_n = %.4g (%.2f dB at vhold), A'_n = A_n/alpha_n = %.4g" \
        $gain [dict get $parameters null_gain_0_db] [expr {$gain / [dict get $parameters alpha_n]}]]
    puts [format "  dVcm = %.4g uV, dVcn = %.4g uV" \
        [dict get $parameters injection_m_uv] [dict get $parameters injection_n_uv]]
    puts [format "  Vos,m = %.4g mV, Vos,n = %.4g mV (3 sigma of 10 samples)" \
        [expr {1e3 * $main_offset}] [expr {1e3 * $null_offset}]]
    puts [format "  (a Vos,m + Vos,n)/A'_n = %.4g uV, dVcn/alpha_n = %.4g uV, dVcm/(a alpha_n) = %.4g uV, sum %.4g uV" \
        [expr {1e6 * [dict get $terms offset_term]}] [expr {1e6 * [dict get $terms null_injection_term]}] \
        [expr {1e6 * [dict get $terms main_injection_term]}] [expr {1e6 * [dict get $terms total]}]]
    if {[dict exists $terms best_ratio]} {
        puts [format "  optimum: alpha_m/alpha_n = %.4g, alpha_n = %.4g, alpha_m = %.4g, sum %.4g uV" \
            [dict get $terms best_ratio] [dict get $terms best_alpha_n] [dict get $terms best_alpha_m] \
            [expr {1e6 * [dict get $terms best_total]}]]
    } else {
        puts "  optimum: undefined, because a step or an offset is zero"
    }
}
exit $status
