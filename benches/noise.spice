input-referred noise at 10 kHz, estimated from .noise and the noise bandwidths of both nulling loops
* ngspice has no periodic noise analysis, so the noise of the clocked circuit is an estimate:
* S = S_main(10 kHz) + S_null x 2 (NBW_A + NBW_B)/f_clock, where S_main is the main path with both loops held,
* S_null the null amplifier's input-referred white noise with S1 conducting, and NBW_A, NBW_B the noise
* bandwidths of the phase-A loop charging Cn and of the phase-B loop charging Cm
.include spice/az_opamp.spice

.include benches/held.spice
bkelvin kelvin 0 v=temper+273.15

* main path in the gain-of-100 channel, both loops held; the bridge's own 5 kOhm is left out
vsignal inp vref dc 0 ac 1
xgain out inn vref vss az_gain
rload out vref 10k
cload out vref 10p

* the same channel held in phase B, for the loop that charges Cm
vsignal_b inp_b vref dc 0
xamp_b vdd vss inp_b inn_b out_b ibias_b clk vdd 0 clip_b 0 az_opamp
xgain_b out_b inn_b vref vss az_gain
rload_b out_b vref 10k
cload_b out_b vref 10p
ireference_b ibias_b 0 10u
rsource_b ibias_b 0 20meg
iprobe_b 0 xamp_b.xcore.cm dc 0 ac 1
* an operating point leaves the clock generator's enable, freeze and unwinding latches in either state, so the
* bench sets them all
vlatch_b xamp_b.xclock.hold 0 {vdd}
vfreeze_b xamp_b.xclock.freeze 0 0
vmaster_b xamp_b.xclock.master_in 0 0
vslave_b xamp_b.xclock.slave_in 0 0

* null amplifier held in phase A, with a source between the inverting input and S1
xbias_a vdd vss ibias_a vbp_a vbpc_a vbn_a vbnc_a vhold_a az_bias
ireference_a ibias_a 0 10u
rsource_a ibias_a 0 20meg
xclock_a vdd vss vdd vdd 0 0 0 0 p1_a p1b_a p2_a p2b_a p2m_a sense_a az_clockgen
vlatch_a xclock_a.hold 0 {vdd}
xswitches_a vdd vss vref vref vhold_a nout_a nip_a cn_a cnr_a p1_a p1b_a p2_a p2b_a 0 az_switches
vnull inn_a vref dc 0 ac 1
xnull_a vdd vss nip_a inn_a cn_a cnr_a vbp_a vbpc_a vbn_a vbnc_a nout_a az_null
iprobe_a 0 cn_a dc 0 ac 1

* null amplifier alone with its output held at vhold, for its transconductance
xbias_g vdd vss ibias_g vbp_g vbpc_g vbn_g vbnc_g vhold_g az_bias
ireference_g ibias_g 0 10u
rsource_g ibias_g 0 20meg
vnull_g nip_g vref dc 0 ac 1
xnull_g vdd vss nip_g vref vhold_g vhold_g vbp_g vbpc_g vbn_g vbnc_g nout_g az_null
vhold_g nout_g vhold_g dc 0

.control
op
let kt = 1.380649e-23*v(kelvin)
set kt_value = "$&kt"

* main path at 10 kHz
noise v(out) vsignal dec 10 1k 100k
setplot previous
wrdata main_noise.txt inoise_spectrum
let at_10k = abs(frequency - 10k) lt 1
if mean(at_10k)*length(at_10k) ne 1
  echo "noise: no single point at 10 kHz"
  quit 1
end
let vn_main = vecmax(inoise_spectrum*at_10k)
set vn_main_value = "$&vn_main"

* null amplifier white level, S1 conducting, taken on Cn: the null output is a current source, so the thermal
* noise of S2's channel appears across S2 alone and never reaches the hold that is sampled
noise v(cn_a) vnull dec 20 10k 1meg
setplot previous
let vn_null = vecmin(inoise_spectrum)
set vn_null_value = "$&vn_null"

* noise bandwidths: V(cn) and V(cm) for a current into each hold node
ac lin 20000 1 1meg
let response_a = mag(v(cn_a))
let nbw_a = mean((response_a/response_a[0])^2)*(1meg - 1)
let response_b = mag(v(xamp_b.xcore.cm))
let nbw_b = mean((response_b/response_b[0])^2)*(1meg - 1)
let gm_null = mag(i(vhold_g))[0]

let kt = $kt_value
let clock = 50e3
let s_main = ($vn_main_value)^2
let s_null = ($vn_null_value)^2
let s_phase_a = s_null*2*nbw_a/clock
let s_phase_b = s_null*2*nbw_b/clock
let vn_10k_nv = sqrt(s_main + s_phase_a + s_phase_b)*1e9
let vn_main_nv = sqrt(s_main)*1e9
let vn_null_nv = sqrt(s_null)*1e9
let vn_phase_a_nv = sqrt(s_phase_a)*1e9
let vn_phase_b_nv = sqrt(s_phase_b)*1e9
let nbw_a_khz = nbw_a/1e3
let nbw_b_khz = nbw_b/1e3
let gm_null_us = gm_null*1e6
let noise_factor = s_null*gm_null/(4*kt)
echo "vn_main_nv = $&vn_main_nv"
echo "vn_null_nv = $&vn_null_nv"
echo "gm_null_us = $&gm_null_us"
echo "noise_factor = $&noise_factor"
echo "nbw_a_khz = $&nbw_a_khz"
echo "nbw_b_khz = $&nbw_b_khz"
echo "vn_phase_a_nv = $&vn_phase_a_nv"
echo "vn_phase_b_nv = $&vn_phase_b_nv"
echo "vn_10k_nv = $&vn_10k_nv"
.endc
.end
