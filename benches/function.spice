gain-of-100 channel with a 5 mV bridge signal after 50 nulling cycles from power-up
.include spice/az_opamp.spice
.param signal=5m
.param enable_at=110.002u
.param settled=0
.include benches/channel.spice

.control
save v(out) v(vref) v(bridge) v(reference) v(vdd) i(vsupply) v(xamp.xcore.cmr) v(xamp.vhold) v(xamp.p1) v(xamp.p2)
tran 100n 1110.5u uic
let error = (v(out) - v(vref))/100 - (v(bridge) - v(vref))
let start = 110u
let cycles = 50
meas tran error_mean avg error from=1090u to=1110u
let supply = -i(vsupply)
meas tran supply_mean avg supply from=1090u to=1110u
let shift = v(vref) - v(reference)
meas tran shift_mean avg shift from=1090u to=1110u
let drift = v(xamp.xcore.cmr) - v(xamp.vhold)
meas tran drift_end find drift at=1110u
let error_uv = abs(error_mean)*1e6
let idd_ma = supply_mean*1e3
let vref_shift_uv = shift_mean*1e6
let dummy_drift_mv = drift_end*1e3
echo "error_uv = $&error_uv"
echo "idd_ma = $&idd_ma"
echo "vref_shift_uv = $&vref_shift_uv"
echo "dummy_drift_mv = $&dummy_drift_mv"
.endc
.include benches/channel_figures.spice
.end
