gain-of-100 channel with a 5 mV bridge signal after 50 nulling cycles from power-up
.include spice/az_opamp.spice
.param signal=5m
.param enable_at=10.002u
.param settled=0
.include benches/channel.spice

.control
save v(out) v(vref) v(bridge) v(reference) i(vsupply) v(xamp.xcore.cmr) v(xamp.vhold)
tran 20n 1010u uic
let error = (v(out) - v(vref))/100 - (v(bridge) - v(vref))
meas tran error_mean avg error from=990u to=1010u
let supply = -i(vsupply)
meas tran supply_mean avg supply from=990u to=1010u
let shift = v(vref) - v(reference)
meas tran shift_mean avg shift from=990u to=1010u
let drift = v(xamp.xcore.cmr) - v(xamp.vhold)
meas tran drift_end find drift at=1010u
let error_uv = abs(error_mean)*1e6
let idd_ma = supply_mean*1e3
let vref_shift_uv = shift_mean*1e6
let dummy_drift_mv = drift_end*1e3
echo "error_uv = $&error_uv"
echo "idd_ma = $&idd_ma"
echo "vref_shift_uv = $&vref_shift_uv"
echo "dummy_drift_mv = $&dummy_drift_mv"
.endc
.end
