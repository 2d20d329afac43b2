* figures of an overload run of the channel; the including deck runs tran and then defines the vectors error
* (input-referred, V), hold_level (V(cm) - V(cmr)), output, rail (the supply node that out clips towards),
* phase_b (p2m, the phase of S3), enable (en) and supply, and the scalars overdrive_start and overdrive_end
* (times inside a phase), after (clock periods measured after the overdrive), first_fall (a falling clk edge before en rises)
* and full_scale_from (the time from which the full-scale signal counts as held)
.control
let period = 20u
let half = 0.5*supply[length(supply) - 1]

* a measure whose window runs past the data does not always fail, so the run's end is checked first
let run_end = time[length(time) - 1]
if run_end < overdrive_end + after*period - 1n
  echo "overload_figures: the run ends before the last period after the overdrive"
  quit 1
end

* output against the rail that it clipped to
let output_top = -1
let output_bottom = -1
meas tran output_top max output from=$&overdrive_start to=$&overdrive_end
meas tran output_bottom min output from=$&overdrive_start to=$&overdrive_end
let rail_level = rail[length(rail) - 1]
if output_top < 0 or output_bottom < 0
  echo "overload_figures: no output during the overdrive"
  quit 1
end
let out_from_rail_mv = abs(rail_level - output_bottom)*1e3
if rail_level > half
  let out_from_rail_mv = abs(rail_level - output_top)*1e3
end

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

* Every phase-B slot with en high, clk low from a falling edge to the next rising one, is frozen when p2m is
* low anywhere in it past the dead time. The full-scale slots start at full_scale_from or later and lie wholly
* before the overdrive, or start two periods after it; the overdrive's slots are those that it overlaps.
let frozen_full_scale = 0
let frozen_overdrive = 0
let full_scale_slots = 0
let slot = first_fall
while slot + 0.5*period <= run_end
  let enabled = -1
  let at = slot + 1u
  meas tran enabled find enable at=$&at
  if enabled < 0
    echo "overload_figures: no en level at $&slot"
    quit 1
  end
  if enabled > half
    let from = slot + 0.3u
    let to = slot + 0.5*period - 0.1u
    let lowest = -1
    meas tran lowest min phase_b from=$&from to=$&to
    if lowest < -0.5
      echo "overload_figures: no p2m level in the slot at $&slot"
      quit 1
    end
    let frozen = 0
    if lowest < half
      let frozen = 1
    end
    let slot_end = slot + 0.5*period
    let before_overdrive = 0
    if slot >= full_scale_from and slot_end <= overdrive_start
      let before_overdrive = 1
    end
    if before_overdrive > 0 or slot >= overdrive_end + 2*period
      let full_scale_slots = full_scale_slots + 1
      let frozen_full_scale = frozen_full_scale + frozen
    end
    if slot_end > overdrive_start and slot < overdrive_end
      let frozen_overdrive = frozen_overdrive + frozen
    end
  end
  let slot = slot + period
end
if full_scale_slots < 1
  echo "overload_figures: no phase B with en high at the full-scale signal"
  quit 1
end

let error_before_uv = before*1e6
echo "recovery_periods = $&recovery_periods"
echo "cm_shift_mv = $&cm_shift_mv"
echo "error_before_uv = $&error_before_uv"
echo "out_from_rail_mv = $&out_from_rail_mv"
echo "frozen_full_scale = $&frozen_full_scale"
echo "frozen_overdrive = $&frozen_overdrive"
echo "full_scale_slots = $&full_scale_slots"
.endc
