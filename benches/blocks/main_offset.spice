raw input offset of the main path in a unity-gain follower, hold nodes at vhold
vdd vdd 0 {vdd}
vref vref 0 {vcm}
ibias ibias 0 10u
rbias ibias 0 10Meg
* preset high keeps vhold on its stack, because the bench drives nout from vhold
xbias vdd 0 ibias vdd vbp vbpc vbn vbnc vhold az_bias
xcore vdd 0 inp out vhold nout p2 0 vbp vbpc vbn vbnc o1 az_core
xout vdd 0 o1 out vbp az_output
rload out vref 10k
cload out 0 10p
vin inp 0 {vcm}
enout nout 0 vhold 0 1
vp2 p2 0 {vdd}

.control
op
let vos_mv = (v(out) - v(inp))*1e3
echo vos_mv = $&vos_mv
.endc
.end
