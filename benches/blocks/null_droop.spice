droop of the null hold over one phase, nout held at either end of its span
.include bias_reference.spice
.options reltol=1e-6 vntol=1e-10 abstol=1e-13 chgtol=1e-18
vdd vdd 0 {vdd}
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vp1 p1 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vstand_in stand_in 0 pwl(0 0 1.001u 0 1.051u {vdd})

* low end: nout pulled to vhold - 100 mV once s2 is open
xswitches_low vdd 0 inp inn vhold nout_low nip_switch cn_low cnr_low p1 0 0 vdd 0 az_switches
voffset nip_low nip_switch 0
xnull_low vdd 0 nip_low inn cn_low cnr_low vbp vbpc vbn vbnc nout_low az_null
vlow level_low vhold -0.1
xstand_low nout_low stand_in level_low 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1

* high end: vhold + 100 mV
xswitches_high vdd 0 inp inn vhold nout_high nip_high cn_high cnr_high p1 0 0 vdd 0 az_switches
xnull_high vdd 0 nip_high inn cn_high cnr_high vbp vbpc vbn vbnc nout_high az_null
vhigh level_high vhold 0.1
xstand_high nout_high stand_in level_high 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1

.control
save v(cn_low) v(cnr_low) v(cn_high) v(cnr_high)

* alpha from the settled phase-a loop at two offsets
alter voffset dc = 1m
op
let value = v(cn_low) - v(cnr_low)
set shifted = $&value
alter voffset dc = 0
op
let value = v(cn_low) - v(cnr_low)
set centred = $&value
let value = ($shifted - $centred)/1m
set alpha = $&value

tran 2n 12.5u 0 10n
let low = v(cn_low) - v(cnr_low)
let high = v(cn_high) - v(cnr_high)
meas tran low_start find low at=2.5u
meas tran low_end find low at=12.5u
meas tran high_start find high at=2.5u
meas tran high_end find high at=12.5u
meas tran single_start find v(cn_low) at=2.5u
meas tran single_end find v(cn_low) at=12.5u
let droop_low = 1e6*(low_end - low_start)
let droop_high = 1e6*(high_end - high_start)
let worst = max(abs(droop_low), abs(droop_high))
echo droop_low_uv = $&droop_low
echo droop_high_uv = $&droop_high
echo droop_uv = $&worst
let value = worst/$alpha
echo droop_in_uv = $&value
let value = 1e6*(single_end - single_start)
echo droop_single_uv = $&value
.endc
.end
