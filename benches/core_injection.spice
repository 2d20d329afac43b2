step of V(cm) - V(cmr) when S3 and S3' open, with nout tied to vhold so that only the drawing can split them
.options reltol=1e-6 vntol=1e-10 abstol=1e-12 chgtol=1e-16 method=gear

vsupply vdd 0 {vdd}

* bias from kit devices, as az_bias draws it, fed from bench references
ibias_n vdd vbn 5u
rbias_n vdd vbn 20meg
xbias_n vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibias_p vbp 0 5u
rbias_p vbp 0 20meg
xbias_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias_pc vbpc 0 5u
rbias_pc vbpc 0 20meg
xbias_pc vbpc vbpc replica vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_pr replica vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias_nc vdd vbnc 5u
rbias_nc vdd vbnc 20meg
xbias_nc vbnc vbnc vhold 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_hold vhold vbnc 0 0 sky130_fd_pr__nfet_01v8 L=6 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecouple1 vhold 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecouple2 vhold 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecouple3 vhold 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecouple4 vhold 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* the first stage closed on itself at DC (o1 is inverting from inp), so that both sums balance
vinn inn 0 {vcm}
rfeedback o1 inp 1k

* p2 falls in 1 ns through a buffer's output resistance, preset low
vp2 p2_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rp2 p2_source p2 200
vpreset preset 0 0

xcore vdd 0 inp inn vhold vhold p2 preset vbp vbpc vbn vbnc o1 az_core

.tran 0.2n 3u
.include benches/core_injection_measure.spice
.end
