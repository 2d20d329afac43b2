overlap level of two phase pairs on known waveforms, falling order
.options method=gear

* expected: pulse_count 4, runt_count 0, overlap_v 1.2 (p2 ramps to 1.2 V under p1 at 19 us, to 0.5 V at 59 us)
.param vdd=1.8
vsupply vdd 0 {vdd}
vp1 p1 0 pwl(0 0 10u 0 10.001u 1.8 20u 1.8 20.001u 0 50u 0 50.001u 1.8 60u 1.8 60.001u 0)
vp2 p2 0 pwl(0 0 19u 0 19.001u 1.2 20.1u 1.2 20.101u 1.8 30u 1.8 30.001u 0 59u 0 59.001u 0.5 60.1u 0.5 60.101u 1.8 70u 1.8 70.001u 0)
vp1b p1b 0 1.8
vp2b p2b 0 1.8

.tran 10n 170u
.include ../../benches/blocks/phase_pulses.spice
