last clock period on known waveforms: out 2 mV above vref in phase A and 1 mV below it in phase B
* expected: window from 50 to 70 us, error 20 uV then -10 uV, p1 high in the first half and p2 in the second
vreference vref 0 0.9
vout out 0 pwl(0 0.9 30u 0.9 30.001u 0.902 60u 0.902 60.001u 0.899 80u 0.899)
.subckt phases
vp1 p1 0 pwl(0 0 50.1u 0 50.101u 1.8 59.9u 1.8 59.901u 0 80u 0)
vp2 p2 0 pwl(0 0 60.1u 0 60.101u 1.8 69.9u 1.8 69.901u 0 80u 0)
.ends
xamp phases

.control
tran 100n 80u
let start = 10u
let cycles = 3
.endc
.include ../../benches/last_period.spice
.end
