az_gain ratio, spread and noise
.options sparse

xgain out fb ref 0 az_gain
vref ref 0 {vcm}
vout out ref dc 0.5 ac 1
btemp kelvin 0 v=temper+273.15

.control
op
let rtotal = 0.5/abs(i(vout))
let gain = (v(out)-v(ref))/(v(fb)-v(ref))
let gain_error_pct = (gain/100-1)*100
let unit_ohm = rtotal/gain
let parallel_ohm = unit_ohm*(rtotal-unit_ohm)/rtotal
let thermal_nv = sqrt(4*1.380649e-23*v(kelvin)*parallel_ohm)*1e9
print gain gain_error_pct unit_ohm thermal_nv

* sparse solver on purpose, .noise fails under KLU
noise v(fb) vout lin 1 10k 10k
setplot noise1
let fb_noise_nv = onoise_spectrum*1e9
let noise_ratio = fb_noise_nv/op1.thermal_nv
print fb_noise_nv noise_ratio
.endc
.end
