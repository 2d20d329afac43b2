sequencer az_sequencer at transistor level from the routed netlist
.include kit.spice
.include ../az_sequencer.spice

* The flip-flops' latches are tight loops of a few fF. With the default trtol of 7 the solver accepted steps of
* about 0.5 ns across a clock edge in which a latch flipped with no clock, and the counter missed or lost counts
* (at reltol 1e-3 and at 1e-4, with the KLU and the sparse solver alike). trtol 1 with reltol 1e-4 counted right.
.options reltol=1e-4 trtol=1

.param vdd=1.8
.param clock_delay=10u
.param clock_period=20u

* power-on: supply up in 2 us, rst_n from a slow reset ramp released well before the first edge
vsupply vdd 0 pwl(0 0 2u {vdd})
vss vss 0 0
vreset resetsource 0 pwl(0 0 3u 0 8u {vdd})
rreset resetsource rst_n 1k
vclock clocksource 0 pulse(0 {vdd} {clock_delay} 1n 1n {clock_period/2-1n} {clock_period})
rclock clocksource clk 1k
vhold holdsource 0 0
rhold holdsource hold 1k
vclip clipsource 0 0
rclip clipsource clip 1k

xsequencer vdd vss clk rst_n hold clip preset en ready arm az_sequencer
cpreset preset 0 50f
cen en 0 50f
cready ready 0 50f
carm arm 0 50f

.control
set num_threads=1
save v(clk) v(rst_n) v(preset) v(en) v(ready) v(arm)

* eight periods of the nulling clock
tran 100n 175u
meas tran edge_5 when v(clk)=0.9 rise=5
meas tran edge_6 when v(clk)=0.9 rise=6
meas tran preset_fall when v(preset)=0.9 fall=1
meas tran en_rise when v(en)=0.9 rise=1
meas tran arm_rise when v(arm)=0.9 rise=1
meas tran arm_before_max max v(arm) from=3u to=109u
meas tran preset_reset_min min v(preset) from=3u to=89u
meas tran en_before_max max v(en) from=3u to=109u
meas tran ready_max max v(ready) from=3u to=175u
let preset_fall_us = preset_fall/1u
let en_rise_us = en_rise/1u
let preset_delay_ns = (preset_fall - edge_5)/1n
let en_delay_ns = (en_rise - edge_6)/1n
let arm_rise_us = arm_rise/1u
let arm_delay_ns = (arm_rise - edge_6)/1n
print preset_fall_us en_rise_us preset_delay_ns en_delay_ns preset_reset_min en_before_max ready_max
print arm_rise_us arm_delay_ns arm_before_max

* The clock runs ten times faster through the 56th edge, where ready rises, to keep the run short.
alterparam clock_period=2u
reset
tran 100n 125u
meas tran edge_56 when v(clk)=0.9 rise=56
meas tran ready_rise when v(ready)=0.9 rise=1
meas tran en_min min v(en) from=21u to=125u
let ready_rise_us = ready_rise/1u
let ready_delay_ns = (ready_rise - edge_56)/1n
print ready_rise_us ready_delay_ns en_min
.endc
.end
