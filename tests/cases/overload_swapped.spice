figures of an overload run on known waveforms, a late departure below the level, the hold falling before the overdrive
* expected: recovery_periods 6, cm_shift_mv -50, error_before_uv 4, out_below_rail_mv 30
vrail vdd 0 1.8
voutput out 0 pwl(0 0.9 40u 0.9 40.001u 1.77 140u 1.77 140.001u 1.4)
vhold hold 0 pwl(0 1m 40u 1m 140u -49m)
verror err 0 pwl(0 4u 40u 4u 40.001u -20m 140u -20m 140.001u 100u 160u 100u 160.001u 50u 180u 50u 180.001u 20u
+ 200u 20u 200.001u 13u 220u 13u 220.001u 4u 240u 4u 240.001u -8u 260u -8u 260.001u 4u 300u 4u)

.control
tran 10n 300u
let error = v(err)
let hold_level = v(hold)
let output = v(out)
let rail = v(vdd)
let overdrive_start = 40u
let overdrive_end = 140u
let after = 8
.endc
.include ../../benches/overload_figures.spice
.end
