figures of the swing bench on known waveforms, each release level beyond its trip level
* expected: trip and release 1.81 and 1.82 V at the upper rail, 0.03 and 0.02 V at the lower one, and the same
* margins as swing_known.spice
* the sweep: gain 100 from -8 to 8 mV, 99.5 to 8.5 mV below and to 9 mV above, then 98.5, and 1 below -9 mV
vin in 0 pwl(0 -10m 20u 10m)
vsweep sweep 0 pwl(0 0 1u 0.001 1.5u 0.05025 2u 0.1 18u 1.7 19u 1.7995 20u 1.898)
* the ramps: out from 0 to 2 V and from 1.9 to 0.01 V in 20 us
vrising rising 0 pwl(0 0 20u 2)
vrising_flag rising_flag 0 pwl(0 1.8 0.2u 1.8 0.201u 0 18.1u 0 18.101u 1.8 20u 1.8)
vfalling falling 0 pwl(0 1.9 20u 0.01)
vfalling_flag falling_flag 0 pwl(0 1.8 0.846561u 1.8 0.847561u 0 19.788360u 0 19.789360u 1.8 20u 1.8)

.control
tran 10n 20u
let input_sweep = v(in)
let output_sweep = v(sweep)
let output_rising = v(rising)
let flag_rising = v(rising_flag)
let output_falling = v(falling)
let flag_falling = v(falling_flag)
let half = 0.9
let middle = 0.9
.endc
.include ../../benches/swing_figures.spice
.end
