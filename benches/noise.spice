input-referred noise at 10 kHz, estimated from .noise and the noise bandwidths of both nulling loops
* ngspice has no periodic noise analysis, so the noise of the clocked circuit is an estimate:
* S = S_main(10 kHz) + S_a x 2 NBW_A/f_clock + S_b x 2 NBW_B/f_clock, where S_main is the main path with both
* loops held, S_a and S_b the white floors of the null path's noise on the held difference that each auxiliary
* pair sees (Cn - Cn' in phase A, Cm - Cm' in phase B), referred to the null amplifier's input, and NBW_A,
* NBW_B the noise bandwidths of the phase-A loop charging Cn and of the phase-B loop charging Cm
.include spice/az_opamp.spice

.include benches/held.spice
bkelvin kelvin 0 v=temper+273.15

* main path in the gain-of-100 channel, both loops held; the bridge's own 5 kOhm is left out
vsignal inp vref dc 0 ac 1
xgain out inn vref vss az_gain
rload out vref 10k
cload out vref 10p

* phase A: the null path from its blocks, S1 on inn, S2 and S2' closed, vhold from az_bias, and a source
* between S1 and the null amplifier
xbias_a vdd vss ibias_a 0 vbp_a vbpc_a vbn_a vbnc_a vhold_a az_bias
ireference_a ibias_a 0 10u
rsource_a ibias_a 0 20meg
xclock_a vdd vss vdd vdd 0 0 0 0 p1_a p1b_a p2_a p2b_a p2m_a sense_a az_clockgen
vlatch_a xclock_a.hold 0 {vdd}
xswitches_a vdd vss vref vref vhold_a nout_a nip_a cn_a cnr_a p1_a p1b_a p2_a p2b_a 0 az_switches
vnull_a nip_null_a nip_a dc 0 ac 1
xnull_a vdd vss nip_null_a vref cn_a cnr_a vbp_a vbpc_a vbn_a vbnc_a nout_a az_null
iprobe_a 0 cn_a dc 0 ac 1

* phase B: the gain-of-100 channel from the blocks of az_opamp with a source between S1 and the null
* amplifier, S1 on inp, S3 and S3' closed, Cn held at vhold
xbias_b vdd vss ibias_b 0 vbp_b vbpc_b vbn_b vbnc_b vhold_b az_bias
ireference_b ibias_b 0 10u
rsource_b ibias_b 0 20meg
xclock_b vdd vss 0 vdd clip_b 0 clip_high_b null_up_b p1_b p1b_b p2_b p2b_b p2m_b sense_b az_clockgen
xcore_b vdd vss inp_b inn_b vhold_b nout_b p2m_b 0 vbp_b vbpc_b vbn_b vbnc_b o1_b az_core
xoutput_b vdd vss o1_b out_b vbp_b az_output
xswitches_b vdd vss inp_b inn_b vhold_b nout_b nip_b cn_b cnr_b p1_b p1b_b p2_b p2b_b 0 az_switches
vnull_b nip_null_b nip_b dc 0 ac 1
xnull_b vdd vss nip_null_b inn_b cn_b cnr_b vbp_b vbpc_b vbn_b vbnc_b nout_b az_null
xclip_b vdd vss o1_b nout_b vbp_b sense_b clip_b clip_high_b null_up_b az_clip
rhold_null_b cn_b vhold_b 1g
rhold_null_dummy_b cnr_b vhold_b 1g
vsignal_b inp_b vref dc 0
xgain_b out_b inn_b vref vss az_gain
rload_b out_b vref 10k
cload_b out_b vref 10p
iprobe_b 0 xcore_b.cm dc 0 ac 1
* an operating point leaves the clock generator's enable, freeze and unwinding latches in either state, so the
* bench sets them all
vlatch_b xclock_b.hold 0 {vdd}
vfreeze_b xclock_b.freeze 0 0
vmaster_b xclock_b.master_in 0 0
vslave_b xclock_b.slave_in 0 0

* null amplifier alone with its output held at vhold, for its transconductance
xbias_g vdd vss ibias_g 0 vbp_g vbpc_g vbn_g vbnc_g vhold_g az_bias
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

* null path on each held difference, S1 conducting: its white floor over 10 kHz to 1 MHz, and its density at
* 10 kHz for the record
noise v(cn_a, cnr_a) vnull_a dec 20 10k 1meg
setplot previous
wrdata held_a_noise.txt inoise_spectrum
let vn_a = vecmin(inoise_spectrum)
let vn_a_10k = inoise_spectrum[0]
set vn_a_value = "$&vn_a"
set vn_a_10k_value = "$&vn_a_10k"
noise v(xcore_b.cm, xcore_b.cmr) vnull_b dec 20 10k 1meg
setplot previous
wrdata held_b_noise.txt inoise_spectrum
let vn_b = vecmin(inoise_spectrum)
let vn_b_10k = inoise_spectrum[0]
set vn_b_value = "$&vn_b"
set vn_b_10k_value = "$&vn_b_10k"

* noise bandwidths: V(cn) and V(cm) for a current into each hold node
ac lin 20000 1 1meg
let response_a = mag(v(cn_a))
let nbw_a = mean((response_a/response_a[0])^2)*(1meg - 1)
let response_b = mag(v(xcore_b.cm))
let nbw_b = mean((response_b/response_b[0])^2)*(1meg - 1)
let gm_null = mag(i(vhold_g))[0]

let kt = $kt_value
let clock = 50e3
let s_main = ($vn_main_value)^2
let s_a = ($vn_a_value)^2
let s_b = ($vn_b_value)^2
let s_phase_a = s_a*2*nbw_a/clock
let s_phase_b = s_b*2*nbw_b/clock
let vn_10k_nv = sqrt(s_main + s_phase_a + s_phase_b)*1e9
let vn_sampled_nv = sqrt(s_phase_a + s_phase_b)*1e9
let vn_main_nv = sqrt(s_main)*1e9
let vn_held_a_nv = sqrt(s_a)*1e9
let vn_held_b_nv = sqrt(s_b)*1e9
let vn_held_a_10k_nv = $vn_a_10k_value*1e9
let vn_held_b_10k_nv = $vn_b_10k_value*1e9
let vn_phase_a_nv = sqrt(s_phase_a)*1e9
let vn_phase_b_nv = sqrt(s_phase_b)*1e9
let nbw_a_khz = nbw_a/1e3
let nbw_b_khz = nbw_b/1e3
let gm_null_us = gm_null*1e6
let noise_factor = s_a*gm_null/(4*kt)
echo "vn_main_nv = $&vn_main_nv"
echo "vn_held_a_nv = $&vn_held_a_nv"
echo "vn_held_b_nv = $&vn_held_b_nv"
echo "vn_held_a_10k_nv = $&vn_held_a_10k_nv"
echo "vn_held_b_10k_nv = $&vn_held_b_10k_nv"
echo "gm_null_us = $&gm_null_us"
echo "noise_factor = $&noise_factor"
echo "nbw_a_khz = $&nbw_a_khz"
echo "nbw_b_khz = $&nbw_b_khz"
echo "vn_phase_a_nv = $&vn_phase_a_nv"
echo "vn_phase_b_nv = $&vn_phase_b_nv"
echo "vn_sampled_nv = $&vn_sampled_nv"
echo "vn_10k_nv = $&vn_10k_nv"
.endc
.end
