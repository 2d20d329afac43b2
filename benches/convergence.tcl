set scripts [file join [file dirname [info script]] .. scripts]
source [file join $scripts measure.tcl]
source [file join $scripts deck.tcl]

set cycles 50
set injection 10e-3

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "convergence: $name is not set"
        exit 1
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)

set cycle_file [file join $folder cycles.txt]
file delete -force $cycle_file

set spiceinit [open [file join $folder .spiceinit] w]
puts $spiceinit "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $spiceinit

proc write_deck {path circuit control} {
    global env root injection
    set channel [open $path w]
    puts $channel "nulling of an offset injected in series with the main path"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel [deck::injected_top [file join $root spice az_opamp.spice]]
    puts $channel ".param signal=0"
    puts $channel ".param injection=$injection"
    puts $channel ".param enable_at=110.002u"
    puts $channel ".param settled=1"
    puts $channel ".include [file join $root benches channel.spice]"
    puts $channel $circuit
    puts $channel $control
    close $channel
}

proc run_deck {path} {
    global folder
    set log [file rootname $path].log
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        puts stderr "convergence: ngspice failed on $path: $message"
        exit 1
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

cd $folder

write_deck [file join $folder convergence.spice] "" {.control
save v(out) v(vref)
tran 100n 1110.5u
let error = (v(out) - v(vref))/100
let k = 1
while k <= 50
  let start = 110u + (k - 1)*20u
  let stop = start + 20u
  let cycle = 1e9
  meas tran cycle avg error from=$&start to=$&stop
  echo "cycle $&k $&cycle" >> cycles.txt
  let k = k + 1
end
.endc
.end}
run_deck [file join $folder convergence.spice]

if {[catch {measure::read_cycles $cycle_file $cycles} offsets]} {
    puts stderr "convergence: $offsets"
    exit 1
}
foreach value $offsets {
    if {abs($value) > 1.0} {
        puts stderr "convergence: a cycle measurement failed"
        exit 1
    }
}

puts "overshoot_pct = [format %.4g [measure::overshoot_pct $offsets $injection]]"
puts "residual_uv = [format %.4g [expr {1e6 * [measure::residual $offsets]}]]"
