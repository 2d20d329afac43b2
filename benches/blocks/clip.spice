az_clip on az_output and az_bias: levels of out at which clip rises and falls, clipped levels, current and delay
vsupply vdd 0 {vdd}
vdetector vdd_clip 0 {vdd}
vreference vref 0 {vcm}
ireference ibias 0 10u
rsource ibias 0 20meg
xbias vdd 0 ibias vbp vbpc vbn vbnc vhold az_bias
xoutput vdd 0 o1 out vbp az_output
xclip vdd_clip 0 o1 vbp clip az_clip
cclip clip 0 50f

* load of the channel: 10 kOhm and 10 pF to the reference, and the gain network
xgain out fb vref 0 az_gain
rload out vref 10k
cload out vref 10p

* o1 from 0.7 V, inside the swing at every corner, down until out clips at the upper rail, up until it clips at
* the lower one and back, resting 10 us at each rail. The rests at 0.2 V and vdd - 0.25 V lie nearer the middle
* than the first stage's own levels when out clips, so the clipped levels of out are the least the amplifier reaches.
vdrive drive 0 pwl(0 0.7 10u 0.7 110u 0.2 120u 0.2 320u {vdd-0.25} 330u {vdd-0.25} 430u 0.7 440u 0.7)
rdrive drive o1 10k

.control
tran 100n 440u
let time_slow = time
let output_slow = v(out)
let flag_slow = v(clip)
let current_slow = -i(vdetector)
let half = 0.5*v(vdd)[0]
let middle = v(vref)[0]
compose normal_window values 4u 10u
compose high_window values 114u 120u
compose low_window values 324u 330u
let o1_middle = -1
meas tran o1_middle find v(o1) when v(out)=$&middle cross=1
if o1_middle < 0
  echo "clip: out never crosses the middle"
  quit 1
end
set slow_plot = $curplot
set start = "$&o1_middle"
let top = v(vdd)[0] - 0.25
set top = "$&top"

* o1 moved at 0.4 V/us to each rail, the least rate at which the first stage moved it with out at a rail in the
* overload runs, because the delay grows as o1 slows
let ramp_end = 1u + ($start - 0.2)/0.4e6
let rest_end = ramp_end + 4u
alter @vdrive[pwl] = [ 0 $start 1u $start $&ramp_end 0.2 $&rest_end 0.2 ]
tran 1n $&rest_end
set up_plot = $curplot
let ramp_end = 1u + ($top - $start)/0.4e6
let rest_end = ramp_end + 4u
alter @vdrive[pwl] = [ 0 $start 1u $start $&ramp_end $top $&rest_end $top ]
tran 1n $&rest_end
let time_down = time
let output_down = v(out)
let flag_down = v(clip)
let time_up = {$up_plot}.time
let output_up = {$up_plot}.v(out)
let flag_up = {$up_plot}.v(clip)
let time_slow = {$slow_plot}.time_slow
let output_slow = {$slow_plot}.output_slow
let flag_slow = {$slow_plot}.flag_slow
let current_slow = {$slow_plot}.current_slow
let half = {$slow_plot}.half
let middle = {$slow_plot}.middle
let normal_window = {$slow_plot}.normal_window
let high_window = {$slow_plot}.high_window
let low_window = {$slow_plot}.low_window
.endc
.include clip_figures.spice
.end
