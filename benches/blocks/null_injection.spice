injection of s2 and s2 dummy on the hold capacitors when p1 falls
.include bias_reference.spice
.options reltol=1e-6 vntol=1e-10 abstol=1e-12 chgtol=1e-16 method=gear
vdd vdd 0 {vdd}
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vp1 p1 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xswitches vdd 0 inp inn vhold nout nip_switch cn cnr p1 0 0 vdd 0 az_switches
voffset nip nip_switch 0
xnull vdd 0 nip inn cn cnr vbp vbpc vbn vbnc nout az_null

.control
save v(cn) v(cnr)

* alpha from the settled phase-a loop at two offsets
alter voffset dc = 1m
op
let value = v(cn) - v(cnr)
set shifted = $&value
alter voffset dc = 0
op
let value = v(cn) - v(cnr)
set centred = $&value
let value = ($shifted - $centred)/1m
set alpha = $&value

tran 0.5n 3u 0 0.2n
let difference = v(cn) - v(cnr)
meas tran before find difference at=0.95u
meas tran after find difference at=2.9u
meas tran cn_before find v(cn) at=0.95u
meas tran cn_after find v(cn) at=2.9u
let step = 1e6*(after - before)
echo injection_uv = $&step
let step_in = step/$alpha
echo injection_in_uv = $&step_in
let common = 1e6*(cn_after - cn_before)
echo cn_step_uv = $&common
echo alpha_n = $alpha
.endc
.end
