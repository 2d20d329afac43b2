charge injection of s3 and s3' onto the hold nodes when p2 falls
vdd vdd 0 {vdd}
vref vref 0 {vcm}
ibias ibias 0 10u
rbias ibias 0 10Meg
xbias vdd 0 ibias vbp vbpc vbn vbnc vhold az_bias
xcore vdd 0 inp out vhold nout p2 0 vbp vbpc vbn vbnc o1 az_core
xout vdd 0 o1 out vbp az_output
rload out vref 10k
cload out 0 10p
vin inp 0 {vcm}
* nout is a stiff source set to the operating value of vhold, so a kick on vhold is not copied
vnout nout 0 0.3

* p2 from 1.8 V to 0 in 1 ns, then the same edge at the supply's own swing
vp2 p2 0 pwl(0 1.8 1u 1.8 1.001u 0)
vp2b p2b 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xcoreb vdd 0 inpb outb vhold noutb p2b 0 vbp vbpc vbn vbnc o1b az_core
xoutb vdd 0 o1b outb vbp az_output
rloadb outb vref 10k
cloadb outb 0 10p
vinb inpb 0 {vcm}
vnoutb noutb 0 0.3

.save v(xcore.cm) v(xcore.cmr) v(xcoreb.cm) v(xcoreb.cmr) v(vhold)
.control
op
let hold = v(vhold)
alter vnout dc = $&hold
alter vnoutb dc = $&hold
tran 0.2n 3u
let split = v(xcore.cm) - v(xcore.cmr)
let splitb = v(xcoreb.cm) - v(xcoreb.cmr)
meas tran before find split at=0.99u
meas tran after find split at=2.9u
meas tran beforeb find splitb at=0.99u
meas tran afterb find splitb at=2.9u
meas tran cm_before find v(xcore.cm) at=0.99u
meas tran cm_after find v(xcore.cm) at=2.9u
let injection_uv = (after - before)*1e6
let injection_vdd_uv = (afterb - beforeb)*1e6
let common_uv = (cm_after - cm_before)*1e6
echo injection_uv = $&injection_uv
echo injection_vdd_uv = $&injection_vdd_uv
echo common_uv = $&common_uv
.endc
.end
