offset of the gain-of-100 channel after 50 nulling cycles
.include spice/az_opamp.spice
.param signal=0
.param enable_at=110.002u
.param settled=0
.include benches/channel.spice
.include benches/sequence.spice

.control
save v(out) v(vref) v(vdd) v(xamp.vhold) v(xamp.p1) v(xamp.p2)
tran 100n 1110.5u uic
let error = (v(out) - v(vref))/100
let start = 110u
let cycles = 50
meas tran vos_mean avg error from=1090u to=1110u
let vos_uv = abs(vos_mean)*1e6
echo "vos_uv = $&vos_uv"
let vos_signed_uv = vos_mean*1e6
echo "vos_signed_uv = $&vos_signed_uv"

* raw offset of the same sample before nulling, while preset holds both auxiliary pairs balanced
meas tran raw_mean avg error from=80u to=90u
let raw_offset_uv = raw_mean*1e6
echo "raw_offset_uv = $&raw_offset_uv"
.endc
.include benches/channel_figures.spice
.include benches/last_period.spice
.end
