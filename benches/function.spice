gain-of-100 channel with a 5 mV bridge signal after 50 nulling cycles from power-up, sequenced by az_sequencer
.include spice/az_opamp.spice
.param signal=5m
.param settled=0
.include benches/channel.spice
.include benches/sequencer.spice
vholdsource holdsource 0 0

.control
save v(out) v(vref) v(bridge) v(reference) v(vdd) i(vsupply) v(xamp.xcore.cmr) v(xamp.vhold) v(xamp.p1) v(xamp.p2) v(en) v(preset) v(ready)
tran 100n 1111u uic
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

* the sequencer: en at the sixth rising edge (110 us) and ready at the one that ends the 50th cycle (1110 us)
let half = 0.5*v(vdd)[length(v(vdd)) - 1]
let en_rise = -1
meas tran en_rise when v(en)=$&half rise=1
let ready_rise = -1
meas tran ready_rise when v(ready)=$&half rise=1
let en_rise_us = en_rise*1e6
let ready_rise_us = ready_rise*1e6
echo "en_rise_us = $&en_rise_us"
echo "ready_rise_us = $&ready_rise_us"
.endc
.include benches/channel_figures.spice
.end
