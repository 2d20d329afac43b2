correction range of the auxiliary pair in a unity-gain follower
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

* s3 and s3' closed, cm driven through s3 from vhold plus the sweep
vp2 p2 0 {vdd}
enout nout step vhold 0 1
vstep step 0 0

.save v(vdd) v(out) v(inp) v(vhold) v(xcore.cm) v(xcore.cmr) v(xcore.aux_source) @m.xcore.xm14.msky130_fd_pr__pfet_01v8[vdsat]
.control
op
let start = -v(vhold)
dc vstep $&start 0.45 1m
let start = -v(vhold)[0]
let vos = v(out) - v(inp)
let split = v(xcore.cm) - v(xcore.cmr)
let margin = v(vdd) - v(xcore.aux_source) - @m.xcore.xm14.msky130_fd_pr__pfet_01v8[vdsat]
let slope = deriv(vos)/deriv(split)
meas dc slope0 find slope when split=0
let alpha_m = 1/slope0
let polarity = slope0/abs(slope0)

* the upper end is where the auxiliary tail leaves saturation, the lower end cm at ground
let valid = margin ge 0
let range_up = vecmax(vos*valid)*1e3
let range_down = abs(vos[0])*1e3
let range_mv = min(range_up, range_down)
let top = vecmax(split*valid)*1e3
let inside = abs(vos) le 15m
let swing_mv = max(vecmax(split*inside), -vecmin(split*inside))*1e3
echo alpha_m = $&alpha_m
echo polarity = $&polarity
echo range_up_mv = $&range_up
echo range_down_mv = $&range_down
echo range_mv = $&range_mv
echo swing_mv = $&swing_mv
echo split_top_mv = $&top
.endc
.end
