* figures of the output swing and of the clip levels of the channel; the including deck defines the vectors
* input_sweep and output_sweep of a dc sweep across the swing, output_rising and flag_rising of a slow ramp from
* the lower rail to the upper one, output_falling and flag_falling of the ramp back, half (the flag's threshold)
* and middle (the output level at which the mid gain is taken)
.control
let n = length(output_sweep)
if n < 5 or length(input_sweep) ne n
  echo "swing_figures: the sweep has too few points or unequal vectors"
  quit 1
end

* incremental gain at every inner point, and its value where the output passes the middle
let gain = (output_sweep[2,n-1] - output_sweep[0,n-3])/(input_sweep[2,n-1] - input_sweep[0,n-3])
let distance = abs(output_sweep[1,n-2] - middle)
let j_mid = 0
let j = 0
while j < n - 2
  if distance[j] < distance[j_mid]
    let j_mid = j
  end
  let j = j + 1
end
let g_mid = gain[j_mid]
if g_mid <= 0
  echo "swing_figures: no gain at the middle of the sweep"
  quit 1
end
let threshold = 0.99*g_mid

* walk out from the middle both ways to the first point under 99% of the mid gain
let swing_top = -1e9
let swing_bottom = 1e9
foreach step 1 -1
  let j = j_mid
  let edge = -1e9
  while edge < -1e8
    let next = j + $step
    if next < 0 or next > n - 3
      echo "swing_figures: the sweep ends inside the 1% swing"
      quit 1
    end
    if gain[next] < threshold
      let fraction = (gain[j] - threshold)/(gain[j] - gain[next])
      let edge = output_sweep[j + 1] + fraction*(output_sweep[next + 1] - output_sweep[j + 1])
    end
    let j = next
  end
  if edge > middle
    let swing_top = edge
  else
    let swing_bottom = edge
  end
end
if swing_top < middle or swing_bottom > middle
  echo "swing_figures: no edge of the 1% swing on one side"
  quit 1
end

* each ramp starts clipped, so the flag must fall once, leaving the first rail, and rise once at the other
let out_top = -1e9
let out_bottom = 1e9
let pass = 0
foreach ramp rising falling
  let pass = pass + 1
  let output = output_$ramp
  let flag = flag_$ramp
  let n = length(output)
  if n < 2 or length(flag) ne n
    echo "swing_figures: the $ramp ramp has too few points or unequal vectors"
    quit 1
  end
  if vecmax(output) > out_top
    let out_top = vecmax(output)
  end
  if vecmin(output) < out_bottom
    let out_bottom = vecmin(output)
  end
  if flag[0] < half
    echo "swing_figures: the $ramp ramp does not start with the flag high"
    quit 1
  end
  let falls = 0
  let rises = 0
  let k = 1
  while k < n
    if flag[k - 1] >= half and flag[k] < half
      let falls = falls + 1
      let fraction = (half - flag[k - 1])/(flag[k] - flag[k - 1])
      let fall_level = output[k - 1] + fraction*(output[k] - output[k - 1])
    end
    if flag[k - 1] < half and flag[k] >= half
      let rises = rises + 1
      let fraction = (half - flag[k - 1])/(flag[k] - flag[k - 1])
      let rise_level = output[k - 1] + fraction*(output[k] - output[k - 1])
    end
    let k = k + 1
  end
  if falls ne 1 or rises ne 1
    echo "swing_figures: the flag falls $&falls and rises $&rises times in the $ramp ramp, not once each"
    quit 1
  end
  if pass = 1
    if fall_level > middle or rise_level < middle
      echo "swing_figures: the rising ramp does not run from the lower rail to the upper one"
      quit 1
    end
    let release_low = fall_level
    let trip_high = rise_level
  else
    if fall_level < middle or rise_level > middle
      echo "swing_figures: the falling ramp does not run from the upper rail to the lower one"
      quit 1
    end
    let release_high = fall_level
    let trip_low = rise_level
  end
end

let swing_high_v = swing_top
let swing_low_v = swing_bottom
let trip_high_v = trip_high
let release_high_v = release_high
let trip_low_v = trip_low
let release_low_v = release_low
let out_high_v = out_top
let out_low_v = out_bottom

* the margins take the inner and the outer level of each comparator
let high_inner = trip_high
let high_outer = release_high
if release_high < trip_high
  let high_inner = release_high
  let high_outer = trip_high
end
let low_inner = trip_low
let low_outer = release_low
if release_low > trip_low
  let low_inner = release_low
  let low_outer = trip_low
end
let margin_high_mv = (high_inner - swing_top)*1e3
let margin_low_mv = (swing_bottom - low_inner)*1e3
let clipped_margin_high_mv = (out_top - high_outer)*1e3
let clipped_margin_low_mv = (low_outer - out_bottom)*1e3
echo "swing_high_v = $&swing_high_v"
echo "swing_low_v = $&swing_low_v"
echo "trip_high_v = $&trip_high_v"
echo "release_high_v = $&release_high_v"
echo "trip_low_v = $&trip_low_v"
echo "release_low_v = $&release_low_v"
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"
echo "margin_high_mv = $&margin_high_mv"
echo "margin_low_mv = $&margin_low_mv"
echo "clipped_margin_high_mv = $&clipped_margin_high_mv"
echo "clipped_margin_low_mv = $&clipped_margin_low_mv"
.endc
