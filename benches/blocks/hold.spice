az_clockgen hold and resume with en moved mid-phase and at clock edges
.options method=gear
.param low='0.1*vdd' high='0.9*vdd'

vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 5u 1n 1n 9.999u 20u)
rclock clock_source clk 1k
xclock vdd 0 clk en 0 0 0 0 p1 p1b p2 p2b p2m sense az_clockgen
cp1 p1 0 0.3p
cp1b p1b 0 0.3p
cp2 p2 0 0.3p
cp2b p2b 0 0.3p
cp2m p2m 0 0.1p

* en falls mid-phase A (30u) and mid-phase B (80u), rises mid-phase A (50u) and mid-phase B (100u),
* then moves 10 ns after rising clock edges (125u, 145u) as the sequencer will
venable enable_source 0 pwl(0 {vdd} 30u {vdd} 30.001u 0 50u 0 50.001u {vdd} 80u {vdd} 80.001u 0
+ 100u 0 100.001u {vdd} 125.01u {vdd} 125.011u 0 145.01u 0 145.011u {vdd})
renable enable_source en 1k

* p2m, which S3 takes, against p1 and p1b
boverlap_m overlap_m 0 v=max(min(v(p1),v(p2m)),min(vdd-v(p1b),v(p2m)))
.save v(overlap_m)
.meas tran overlap_p2m_v max v(overlap_m) from=5u to=170u

.tran 10n 170u
.include phase_pulses.spice
