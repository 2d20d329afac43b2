az_clip on az_output, az_bias and az_null: levels of out at which clip rises and falls, clipped levels, current and delay, and the levels of nout that null_up reads
vsupply vdd 0 {vdd}
vdetector vdd_clip 0 {vdd}
vreference vref 0 {vcm}
ireference ibias 0 10u
rsource ibias 0 20meg
xbias vdd 0 ibias preset vbp vbpc vbn vbnc vhold az_bias
xoutput vdd 0 o1 out vbp az_output
xclip vdd_clip 0 o1 nout vbp sense clip clip_high null_up az_clip
cclip clip 0 50f
cclip_high clip_high 0 50f
cnull_up null_up 0 20f

* the null amplifier and its switches drive nout. Until the detector's run, phase A holds nout on Cn with
* preset, and sense is low.
vnull_common inn 0 {vcm}
vnull_input inp inn pwl(0 0)
xswitches vdd 0 inp inn vhold nout nip cn cnr p1 p1b p2 p2b preset az_switches
xnull vdd 0 nip inn cn cnr vbp vbpc vbn vbnc nout az_null
vp1 p1 0 pulse({vdd} 0 1 1n 1n 10u 20u)
vp1b p1b 0 pulse(0 {vdd} 1 1n 1n 10u 20u)
vp2 p2 0 pulse(0 {vdd} 1 1n 1n 10u 20u)
vp2b p2b 0 pulse({vdd} 0 1 1n 1n 10u 20u)
vpreset preset 0 pwl(0 {vdd})
vsense sense 0 pwl(0 0)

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

* clip_high follows the upper comparator alone: the levels of out at its edges against those of clip, and its level
* inside the swing and at the lower rail
let clip_trip = -1e3
let clip_release = -1e3
let clip_high_trip = -1e3
let clip_high_release = -1e3
let clip_high_on = -1e3
let clip_high_normal = -1e3
let clip_high_low = -1e3
meas tran clip_trip find v(out) when v(clip)=$&half rise=1
meas tran clip_release find v(out) when v(clip)=$&half fall=1
meas tran clip_high_trip find v(out) when v(clip_high)=$&half rise=1
meas tran clip_high_release find v(out) when v(clip_high)=$&half fall=1
meas tran clip_high_on avg v(clip_high) from=114u to=120u
meas tran clip_high_normal max v(clip_high) from=4u to=10u
meas tran clip_high_low max v(clip_high) from=324u to=330u
foreach level clip_trip clip_release clip_high_trip clip_high_release clip_high_on clip_high_normal clip_high_low
  if $level < -100
    echo "clip: no $level in the slow ramp"
    quit 1
  end
end
let clip_high_trip_mv = (clip_high_trip - clip_trip)*1e3
let clip_high_release_mv = (clip_high_release - clip_release)*1e3
let clip_high_v = clip_high_on
let clip_high_idle_v = clip_high_normal
if clip_high_low > clip_high_idle_v
  let clip_high_idle_v = clip_high_low
end
echo "clip_high_trip_mv = $&clip_high_trip_mv"
echo "clip_high_release_mv = $&clip_high_release_mv"
echo "clip_high_v = $&clip_high_v"
echo "clip_high_idle_v = $&clip_high_idle_v"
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

* The detector on the null amplifier's own output through frozen phases B from 30, 50 and 70 us, with S1 on inp and
* S2 open, after phases A on Cn from 20 us: 1 mV between inp and inn, then -1 mV, then 1 mV and -1 mV from the
* middle of the phase for the levels of nout at which null_up rises and falls, and at 90 us 1 mV with sense low.
.control
let supply = v(vdd)[0]
set supply = "$&supply"
alter @vp1[pulse] = [ $supply 0 9.95u 1n 1n 10.1u 20u ]
alter @vp1b[pulse] = [ 0 $supply 9.95u 1n 1n 10.1u 20u ]
alter @vp2[pulse] = [ 0 $supply 10.05u 1n 1n 9.9u 20u ]
alter @vp2b[pulse] = [ $supply 0 10.05u 1n 1n 9.9u 20u ]
alter @vpreset[pwl] = [ 0 $supply 20u $supply 20.001u 0 ]
alter @vsense[pwl] = [ 0 0 30.05u 0 30.051u $supply 39.95u $supply 39.951u 0 50.05u 0 50.051u $supply 59.95u $supply
+ 59.951u 0 70.05u 0 70.051u $supply 79.95u $supply 79.951u 0 ]
alter @vnull_input[pwl] = [ 0 0 30u 0 30.001u 1m 40u 1m 40.001u 0 50u 0 50.001u -1m 60u -1m 60.001u 0 70u 0 70.001u 1m
+ 75u 1m 75.001u -1m 80u -1m 80.001u 0 90u 0 90.001u 1m 100u 1m ]
alter @vdrive[pwl] = [ 0 0.7 100u 0.7 ]
tran 10n 100u
let half = 0.5*$supply

let high_level = -1e3
let high_read = -1e3
let low_level = -1e3
let low_read = -1e3
let response = -1e3
let rising_level = -1e3
let falling_level = -1e3
let hold_level = -1e3
let sense_high = 1
let sense_low = 1
let sense_both = 1
let idle_null_up = -1e3
let idle_below = -1e3
let idle_above = -1e3
meas tran high_level find v(nout) at=39.9u
meas tran high_read find v(null_up) at=39.9u
meas tran low_level find v(nout) at=59.9u
meas tran low_read find v(null_up) at=59.9u
meas tran response trig v(p2) val=$&half rise=1 td=29u targ v(null_up) val=$&half rise=1 td=29u
meas tran rising_level find v(nout) when v(null_up)=$&half rise=1 td=70u
meas tran falling_level find v(nout) when v(null_up)=$&half fall=1 td=75u
meas tran hold_level avg v(vhold) from=20u to=30u
meas tran sense_high avg i(vdetector) from=30.2u to=39.9u
meas tran sense_low avg i(vdetector) from=50.2u to=59.9u
meas tran sense_both avg i(vdetector) from=70.2u to=79.9u
meas tran idle_null_up max v(null_up) from=90.1u to=99.9u
meas tran idle_below max v(xclip.below) from=90.1u to=99.9u
meas tran idle_above max v(xclip.above) from=90.1u to=99.9u
foreach figure high_level high_read low_level low_read response rising_level falling_level hold_level idle_null_up idle_below idle_above
  if $figure < -100
    echo "clip: no $figure in the detector's run"
    quit 1
  end
end
foreach figure sense_high sense_low sense_both
  if $figure > 0
    echo "clip: no supply current $figure in the detector's run"
    quit 1
  end
end

* the detector's outer levels against the top of the hold span and the null amplifier's own levels
let top = rising_level
let bottom = falling_level
if falling_level > rising_level
  let top = falling_level
  let bottom = rising_level
end
let span_margin_mv = (bottom - hold_level - 0.1)*1e3
let high_margin_mv = (high_level - top)*1e3
let low_margin_mv = (bottom - low_level)*1e3
let nout_high_v = high_level
let nout_low_v = low_level
let null_up_high_v = high_read
let null_up_low_v = low_read
let trip_up_v = rising_level
let trip_down_v = falling_level
let vhold_v = hold_level
let response_us = response*1e6
let idd_sense_ua = -sense_high*1e6
if -sense_low*1e6 > idd_sense_ua
  let idd_sense_ua = -sense_low*1e6
end
if -sense_both*1e6 > idd_sense_ua
  let idd_sense_ua = -sense_both*1e6
end
let detector_idle_v = idle_null_up
if idle_below > detector_idle_v
  let detector_idle_v = idle_below
end
if idle_above > detector_idle_v
  let detector_idle_v = idle_above
end
echo "nout_high_v = $&nout_high_v"
echo "nout_low_v = $&nout_low_v"
echo "null_up_high_v = $&null_up_high_v"
echo "null_up_low_v = $&null_up_low_v"
echo "trip_up_v = $&trip_up_v"
echo "trip_down_v = $&trip_down_v"
echo "vhold_v = $&vhold_v"
echo "span_margin_mv = $&span_margin_mv"
echo "high_margin_mv = $&high_margin_mv"
echo "low_margin_mv = $&low_margin_mv"
echo "response_us = $&response_us"
echo "idd_sense_ua = $&idd_sense_ua"
echo "detector_idle_v = $&detector_idle_v"
.endc
.end
