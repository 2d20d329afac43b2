null amplifier transconductance and the rates of both nulling loops
.include bias_reference.spice
vdd vdd 0 {vdd}

* transconductances with nout held at vhold
vinp nip 0 {vcm} ac 0
vinn inn 0 {vcm}
vcn cn_amp vhold dc 0 ac 0
vout nout_amp vhold dc 0
xnull vdd 0 nip inn cn_amp vhold vbp vbpc vbn vbnc nout_amp az_null

* hold capacitor and nout capacitance with every switch open
vp1 p1 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vcn_probe cn vhold dc 0 ac 0
vnout_probe nout vhold dc 0 ac 0
xswitches vdd 0 inn inn vhold nout nip_switch cn cnr p1 0 p2 p2b 0 az_switches
xload vdd 0 nip_switch inn cn cnr vbp vbpc vbn vbnc nout az_null

* main path in a unity-gain follower with s3 open, for alpha_m and Cm at this corner
xcore vdd 0 nip out_main vhold vhold 0 0 vbp vbpc vbn vbnc o1_main az_core
xoutput vdd 0 o1_main out_main vbp az_output
rload_main out_main nip 10k
cload_main out_main 0 10p
rhold_main xcore.cm vhold 1g
rhold_main_dummy xcore.cmr vhold 1g
iprobe_main 0 xcore.cm dc 0 ac 0

.control
op
alter vinp ac = 1
ac lin 1 1 1
let g = mag(i(vout))
set gm_null = "$&g"
alter vinp ac = 0
alter vcn ac = 1
ac lin 1 1 1
let g = mag(i(vout))
set gm_aux = "$&g"
alter vcn ac = 0
alter vcn_probe ac = 1
ac lin 1 1k 1k
let c = mag(i(vcn_probe))/(2*pi*1k)
set cn = "$&c"
alter vcn_probe ac = 0
alter vnout_probe ac = 1
ac lin 1 1meg 1meg
let c = 1e15*mag(imag(i(vnout_probe)))/(2*pi*1meg)
echo c_nout_ff = $&c

let value = $gm_null*1e6
echo gm_null_us = $&value
let value = $gm_aux*1e6
echo gm_aux_us = $&value
let alpha = $gm_null/$gm_aux
echo alpha_n = $&alpha
let value = $cn*1e12
echo cn_pf = $&value
let value = alpha*$cn*1e12
echo alpha_cn_pf = $&value
let rate = $gm_null/(alpha*$cn)
let value = rate/1000
echo rate_krad_s = $&value
let value = exp(-rate*9.8u)
echo decay_per_phase = $&value

* main loop rate: a current into cm gives alpha_m as V(cm)/V(out) and Cm from V(cm)
alter vnout_probe ac = 0
alter iprobe_main ac = 1
ac lin 1 1k 1k
let alpha_m = mag(v(xcore.cm))/mag(v(out_main))
let cm = 1/(2*pi*1k*mag(v(xcore.cm)))
echo alpha_m = $&alpha_m
let value = cm*1e12
echo cm_pf = $&value
let value = $gm_null/(alpha_m*cm)/1000
echo rate_main_krad_s = $&value
.endc
.end
