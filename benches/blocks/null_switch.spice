switch on-resistance and settling of the null path
.include bias_reference.spice
vdd vdd 0 {vdd}

* every switch closed, 1 mV across each
vinp inp 0 {vcm+1m}
vinn inn 0 {vcm-1m}
vnip nip 0 {vcm}
vnout nout vhold 1m
vhold_side hold_side vhold 1m
vcn cn vhold 0
vcnr cnr vhold 0
xswitches vdd 0 inp inn hold_side nout nip cn cnr vdd 0 vdd vdd 0 az_switches

* input and hold capacitance with every switch open
vinp_open inp_open 0 {vcm}
vinn_open inn_open 0 {vcm}
vnip_probe nip_open 0 {vcm} ac 0
vcn_probe cn_open vhold dc 0 ac 0
xswitches_open vdd 0 inp_open inn_open vhold nout_open nip_open cn_open cnr_open 0 vdd 0 0 0 az_switches
xnull vdd 0 nip_open inn_open cn_servo cnr_open vbp vbpc vbn vbnc nout_open az_null
lservo nout_open cn_servo 1e9

.control
op
let r = 1m/abs(i(vinp))
set ron_s1p = $&r
let r = 1m/abs(i(vinn))
set ron_s1n = $&r
let r = 1m/abs(i(vnout))
set ron_s2 = $&r
let r = 1m/abs(i(vhold_side))
set ron_s2r = $&r

alter vnip_probe ac = 1
ac lin 1 100k 100k
let c = mag(imag(i(vnip_probe)))/(2*pi*100k)
set c_nip = $&c
alter vnip_probe ac = 0
alter vcn_probe ac = 1
ac lin 1 1k 1k
let c = mag(imag(i(vcn_probe)))/(2*pi*1k)
set c_hold = $&c

let value = $ron_s1p/1000
echo s1p_ron_kohm = $&value
let value = $ron_s1n/1000
echo s1n_ron_kohm = $&value
let value = $ron_s2/1000
echo s2_ron_kohm = $&value
let value = $ron_s2r/1000
echo s2r_ron_kohm = $&value
let value = $c_nip*1e15
echo c_nip_ff = $&value
let value = $c_hold*1e12
echo cn_pf = $&value
let value = max($ron_s1p, $ron_s1n)*$c_nip*1e6
echo s1_tau_us = $&value
let value = max($ron_s2, $ron_s2r)*$c_hold*1e6
echo s2_tau_us = $&value
.endc
.end
