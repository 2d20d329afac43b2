bias start-up from a supply ramp and recovery of vhold from a charge kick
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ibias ibias 0 10u
rbias ibias 0 10Meg
* preset high from power-up, as in the amplifier, and low before the kick
vpreset preset 0 dc 0 pwl(0 0 10u {vdd} 20u {vdd} 20.001u 0)
xbias vdd 0 ibias preset vbp vbpc vbn vbnc vhold az_bias

* 50 fC taken from vhold in 10 ns, larger than a switch edge
ikick vhold 0 pulse(0 5u 30u 1n 1n 10n 1)

.control
op
let hold_op = v(vhold)
let vbp_op = v(vbp)
tran 5n 140u
meas tran hold_start find v(vhold) at=29.9u
meas tran vbp_start find v(vbp) at=29.9u
meas tran hold_min min v(vhold) from=30u to=140u
meas tran hold_end find v(vhold) at=140u
meas tran hold_max max v(vhold) from=30.05u to=140u
meas tran recovered when v(vhold)=hold_start-50u rise=1 from=30u
let start_error_mv = max(abs(hold_start - op1.hold_op), abs(vbp_start - op1.vbp_op))*1e3
let kick_mv = (hold_start - hold_min)*1e3
let kick_residue_uv = (hold_start - hold_end)*1e6
echo start_error_mv = $&start_error_mv
echo kick_mv = $&kick_mv
let overshoot_uv = (hold_max - hold_start)*1e6
let recovery_us = (recovered - 30u)*1e6
echo overshoot_uv = $&overshoot_uv
echo recovery_us = $&recovery_us
echo kick_residue_uv = $&kick_residue_uv
.endc
.end
