gain ratio of the main path, from the slope of its correction at zero in a unity-gain follower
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

* s3 and s3' closed, cm driven through s3 from vhold plus the step
vp2 p2 0 {vdd}
enout nout step vhold 0 1
vstep step 0 0

.control
save v(out) v(inp) v(xcore.cm) v(xcore.cmr)
dc vstep -1m 1m 1m
let vos = v(out) - v(inp)
let split = v(xcore.cm) - v(xcore.cmr)
let value = (split[2] - split[0])/(vos[2] - vos[0])
echo alpha_m = $&value
.endc
.end
