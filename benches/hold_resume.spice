hold and resume of the nulling by az_sequencer, with a 5 mV bridge signal
.include spice/az_opamp.spice
.param signal=5m
.param settled=0
.include benches/channel.spice
.include benches/sequencer.spice

* hold from 505 us, inside phase A, to 605 us: en must fall at the edge at 550 us, after a whole phase B, rise
* again at 650 us into phase A, and ready must come five periods late, at 1210 us
vholdsource holdsource 0 pwl(0 0 505u 0 505.001u {vdd} 605u {vdd} 605.001u 0)

.control
save v(out) v(vref) v(bridge) v(vdd) v(xamp.vhold) v(xamp.p1) v(xamp.p2) v(en) v(ready)
tran 100n 1211u uic
let error = (v(out) - v(vref))/100 - (v(bridge) - v(vref))
let start = 110u
let cycles = 55
let half = 0.5*v(vdd)[length(v(vdd)) - 1]
let en_fall = -1
meas tran en_fall when v(en)=$&half fall=1
let en_resume = -1
meas tran en_resume when v(en)=$&half rise=2
let ready_rise = -1
meas tran ready_rise when v(ready)=$&half rise=1
meas tran before_hold avg error from=530u to=550u
meas tran in_hold avg error from=610u to=630u
meas tran after_resume avg error from=1190u to=1210u
let en_fall_us = en_fall*1e6
let en_resume_us = en_resume*1e6
let ready_rise_us = ready_rise*1e6
let before_hold_uv = before_hold*1e6
let in_hold_uv = in_hold*1e6
let after_resume_uv = after_resume*1e6
let resume_step_uv = abs(after_resume - before_hold)*1e6
echo "en_fall_us = $&en_fall_us"
echo "en_resume_us = $&en_resume_us"
echo "ready_rise_us = $&ready_rise_us"
echo "before_hold_uv = $&before_hold_uv"
echo "in_hold_uv = $&in_hold_uv"
echo "after_resume_uv = $&after_resume_uv"
echo "resume_step_uv = $&resume_step_uv"
.endc
.include benches/channel_figures.spice
.end
