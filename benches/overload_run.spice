* overload run of the gain-of-100 channel sequenced by az_sequencer: the bridge sits at zero from power-up,
* steps to the full-scale signal 3 us into the phase B of the sixth nulling period, steps on to the overdrive
* 3 us into the phase B of the 21st, holds it for a number of whole periods and steps back to full scale, again
* 3 us into a phase B; the including deck sets full_scale, overdrive, overdrive_periods, after (periods measured
* after the overdrive) and rail (vdd or vss)
.control
let period = 20u
let first_fall = 20u
let step_time = 223u
let full_scale_from = step_time + 2*period
let overdrive_start = 523u
let overdrive_end = overdrive_start + $overdrive_periods*period
let after = $after
let stop = overdrive_end + after*period + 1u
let step_end = overdrive_end + 1n
let step_start = overdrive_start + 1n
let full_scale_start = step_time + 1n
alter @vbridge[pwl] = [ 0 0 $&step_time 0 $&full_scale_start $full_scale $&overdrive_start $full_scale $&step_start $overdrive $&overdrive_end $overdrive $&step_end $full_scale ]

save v(out) v(vref) v(bridge) v(vdd) v(vss) v(en) v(clip) v(arm) v(xamp.xcore.cm) v(xamp.xcore.cmr) v(xamp.p2m)
tran 100n $&stop uic
let error = (v(out) - v(vref))/100 - (v(bridge) - v(vref))
let hold_level = v(xamp.xcore.cm) - v(xamp.xcore.cmr)
let output = v(out)
let rail = v($rail)
let phase_b = v(xamp.p2m)
let enable = v(en)
let supply = v(vdd)
let clip_level = v(clip)
wrdata overload_trace.txt output clip_level phase_b hold_level
.endc
