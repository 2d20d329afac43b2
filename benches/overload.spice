recovery of the gain-of-100 channel after the bridge signal has clipped the output for five clock periods
.include spice/az_opamp.spice
.param signal=5m
.param enable_at=110.002u
.param settled=0
.include benches/channel.spice
.include benches/sequence.spice

.control
* the bridge steps from 5 to 30 mV at the rising clk edge that starts cycle 16 and back at the one that starts
* cycle 21, with 1 ns edges; channel.spice drives it from a dc source, which alter turns into this step
alter @vbridge[pwl] = [ 0 5m 410u 5m 410.001u 30m 510u 30m 510.001u 5m ]

save v(out) v(vref) v(bridge) v(vdd) v(xamp.xcore.cm) v(xamp.xcore.cmr) v(xamp.vhold) v(xamp.p1) v(xamp.p2)
tran 100n 1011u uic
let error = (v(out) - v(vref))/100 - (v(bridge) - v(vref))
let start = 110u
let cycles = 45
let period = 20u
let overdrive_start = 410u
let overdrive_end = 510u
let after = 25

* output against the rail while clipped
meas tran out_top max v(out) from=$&overdrive_start to=$&overdrive_end
let out_below_rail_mv = (v(vdd)[length(v(vdd)) - 1] - out_top)*1e3

* mean of the last period before the overdrive
let before = 1
let from = overdrive_start - period
meas tran before avg error from=$&from to=$&overdrive_start
if abs(before) > 1m
  echo "overload: no settled error before the overdrive"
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
    echo "overload: no mean in period $&k after the overdrive"
    quit 1
  end
  if abs(value - before) > 10u
    let recovery_periods = k + 1
  end
  let k = k + 1
end

* a departure in the last period means the channel had not recovered within the run
if recovery_periods >= after
  let recovery_periods = after + 1
end

* the main hold against its dummy over the overdrive
let cm_level = v(xamp.xcore.cm) - v(xamp.xcore.cmr)
meas tran cm_start find cm_level at=$&overdrive_start
meas tran cm_end find cm_level at=$&overdrive_end
let cm_shift_mv = (cm_end - cm_start)*1e3

let error_before_uv = before*1e6
echo "recovery_periods = $&recovery_periods"
echo "cm_shift_mv = $&cm_shift_mv"
echo "error_before_uv = $&error_before_uv"
echo "out_below_rail_mv = $&out_below_rail_mv"
.endc
.include benches/channel_figures.spice
.end
