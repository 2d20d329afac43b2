* figures of the clip detector's bench; the including deck defines the vectors of three transients, time_slow,
* output_slow, flag_slow and current_slow (the detector's own supply current) for a slow ramp of o1 that starts
* inside the swing, clips out at the upper rail, then at the lower one and returns, and time_up, output_up,
* flag_up, time_down, output_down and flag_down for o1 moved quickly to clip out at each rail; half (the flag's
* threshold), middle (the middle of the swing) and the windows normal_window, high_window and low_window (from and
* to, in s) in which o1 rests inside the swing and at each rail
.control
let n = length(output_slow)
if n < 5 or length(time_slow) ne n or length(flag_slow) ne n or length(current_slow) ne n
  echo "clip_figures: the slow ramp has too few points or unequal vectors"
  quit 1
end

* out at every crossing of the flag: it must rise and fall at the upper rail and then at the lower one
if flag_slow[0] >= half
  echo "clip_figures: the flag is high at the start of the ramp"
  quit 1
end
let levels = vector(4)
let edges = 0
let k = 1
while k < n
  let before = flag_slow[k - 1] - half
  let after = flag_slow[k] - half
  if before*after < 0 or (after = 0 and before ne 0)
    if edges > 3
      echo "clip_figures: the flag crosses its threshold more than four times"
      quit 1
    end
    let fraction = (half - flag_slow[k - 1])/(flag_slow[k] - flag_slow[k - 1])
    let levels[edges] = output_slow[k - 1] + fraction*(output_slow[k] - output_slow[k - 1])
    let edges = edges + 1
  end
  let k = k + 1
end
if edges ne 4
  echo "clip_figures: the flag crosses its threshold $&edges times, not four"
  quit 1
end
if levels[0] < middle or levels[1] < middle or levels[2] > middle or levels[3] > middle
  echo "clip_figures: the flag does not switch first at the upper rail and then at the lower one"
  quit 1
end

* mean of out and of the current over the points inside each window, by the trapezoid rule
let means = vector(3)
let currents = vector(3)
let w = 0
foreach window normal_window high_window low_window
  let pair = $window
  let from = pair[0]
  let to = pair[1]
  if length(pair) ne 2 or to <= from or from < time_slow[0] or to > time_slow[n - 1]
    echo "clip_figures: the window $window lies outside the ramp"
    quit 1
  end
  let span = 0
  let area = 0
  let charge = 0
  let k = 1
  while k < n
    if time_slow[k - 1] >= from and time_slow[k] <= to
      let step = time_slow[k] - time_slow[k - 1]
      let span = span + step
      let area = area + 0.5*step*(output_slow[k] + output_slow[k - 1])
      let charge = charge + 0.5*step*(current_slow[k] + current_slow[k - 1])
    end
    let k = k + 1
  end
  if span < 0.5*(to - from)
    echo "clip_figures: the ramp has too few points in the window $window"
    quit 1
  end
  let means[w] = area/span
  let currents[w] = charge/span
  let w = w + 1
end

* delays from out crossing the trip level to the flag crossing its threshold, at each rail
let delays = vector(2)
let r = 0
foreach rail up down
  let moment = time_$rail
  let output = output_$rail
  let flag = flag_$rail
  let m = length(output)
  if m < 2 or length(moment) ne m or length(flag) ne m
    echo "clip_figures: the $rail step has too few points or unequal vectors"
    quit 1
  end
  if r = 0
    let level = levels[0]
    let sign = 1
  else
    let level = levels[2]
    let sign = -1
  end
  let crossed = -1
  let flagged = -1
  let k = 1
  while k < m
    if crossed < 0 and sign*(output[k - 1] - level) < 0 and sign*(output[k] - level) >= 0
      let crossed = moment[k - 1] + (level - output[k - 1])/(output[k] - output[k - 1])*(moment[k] - moment[k - 1])
    end
    if flagged < 0 and flag[k - 1] < half and flag[k] >= half
      let flagged = moment[k - 1] + (half - flag[k - 1])/(flag[k] - flag[k - 1])*(moment[k] - moment[k - 1])
    end
    let k = k + 1
  end
  if crossed < 0 or flagged < 0
    echo "clip_figures: in the $rail step out never crosses its trip level or the flag never rises"
    quit 1
  end
  let delays[r] = flagged - crossed
  let r = r + 1
end

let trip_high_v = levels[0]
let release_high_v = levels[1]
let trip_low_v = levels[2]
let release_low_v = levels[3]
let out_high_v = means[1]
let out_low_v = means[2]
let idd_ua = vecmax(currents)*1e6
let idd_normal_ua = currents[0]*1e6
let idd_high_ua = currents[1]*1e6
let idd_low_ua = currents[2]*1e6
let delay_high_ns = delays[0]*1e9
let delay_low_ns = delays[1]*1e9

* the clipped output beyond the outer level of each comparator
let high_outer = levels[0]
if levels[1] > high_outer
  let high_outer = levels[1]
end
let low_outer = levels[2]
if levels[3] < low_outer
  let low_outer = levels[3]
end
let clipped_margin_high_mv = (means[1] - high_outer)*1e3
let clipped_margin_low_mv = (low_outer - means[2])*1e3
echo "trip_high_v = $&trip_high_v"
echo "release_high_v = $&release_high_v"
echo "trip_low_v = $&trip_low_v"
echo "release_low_v = $&release_low_v"
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"
echo "idd_normal_ua = $&idd_normal_ua"
echo "idd_high_ua = $&idd_high_ua"
echo "idd_low_ua = $&idd_low_ua"
echo "idd_ua = $&idd_ua"
echo "delay_high_ns = $&delay_high_ns"
echo "delay_low_ns = $&delay_low_ns"
echo "clipped_margin_high_mv = $&clipped_margin_high_mv"
echo "clipped_margin_low_mv = $&clipped_margin_low_mv"
.endc
