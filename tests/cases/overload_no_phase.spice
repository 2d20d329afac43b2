figures of an overload run on known waveforms, with no p2m in the deck
* expected: a failure, since the deck names no p2m
vrail vdd 0 1.8
vground vss 0 0
voutput out 0 pwl(0 0.9 43u 0.9 43.001u 1.77 143u 1.77 143.001u 1.4)
vhold hold 0 pwl(0 1m 43u 1m 143u 51m)
verror err 0 pwl(0 4u 43u 4u 43.001u -20m 143u -20m 143.001u 100u 163u 100u 163.001u 50u 183u 50u 183.001u 20u
+ 203u 20u 203.001u 13u 223u 13u 223.001u 4u 243u 4u 243.001u 16u 263u 16u 263.001u 4u 310u 4u)
vpulse pulse 0 pulse(0 1.8 20.1u 1n 1n 9.8u 20u)
vgate gate 0 pwl(0 1 44u 1 44.001u 0 150u 0 150.001u 1 164u 1 164.001u 0 170u 0 170.001u 1 244u 1 244.001u 0
+ 246u 0 246.001u 1 261u 1 261.001u 0 269u 0 269.001u 1)
bphase p2 0 v=v(pulse)*v(gate)
venable en 0 pwl(0 0 10u 0 10.001u 1.8 250u 1.8 250.001u 0 270u 0 270.001u 1.8)

.control
tran 10n 310u
let error = v(err)
let hold_level = v(hold)
let output = v(out)
let rail = v(vdd)
let enable = v(en)
let supply = v(vdd)
let overdrive_start = 43u
let overdrive_end = 143u
let after = 8
let first_fall = 20u
let full_scale_from = 0
.endc
.include ../../benches/overload_figures.spice
.end
