# the datasheet's plots (doc/*.png), drawn with gnuplot from the runs of make plots and the table of make mismatch
source [file join [file dirname [info script]] mismatch.tcl]

namespace eval plots {
    variable corners {tt ss_cold ff_hot}
    variable noise_terms {vn_main_nv vn_phase_a_nv vn_phase_b_nv vn_10k_nv}
    variable common {set terminal pngcairo size 720,420 font "sans,10"
set grid
set key top right
}
}

# a plain decimal number, which rules out hexadecimal, nan and inf
proc plots::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# offsets.txt of make mismatch: per corner, the nulled and the raw offset of each sample in uV
proc plots::read_offsets {path} {
    variable corners
    set offsets {}
    set seen {}
    set row 0
    foreach line [split [files::read_text $path] \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "$path line $row: not 'corner sample nulled_uv raw_uv': $line"
        }
        lassign $fields corner sample nulled raw
        if {$corner ni $corners} {
            error "$path line $row: unknown corner $corner"
        }
        if {![regexp {^[1-9][0-9]*$} $sample]} {
            error "$path line $row: sample is not a positive whole number: $sample"
        }
        foreach value [list $nulled $raw] {
            if {![number $value]} {
                error "$path line $row: not a number: $value"
            }
        }
        if {"$corner $sample" in $seen} {
            error "$path line $row: $corner sample $sample appears twice"
        }
        lappend seen "$corner $sample"
        dict lappend offsets $corner,nulled $nulled
        dict lappend offsets $corner,raw $raw
    }
    set result {}
    foreach corner $corners {
        if {![dict exists $offsets $corner,nulled]} {
            error "$path holds no sample of corner $corner"
        }
        dict set result $corner [dict create nulled [dict get $offsets $corner,nulled] raw [dict get $offsets $corner,raw]]
    }
    return $result
}

# the terms of the noise estimate that the noise bench prints, in nV/rtHz
proc plots::noise_terms {text} {
    variable noise_terms
    set terms {}
    foreach name $noise_terms {
        set lines [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $lines] != 2} {
            error "no single line $name"
        }
        set value [lindex $lines 1]
        if {![number $value] || $value <= 0} {
            error "unparsed $name: $value"
        }
        dict set terms $name $value
    }

    # the total is the root sum of squares of the other three, which the plot states
    set squares 0.0
    foreach name [lrange $noise_terms 0 end-1] {
        set squares [expr {$squares + [dict get $terms $name] ** 2}]
    }
    set total [dict get $terms vn_10k_nv]
    if {abs(sqrt($squares) - $total) > 1e-3 * $total} {
        error "vn_10k_nv $total is not the root sum of squares of its terms ([format %.6g [expr {sqrt($squares)}]])"
    }
    return $terms
}

# histogram bin of 1, 2 or 5 times a power of ten that splits the range of the values into about count bins
proc plots::bin_width {values count} {
    if {[llength $values] < 2} {
        error "[llength $values] values, at least 2 needed"
    }
    set low [lindex $values 0]
    set high $low
    foreach value $values {
        if {![number $value]} {
            error "not a number: $value"
        }
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    if {$high == $low} {
        error "the values do not spread"
    }
    set rough [expr {double($high - $low) / $count}]
    set decade [expr {10.0 ** floor(log10($rough))}]
    foreach step {1 2 5 10} {
        if {$step * $decade >= $rough} {
            return [expr {$step * $decade}]
        }
    }
}

# a run's file in build/plots, which must hold data
proc plots::data_file {path} {
    if {![file readable $path] || [file size $path] == 0} {
        error "no data $path"
    }
    return $path
}

# gnuplot on the common settings and the script with its @names replaced, into doc/NAME.png
proc plots::draw {root name script {replacements {}}} {
    variable common
    set output [file join $root doc $name.png]
    file delete $output
    set text "${common}set output '$output'\n[string map $replacements $script]"
    if {[catch {exec gnuplot << $text} message]} {
        error "gnuplot failed on $name: $message"
    }
    if {![file exists $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output"
    }
    return $output
}

# values in a gnuplot data block, one a line
proc plots::block {name values} {
    return "\$$name << EOD\n[join $values \n]\nEOD\n"
}

proc plots::follower_loop {root runs} {
    variable corners
    set files {}
    foreach corner $corners {
        lappend files [data_file [file join $runs corners spec follower $corner follower_loop_b.txt]]
    }
    draw $root follower_loop {
files = "@FILES"
names = "@CORNERS"
set multiplot layout 2,1 title "follower loop gain in phase B, 5 kOhm bridge source, core extracted"
set lmargin 10
set rmargin 3
set logscale x
set xrange [10:1e9]
set format x ""
set ylabel "loop gain (dB)"
set arrow from graph 0, first 0 to graph 1, first 0 nohead dashtype 2
plot for [i=1:words(files)] word(files, i) using 1:2 with lines lw 2 title word(names, i) noenhanced
unset arrow
unset key
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "loop phase (deg)"
set ytics 90
set arrow from graph 0, first -180 to graph 1, first -180 nohead dashtype 2
plot for [i=1:words(files)] word(files, i) using 3:4 with lines lw 2
unset multiplot
} [list @FILES [join $files] @CORNERS [join $corners]]
}

proc plots::convergence {root runs} {
    set folder [file join $runs typical spec convergence tt]
    draw $root convergence {
set logscale y
set format y "10^{%L}"
set xlabel "clock period"
set ylabel "offset magnitude (V)"
set title "nulling of an injected 10 mV at tt, transistors with the core extracted, and the model"
plot "@TRANSISTORS" using 2:(abs($3)) with linespoints lw 2 title "transistors", \
     "@MODEL" using 2:(abs($3)) with linespoints lw 2 title "model"
} [list @TRANSISTORS [data_file [file join $folder transistor_cycles.txt]] \
        @MODEL [data_file [file join $folder model_cycles.txt]]]
}

proc plots::main_noise {root runs} {
    variable noise_terms
    set folder [file join $runs typical spec noise tt]
    set terms [noise_terms [files::read_text [data_file [file join $folder run.log]]]]

    # each term as a short line around 10 kHz
    set lines {}
    set replacements {}
    foreach name $noise_terms {
        set value [dict get $terms $name]
        lappend lines "7e3 $value" "14e3 $value" "" ""
        lappend replacements @$name [format %.1f $value]
    }
    lappend replacements @TERMS [block terms $lines] @SPECTRUM [data_file [file join $folder main_noise.txt]]
    draw $root main_noise {@TERMS
set logscale xy
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "input-referred noise (nV/rtHz)"
set title "main path noise at tt, core extracted\nthe total at 10 kHz is an estimate, since ngspice has no periodic noise analysis"
set xrange [1e3:1e5]
set yrange [8:300]
set ytics (10, 20, 30, 50, 100, 200, 300)
plot "@SPECTRUM" using 1:($2*1e9) with lines lw 2 title "main path spectrum, loops held", \
     $terms index 0 with lines lw 4 title "main path at 10 kHz (@vn_main_nv)", \
     $terms index 1 with lines lw 4 title "null noise folded in phase A (@vn_phase_a_nv)", \
     $terms index 2 with lines lw 4 title "null noise folded in phase B (@vn_phase_b_nv)", \
     $terms index 3 with lines lw 4 linecolor "black" title "estimated total, root sum of squares (@vn_10k_nv)"
} $replacements
}

proc plots::last_period {root runs} {
    draw $root last_period {
set multiplot layout 2,1 title "last clock period of the offset bench at tt, nominal, core extracted"
set lmargin 10
set rmargin 3
set xrange [1090:1110]
set format x ""
set ylabel "(out - vref)/100 (uV)"
set offsets 0, 0, graph 0.3, graph 0.05
set object 1 rect from 1090, graph 0 to 1100, graph 1 behind fillcolor rgb "#e8eef8" fillstyle solid noborder
set label 1 "phase A (clk high)" at 1095, graph 0.9 center
set label 2 "phase B (clk low)" at 1105, graph 0.9 center
plot "@FILE" using ($1*1e6):($2*1e6) with lines lw 2 notitle
unset object 1
unset label 1
unset label 2
set offsets 0, 0, 0, 0
set format x "%g"
set xlabel "time (us)"
set ylabel "p1, p2 (V)"
set yrange [-0.2:2.8]
set ytics 0.6
set key top center horizontal
plot "@FILE" using ($3*1e6):4 with lines lw 2 title "p1", \
     "@FILE" using ($5*1e6):6 with lines lw 2 title "p2"
unset multiplot
} [list @FILE [data_file [file join $runs typical spec offset tt last_period.txt]]]
}

proc plots::overload {root runs} {
    draw $root overload {
set multiplot layout 3,1 title "five periods clipped at the upper rail at tt, nominal, core extracted"
set lmargin 10
set rmargin 3
set xrange [500:860]
set format x ""
set ylabel "out (V)"
plot "@FILE" using ($1*1e6):2 with lines lw 2 notitle
set ylabel "clip, p2m (V)"
set yrange [-0.2:2.8]
set ytics 0.6
set key top right horizontal
plot "@FILE" using ($3*1e6):4 with lines lw 2 title "clip", \
     "@FILE" using ($5*1e6):6 with lines lw 1 title "p2m"
unset key
set autoscale y
set ytics autofreq
set format x "%g"
set xlabel "time (us)"
set ylabel "V(cm) - V(cmr) (mV)"
plot "@FILE" using ($7*1e6):($8*1e3) with lines lw 2 notitle
unset multiplot
} [list @FILE [data_file [file join $runs overload spec overload tt overload_trace.txt]]]
}

proc plots::offset_histogram {root offsets} {
    variable corners
    set replacements {}
    foreach kind {nulled raw} {
        set values {}
        set blocks {}
        set clauses {}
        foreach corner $corners {
            set samples [dict get $offsets $corner $kind]
            lappend values {*}$samples
            append blocks [block ${kind}_$corner $samples]
            set figures [model::statistics $samples]
            set title [format "%s (%d): mean %.3g, sigma %.3g" $corner [dict get $figures count] [dict get $figures mean] \
                [dict get $figures sigma]]

            # the corners side by side in each bin
            set shift [expr {[lsearch $corners $corner] - 1}]
            lappend clauses "\$${kind}_$corner using (bin(\$1, w) + $shift*w/3):(1) smooth frequency with boxes\
                title \"$title\" noenhanced"
        }
        lappend replacements @[string toupper $kind]_BLOCKS $blocks @[string toupper $kind]_PLOT [join $clauses ", "] \
            @[string toupper $kind]_WIDTH [bin_width $values 12]
    }
    draw $root offset_histogram {@NULLED_BLOCKS
@RAW_BLOCKS
bin(x, width) = width*floor(x/width) + width/2
set multiplot layout 2,1
set style fill solid 0.6 border -1
set ylabel "samples"
set yrange [0:*]
set ytics 2
set offsets graph 0.03, graph 0.03, graph 0.1, 0
set lmargin 8
set rmargin at screen 0.6
set key at screen 0.62, graph 1 left top Left reverse samplen 1 font ",9"
set title "offset after nulling, core extracted (samples, mean and sigma in uV)"
set xlabel "offset (uV)"
w = @NULLED_WIDTH
set boxwidth w/3 absolute
plot @NULLED_PLOT
set title "raw offset of the same samples before nulling"
set xlabel "raw offset (uV)"
w = @RAW_WIDTH
set boxwidth w/3 absolute
plot @RAW_PLOT
unset multiplot
} $replacements
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set check_only 0
    if {[lindex $argv 0] eq "--check"} {
        set check_only 1
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] != [expr {$check_only ? 1 : 2}]} {
        puts stderr "usage: tclsh scripts/plots.tcl --check OFFSETS | tclsh scripts/plots.tcl RUNS OFFSETS"
        exit 1
    }
    set table [lindex $argv end]
    if {![file readable $table]} {
        puts stderr "plots: no file $table, which make mismatch writes"
        exit 1
    }
    if {[catch {plots::read_offsets $table} offsets]} {
        puts stderr "plots: $offsets"
        exit 1
    }
    if {$check_only} {
        exit 0
    }

    set runs [file normalize [lindex $argv 0]]
    set status 0
    set figures [list \
        [list plots::follower_loop $root $runs] \
        [list plots::convergence $root $runs] \
        [list plots::main_noise $root $runs] \
        [list plots::last_period $root $runs] \
        [list plots::overload $root $runs] \
        [list plots::offset_histogram $root $offsets]]
    foreach figure $figures {
        if {[catch $figure message]} {
            puts stderr "plots: [namespace tail [lindex $figure 0]]: $message"
            set status 1
        } else {
            puts "plots: wrote $message"
        }
    }
    exit $status
}
