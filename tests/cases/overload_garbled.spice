figures of an overload run on known waveforms, with the hold level left undefined
* expected: a failure, since the deck names no hold level
vrail vdd 0 1.8
voutput out 0 pwl(0 0.9 40u 0.9 40.001u 1.77 140u 1.77 140.001u 1.4)
vhold hold 0 pwl(0 1m 40u 1m 140u 51m)
verror err 0 pwl(0 4u 40u 4u 40.001u -20m 140u -20m 140.001u 4u 280u 4u 280.001u 30u 300u 30u)

.control
tran 10n 300u
let error = v(err)
let output = v(out)
let rail = v(vdd)
let overdrive_start = 40u
let overdrive_end = 140u
let after = 8
.endc
.include ../../benches/overload_figures.spice
.end
