supply current of each block in a unity-gain follower, from a transient
vbias vddbias 0 {vdd}
vcore vddcore 0 {vdd}
vout vddout 0 {vdd}
vref vref 0 {vcm}
ibias ibias 0 10u
rbias ibias 0 10Meg
* preset high keeps vhold on its stack, because the bench drives nout from vhold
xbias vddbias 0 ibias vddbias vbp vbpc vbn vbnc vhold az_bias
xcore vddcore 0 inp out vhold nout p2 0 vbp vbpc vbn vbnc o1 az_core
xout vddout 0 o1 out vbp az_output
rload out vref 10k
cload out 0 10p
vin inp 0 {vcm}
enout nout 0 vhold 0 1
vp2 p2 0 0

.control
tran 10n 4u
meas tran bias_avg avg i(vbias) from=2u to=4u
meas tran core_avg avg i(vcore) from=2u to=4u
meas tran out_avg avg i(vout) from=2u to=4u
let idd_bias_ua = -bias_avg*1e6
let idd_core_ua = -core_avg*1e6
let idd_output_ua = -out_avg*1e6
let idd_total_ua = idd_bias_ua + idd_core_ua + idd_output_ua
echo idd_bias_ua = $&idd_bias_ua
echo idd_core_ua = $&idd_core_ua
echo idd_output_ua = $&idd_output_ua
echo idd_total_ua = $&idd_total_ua
.endc
.end
