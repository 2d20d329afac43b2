input-referred noise of the main path in a unity-gain follower
.options sparse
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
vin inp 0 dc {vcm} ac 1

* hold nodes at vhold through closed switches
enout nout 0 vhold 0 1
vp2 p2 0 {vdd}

* poly against plain resistor, thermal noise only
ipoly 0 poly dc 1u ac 1
xpoly poly 0 0 sky130_fd_pr__res_high_po W=1.41 L=6 mult=1 m=1
iplain 0 plain dc 1u ac 1
rplain plain 0 10k

.control
op
let rpoly = v(poly)/1u
let rplain = v(plain)/1u

noise v(out) vin dec 1 10e3 100e3
noise v(poly) ipoly dec 1 10e3 100e3
noise v(plain) iplain dec 1 10e3 100e3

let vn_10k_nv = noise1.inoise_spectrum[0]*1e9
let vn_100k_nv = noise1.inoise_spectrum[1]*1e9
let poly_noise_ratio = (noise3.onoise_spectrum[0]/noise5.onoise_spectrum[0])/sqrt(op1.rpoly/op1.rplain)
echo vn_10k_nv = $&vn_10k_nv
echo vn_100k_nv = $&vn_100k_nv
echo poly_noise_ratio = $&poly_noise_ratio
.endc
.end
