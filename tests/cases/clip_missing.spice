the clip detector's bench without the flag of the step to the lower rail, which must fail
vslow slow 0 pwl(0 0.9 4u 0.9 10u 1.76 14u 1.76 30u 0.01 34u 0.01 40u 0.9 50u 0.9)
vslow_flag slow_flag 0 pwl(0 0 9.930233u 0 9.931233u 1.8 14.137143u 1.8 14.138143u 0 29.908571u 0 29.909571u 1.8
+ 34.134831u 1.8 34.135831u 0 50u 0)
vcurrent current 0 pwl(0 1 4u 1 4.001u 0 11u 0 11.001u 0.2 14u 0.2 14.001u 0 31u 0 31.001u 3 34u 3 34.001u 0)
* o1 moved fast: out crosses 1.75 V at 8.5 us and 0.02 V at 8.8 us
vup up 0 pwl(0 0.9 8.6u 1.76 50u 1.76)
vup_flag up_flag 0 pwl(0 0 8.4u 0 8.401u 1.8 50u 1.8)
vdown down 0 pwl(0 0.9 8.9u 0.01 50u 0.01)
vdown_flag down_flag 0 pwl(0 0 8.85u 0 8.851u 1.8 50u 1.8)

.control
tran 10n 50u
let time_slow = time
let output_slow = v(slow)
let flag_slow = v(slow_flag)
let current_slow = v(current)*1e-6
let time_up = time
let output_up = v(up)
let flag_up = v(up_flag)
let time_down = time
let output_down = v(down)
let half = 0.9
let middle = 0.9
compose normal_window values 1u 4u
compose high_window values 11u 14u
compose low_window values 31u 34u
.endc
.include ../../benches/blocks/clip_figures.spice
.end
