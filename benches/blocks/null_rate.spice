null amplifier transconductance and the rates of both nulling loops
.include bias_reference.spice
vdd vdd 0 {vdd}
vmain main_hold 0 {main_hold*1e12}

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

.control
op
let value = v(main_hold)*1e-12
set main_hold = "$&value"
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

* main loop rate, with alpha_m Cm of the main hold at this corner (in pF on main_hold)
let value = $gm_null/$main_hold/1000
echo rate_main_krad_s = $&value
.endc
.end
