recovery of the gain-of-100 channel after five periods clipped at the lower rail, sequenced by az_sequencer
.include spice/az_opamp.spice
.param signal=0
.param settled=0
.include benches/channel.spice
.include benches/sequencer.spice
vholdsource holdsource 0 0

* full scale, the largest bridge signal of the 1% swing at every corner and crossing, reached by a step from zero
.control
set full_scale = -8m
set overdrive = -30m
set overdrive_periods = 5
set after = 20
set rail = vss
.endc
.include benches/overload_run.spice
.include benches/overload_figures.spice
.end
