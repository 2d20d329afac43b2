figures of a nulling run on known waveforms, short pulse in p2 and vhold dipping
* expected: ripple_uv 30, phase_a_uv 12, phase_b_uv 7, phase_split_uv 5, vhold_dip_mv 30, settle_cycle 4,
* p1_pulses 4, p2_pulses 4, shortest_phase_us 5 (a p1 pulse and a deeper vhold dip before start are not counted)
vsupply vdd 0 1.8
verror err 0 pwl(0 0 10u 200u 30u 200u 30.001u 60u 50u 60u 50.001u 20u 70u 20u 70.001u 12u 80u 12u 80.001u 4u
+ 85u 4u 85.001u 34u 86u 34u 86.001u 4u 90.5u 4u)
.subckt phases
vp1 p1 0 pwl(0 0 2u 0 2.001u 1.8 3u 1.8 3.001u 0 10.1u 0 10.101u 1.8 19.9u 1.8 19.901u 0 30.1u 0 30.101u 1.8
+ 39.9u 1.8 39.901u 0 50.1u 0 50.101u 1.8 59.9u 1.8 59.901u 0 70.1u 0 70.101u 1.8 79.9u 1.8 79.901u 0)
vp2 p2 0 pwl(0 0 20.1u 0 20.101u 1.8 29.9u 1.8 29.901u 0 40.1u 0 40.101u 1.8 49.9u 1.8 49.901u 0 60.1u 0
+ 60.101u 1.8 65.1u 1.8 65.101u 0 80.1u 0 80.101u 1.8 89.9u 1.8 89.901u 0)
vhold vhold 0 pwl(0 0.4 4u 0.4 5u 0.3 6u 0.4 39u 0.4 40u 0.37 41u 0.4)
.ends
xamp phases

.control
tran 10n 90.5u
let error = v(err)
let start = 10u
let cycles = 4
.endc
.include ../../benches/channel_figures.spice
.end
