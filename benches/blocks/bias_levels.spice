bias interface of az_bias against the unit devices that use it
vdd vdd 0 {vdd}
ibias ibias 0 10u
rbias ibias 0 10Meg
xbias vdd 0 ibias 0 vbp vbpc vbn vbnc vhold az_bias

* units at a mid-rail drain
xpunit pd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2
vpd pd 0 0.9
xnunit nd vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=4
vnd vdd nd 0.9

* cascoded units fed 5 uA from an ideal bench source at the far end
xpsrc ps vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2
xpcas pc vbpc ps vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
vpc pc 0 0.6
xnsrc ns vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=4
xncas nc vbnc ns 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2
vnc vdd nc 0.6

.control
op
let vbp_unit_ua = abs(i(vpd))*1e6
let vbn_unit_ua = abs(i(vnd))*1e6
let source_margin_mv = (v(vdd) - v(ps) - @m.xpsrc.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let sink_margin_mv = (v(ns) - @m.xnsrc.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let vhold_mv = v(vhold)*1e3
let vbpc_mv = v(vbpc)*1e3
let vbnc_mv = v(vbnc)*1e3
echo vbp_unit_ua = $&vbp_unit_ua
echo vbn_unit_ua = $&vbn_unit_ua
echo source_margin_mv = $&source_margin_mv
echo sink_margin_mv = $&sink_margin_mv
echo vhold_mv = $&vhold_mv
echo vbpc_mv = $&vbpc_mv
echo vbnc_mv = $&vbnc_mv
.endc
.end
