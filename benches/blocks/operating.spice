operating point, headroom and small-signal estimates in a unity-gain follower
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
vin inp 0 {vcm}

* hold nodes at vhold through closed switches
enout nout 0 vhold 0 1
vp2 p2 0 {vdd}

* one capacitor unit alone, to scale cc and cm at this corner
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

.control
op
* vds - vdsat of each current source, tail and cascode
let tail_mv = (abs(@m.xcore.xm3.msky130_fd_pr__nfet_01v8[vds]) - @m.xcore.xm3.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let aux_tail_mv = (abs(@m.xcore.xm14.msky130_fd_pr__pfet_01v8[vds]) - @m.xcore.xm14.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let source_mv = (abs(@m.xcore.xm4.msky130_fd_pr__pfet_01v8[vds]) - @m.xcore.xm4.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let pcascode_mv = (abs(@m.xcore.xm6.msky130_fd_pr__pfet_01v8[vds]) - @m.xcore.xm6.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let pcascode_ref_mv = (abs(@m.xcore.xm7.msky130_fd_pr__pfet_01v8[vds]) - @m.xcore.xm7.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let ncascode_mv = (abs(@m.xcore.xm8.msky130_fd_pr__nfet_01v8[vds]) - @m.xcore.xm8.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let ncascode_ref_mv = (abs(@m.xcore.xm9.msky130_fd_pr__nfet_01v8[vds]) - @m.xcore.xm9.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let mirror_mv = (abs(@m.xcore.xm10.msky130_fd_pr__nfet_01v8[vds]) - @m.xcore.xm10.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let pair_mv = (abs(@m.xcore.xm1.msky130_fd_pr__nfet_01v8[vds]) - @m.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let aux_mv = (abs(@m.xcore.xm12.msky130_fd_pr__pfet_01v8[vds]) - @m.xcore.xm12.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let out_n_mv = (abs(@m.xout.xm1.msky130_fd_pr__nfet_01v8[vds]) - @m.xout.xm1.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let out_p_mv = (abs(@m.xout.xm2.msky130_fd_pr__pfet_01v8[vds]) - @m.xout.xm2.msky130_fd_pr__pfet_01v8[vdsat])*1e3

* primary pair headroom: vcm - vgs - vdsat of the tail
let pair_headroom_mv = (v(inp) - @m.xcore.xm1.msky130_fd_pr__nfet_01v8[vgs] - @m.xcore.xm3.msky130_fd_pr__nfet_01v8[vdsat])*1e3

* auxiliary headroom: vdd - 100 mV - (vhold + s + vsg + vsdsat of the tail), s = alpha x 15 mV
let alpha_gm = @m.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]/@m.xcore.xm12.msky130_fd_pr__pfet_01v8[gm]
let aux_headroom_mv = (v(vdd) - 0.1 - v(vhold) - alpha_gm*15m - abs(@m.xcore.xm12.msky130_fd_pr__pfet_01v8[vgs]) - @m.xcore.xm14.msky130_fd_pr__pfet_01v8[vdsat])*1e3

ac lin 1 1e3 1e3
let unit = mag(i(vunit))/(2*pi*1e3)
let cc = 6*unit
let cm_pf = 56*unit*1e12
let alpha_cm_pf = op1.alpha_gm*cm_pf
let ugbw_gm_mhz = op1.@m.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]/(2*pi*cc)/1e6
let ron_cm_ns = 56*unit/op1.@m.xcore.xm15.msky130_fd_pr__nfet_01v8[gds]*1e9
let pole_ratio = op1.@m.xout.xm1.msky130_fd_pr__nfet_01v8[gm]/(2*pi*11p)/(ugbw_gm_mhz*1e6)
setplot op1
let vhold_mv = v(vhold)*1e3
echo tail_mv = $&tail_mv
echo aux_tail_mv = $&aux_tail_mv
echo source_mv = $&source_mv
echo pcascode_mv = $&pcascode_mv
echo pcascode_ref_mv = $&pcascode_ref_mv
echo ncascode_mv = $&ncascode_mv
echo ncascode_ref_mv = $&ncascode_ref_mv
echo mirror_mv = $&mirror_mv
echo pair_mv = $&pair_mv
echo aux_mv = $&aux_mv
echo out_n_mv = $&out_n_mv
echo out_p_mv = $&out_p_mv
echo pair_headroom_mv = $&pair_headroom_mv
echo aux_headroom_mv = $&aux_headroom_mv
echo alpha_gm = $&alpha_gm
echo vhold_mv = $&vhold_mv
echo cm_pf = $&ac1.cm_pf
echo alpha_cm_pf = $&ac1.alpha_cm_pf
echo ugbw_gm_mhz = $&ac1.ugbw_gm_mhz
echo pole_ratio = $&ac1.pole_ratio
echo ron_cm_ns = $&ac1.ron_cm_ns
.endc
.end
