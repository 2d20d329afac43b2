# writes the datasheet's plots (doc/*.png) with gnuplot from the data files that `make plots` leaves in build/plots
set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build plots spec]

proc data_file {bench corner name} {
    global runs
    set path [file join $runs $bench $corner $name]
    if {![file readable $path] || [file size $path] == 0} {
        error "plots: no data $path"
    }
    return $path
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "plots: gnuplot failed: $message"
    }
}

set common {
set terminal pngcairo size 720,420 font "sans,10"
set grid
set key top right
}

# loop gain of the follower at tt
set loop [data_file follower tt follower_loop.txt]
gnuplot "$common
set output '[file join $root doc follower_loop.png]'
set logscale x
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'loop gain (dB)'
set y2label 'loop phase (deg)'
set ytics nomirror
set y2tics
set xrange \[10:1e9\]
plot '$loop' using 1:2 with lines lw 2 title 'gain', '$loop' using 3:4 axes x1y2 with lines lw 2 title 'phase'
"

# input-referred noise of the main path at tt
set noise [data_file noise tt main_noise.txt]
gnuplot "$common
set output '[file join $root doc main_noise.png]'
set logscale xy
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'input-referred noise (nV/rtHz)'
plot '$noise' using 1:(\$2*1e9) with lines lw 2 title 'main path, loops held'
"

# nulling of an injected 10 mV, transistors and model, at tt
set transistors [data_file convergence tt transistor_cycles.txt]
set model [data_file convergence tt model_cycles.txt]
gnuplot "$common
set output '[file join $root doc convergence.png]'
set logscale y
set format y '10^{%L}'
set xlabel 'clock period'
set ylabel 'offset magnitude (V)'
plot '$transistors' using 2:(abs(\$3)) with linespoints lw 2 title 'transistors', \\
     '$model' using 2:(abs(\$3)) with linespoints lw 2 title 'model'
"
puts "plots: doc/follower_loop.png doc/main_noise.png doc/convergence.png"
