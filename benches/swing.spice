output swing of the gain-of-100 channel and the levels of out at which clip rises and falls, loops held
.include spice/az_opamp.spice

.include benches/held.spice
xgain out inn vref vss az_gain
rload out vref 10k
cload out vref 10p

* the bridge is swept at dc for the swing, and ramped from the lower rail to the upper one and back, 24 mV in 200 us
* each way, for the clip levels. A dc sweep solves every point of the held amplifier by gmin stepping, which resets
* the comparators and loses their hysteresis.
vbridge bridge vref dc 0 pwl(0 -12m 10u -12m 210u 12m 220u 12m 420u -12m 430u -12m)
rbridge bridge inp 5k

.control
* the swing, 40 uV a step, so out moves by 4 mV at most
dc vbridge -9.6m 9.6m 40u
let input_sweep = v(bridge)
let output_sweep = v(out)
set sweep_plot = $curplot

tran 100n 430u
let half = 0.5*v(vdd)[0]
let middle = v(vref)[0]

* the points of each ramp, without the rests at its ends
let bounds = vector(4)
let k = 0
let n = length(time)
while k < n
  if time[k] <= 10u
    let bounds[0] = k
  end
  if time[k] < 210u
    let bounds[1] = k
  end
  if time[k] <= 220u
    let bounds[2] = k
  end
  if time[k] < 420u
    let bounds[3] = k
  end
  let k = k + 1
end
let output_rising = v(out)[bounds[0],bounds[1]]
let flag_rising = v(clip)[bounds[0],bounds[1]]
let output_falling = v(out)[bounds[2],bounds[3]]
let flag_falling = v(clip)[bounds[2],bounds[3]]
let input_sweep = {$sweep_plot}.input_sweep
let output_sweep = {$sweep_plot}.output_sweep
.endc
.include benches/swing_figures.spice
.end
