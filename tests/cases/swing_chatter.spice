the swing bench with a flag that rises twice in the rising ramp, which must fail
* the sweep: gain 100 from -8 to 8 mV, 99.5 to 8.5 mV below and to 9 mV above, then 98.5, and 1 below -9 mV
vin in 0 pwl(0 -10m 20u 10m)
vsweep sweep 0 pwl(0 0 1u 0.001 1.5u 0.05025 2u 0.1 18u 1.7 19u 1.7995 20u 1.898)
* the ramps: out from 0 to 2 V and from 1.9 to 0.01 V in 20 us
vrising rising 0 pwl(0 0 20u 2)
vrising_flag rising_flag 0 pwl(0 1.8 0.3u 1.8 0.301u 0 10u 0 10.001u 1.8 11u 1.8 11.001u 0 18.2u 0 18.201u 1.8 20u 1.8)
vfalling falling 0 pwl(0 1.9 20u 0.01)
vfalling_flag falling_flag 0 pwl(0 1.8 0.952381u 1.8 0.953381u 0 19.894180u 0 19.895180u 1.8 20u 1.8)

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
