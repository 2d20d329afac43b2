charge injection of s3 and s3' onto the hold nodes when p2 falls, with the null amplifier driving nout
.include bias_reference.spice
.options reltol=1e-6 vntol=1e-10 abstol=1e-12 chgtol=1e-16 method=gear
vdd vdd 0 {vdd}

* the channel settled in phase B, the null amplifier sensing inp - inn and driving Cm through S3
vmid mid 0 {vcm}
rmid mid vref 10
rbridge vref inp 5k
xcore vdd 0 inp inn vhold nout p2 0 vbp vbpc vbn vbnc o1 az_core
xoutput vdd 0 o1 out vbp az_output
xgain out inn vref 0 az_gain
rload out vref 10k
cload out vref 10p

* Cn and Cn' held at vhold by preset, so phase A takes no part
xswitches vdd 0 inp inn vhold nout nip cn cnr 0 vdd p2 p2b vdd az_switches
xnull vdd 0 nip inn cn cnr vbp vbpc vbn vbnc nout az_null

* p2 falls in 1 ns at the supply's own swing, then from 1.8 V
.param swing={vdd}
vp2 p2 0 pwl(0 {swing} 1u {swing} 1.001u 0)
vp2b p2b 0 pwl(0 0 1u 0 1.001u {swing})

.control
save v(xcore.cm) v(xcore.cmr) v(nout)
tran 0.2n 3u
let split = v(xcore.cm) - v(xcore.cmr)
meas tran before find split at=0.99u
meas tran after find split at=2.9u
meas tran cm_before find v(xcore.cm) at=0.99u
meas tran cm_after find v(xcore.cm) at=2.9u
meas tran nout_before find v(nout) at=0.99u
meas tran nout_after find v(nout) at=2.9u
let injection_vdd_uv = (after - before)*1e6
let common_uv = (cm_after - cm_before)*1e6
let nout_step_mv = (nout_after - nout_before)*1e3
echo injection_vdd_uv = $&injection_vdd_uv
echo common_uv = $&common_uv
echo nout_step_mv = $&nout_step_mv

alterparam swing=1.8
reset
tran 0.2n 3u
let split = v(xcore.cm) - v(xcore.cmr)
meas tran before find split at=0.99u
meas tran after find split at=2.9u
let injection_uv = (after - before)*1e6
echo injection_uv = $&injection_uv
.endc
.end
