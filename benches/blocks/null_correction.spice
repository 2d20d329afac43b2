null amplifier correction sweep in phase a
.include bias_reference.spice
vdd vdd 0 {vdd}
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
xswitches vdd 0 inp inn vhold nout nip_switch cn cnr p1 p1b p2 p2b 0 az_switches
voffset nip nip_switch 0
xnull vdd 0 nip inn cn cnr vbp vbpc vbn vbnc nout az_null

* polarity: output current of a copy with nout held, against cn and against inn
vcn_copy cn_copy vhold 0
vinn_copy inn_copy 0 {vcm}
vout_copy nout_copy vhold 0
xcopy vdd 0 inn inn_copy cn_copy vhold vbp vbpc vbn vbnc nout_copy az_null

.control
dc voffset -0.012 0.012 0.0002
let error = v(cn) - v(cnr)
let slope = deriv(error)
let applied = v(nip) - v(nip_switch)
meas dc null_point find applied when error=0
meas dc alpha_n find slope when error=0
meas dc offset_up find applied when error=0.05
meas dc offset_down find applied when error=-0.05
let range_up = 1000*(null_point - offset_down)
let range_down = 1000*(offset_up - null_point)
echo range_up_mv = $&range_up
echo range_down_mv = $&range_down
let alpha_value = alpha_n
echo alpha_n = $&alpha_value

* aux tail margin with cn 50 mV above vhold
alter voffset dc = $&offset_up
op
let vsd = v(xnull.aux_tail3) - v(xnull.aux_common)
let aux_margin = 1000*(vsd - @m.xnull.xmauxtail_4.msky130_fd_pr__pfet_01v8[vdsat])
echo aux_headroom_mv = $&aux_margin

dc vcn_copy -0.05 0.05 0.005
let g_cn = deriv(i(vout_copy))
meas dc current_per_cn find g_cn at=0
set per_cn = "$&current_per_cn"
dc vinn_copy 0.899 0.901 0.0001
let g_inn = deriv(i(vout_copy))
meas dc current_per_inn find g_inn at=0.9
let product = $per_cn*current_per_inn
if product > 0
  echo polarity_ok = 1
else
  echo polarity_ok = 0
end
let ratio = current_per_inn/$per_cn
echo gm_ratio = $&ratio
.endc
.end
