hold bench measurement with the p2b waveform missing
.options method=gear

* expected: pulse_count 5, runt_count 2 (a 1 us pulse and a 1.0 V pulse), overlap_v 1.8 (p2 rises at 19 us under p1)
.param vdd=1.8
vsupply vdd 0 {vdd}
vp1 p1 0 pwl(0 0 10u 0 10.001u 1.8 19.9u 1.8 19.901u 0 30u 0 30.001u 1.8 31u 1.8 31.001u 0 50u 0 50.001u 1.0 55u 1.0 55.001u 0)
vp2 p2 0 pwl(0 0 19u 0 19.001u 1.8 29u 1.8 29.001u 0 70u 0 70.001u 1.8 80u 1.8 80.001u 0)
vp1b p1b 0 1.8

.tran 10n 170u
.include ../../benches/blocks/phase_pulses.spice
