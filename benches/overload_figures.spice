* figures of an overload run of the channel; the including deck runs tran and then defines the vectors error
* (input-referred, V), hold_level (V(cm) - V(cmr)), output and rail, overdrive_start and overdrive_end (rising clk
* edges) and after, the number of clock periods measured after the overdrive
.control
let period = 20u

* a measure whose window runs past the data does not always fail, so the run's end is checked first
let run_end = time[length(time) - 1]
if run_end < overdrive_end + after*period - 1n
  echo "overload_figures: the run ends before the last period after the overdrive"
  quit 1
end

* output against the rail while clipped
let output_top = -1
meas tran output_top max output from=$&overdrive_start to=$&overdrive_end
if output_top < 0
  echo "overload_figures: no output during the overdrive"
  quit 1
end
let out_below_rail_mv = (rail[length(rail) - 1] - output_top)*1e3

* mean of the last period before the overdrive
let before = 1
let from = overdrive_start - period
meas tran before avg error from=$&from to=$&overdrive_start
if abs(before) > 1m
  echo "overload_figures: no settled error before the overdrive"
  quit 1
end

* whole periods after the overdrive until every later period's mean stays within 10 uV of that mean
let recovery_periods = 0
let k = 0
while k < after
  let from = overdrive_end + k*period
  let to = from + period
  let value = 1e9
  meas tran value avg error from=$&from to=$&to
  if abs(value) > 1
    echo "overload_figures: no mean in period $&k after the overdrive"
    quit 1
  end
  if abs(value - before) > 10u
    let recovery_periods = k + 1
  end
  let k = k + 1
end

* a departure in the last period means no recovery within the run
if recovery_periods >= after
  let recovery_periods = after + 1
end

* the main hold against its dummy over the overdrive
let hold_start = 1e9
let hold_end = 1e9
meas tran hold_start find hold_level at=$&overdrive_start
meas tran hold_end find hold_level at=$&overdrive_end
if abs(hold_start) > 10 or abs(hold_end) > 10
  echo "overload_figures: no hold level at the ends of the overdrive"
  quit 1
end
let cm_shift_mv = (hold_end - hold_start)*1e3

let error_before_uv = before*1e6
echo "recovery_periods = $&recovery_periods"
echo "cm_shift_mv = $&cm_shift_mv"
echo "error_before_uv = $&error_before_uv"
echo "out_below_rail_mv = $&out_below_rail_mv"
.endc
