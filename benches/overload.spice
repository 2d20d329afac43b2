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
let hold_level = v(xamp.xcore.cm) - v(xamp.xcore.cmr)
let output = v(out)
let rail = v(vdd)
let overdrive_start = 410u
let overdrive_end = 510u
let after = 25
let start = 110u
let cycles = 45
.endc
.include benches/overload_figures.spice
.include benches/channel_figures.spice
.end
