offset of the gain-of-100 channel after 50 nulling cycles
.include spice/az_opamp.spice
.param signal=0
.param enable_at=10.002u
.param settled=0
.include benches/channel.spice

.control
save v(out) v(vref)
tran 20n 1010u uic
let error = (v(out) - v(vref))/100
meas tran vos_mean avg error from=990u to=1010u
let vos_uv = abs(vos_mean)*1e6
echo "vos_uv = $&vos_uv"
.endc
.end
