phase a alone: decay of a 5 mV offset in series with nip
.include bias_reference.spice
.model stand_in_switch sw vt=0.5 vh=0 ron=1k roff=1e15
vdd vdd 0 {vdd}
vinp inp 0 {vcm}
vinn inn 0 {vcm}

* phase a for 9.9 us from 11.1 us, every 20 us, with 1 ns edges
vp1 p1 0 pulse({vdd} 0 1u 1n 1n 10.1u 20u)
xswitches vdd 0 inp inn vhold nout nip_switch cn cnr p1 0 0 vdd 0 az_switches
voffset nip_step nip_switch 0
vstep nip nip_step pwl(0 0 3u 0 3.01u 5m)
xnull vdd 0 nip inn cn cnr vbp vbpc vbn vbnc nout az_null

* the same with a 1 mV step, near the small-signal rate
xswitches_small vdd 0 inp inn vhold nout_small nip_switch_small cn_small cnr_small p1 0 0 vdd 0 az_switches
voffset_small nip_step_small nip_switch_small 0
vstep_small nip_small nip_step_small pwl(0 0 3u 0 3.01u 1m)
xnull_small vdd 0 nip_small inn cn_small cnr_small vbp vbpc vbn vbnc nout_small az_null

* 100 pF stand-in for the main hold, on nout while p1 is low, so nout does not rail between phases
vphase_b phase_b 0 pulse(0 1 1.1u 1n 1n 9.9u 20u)
sstand nout stand_in phase_b 0 stand_in_switch
cstand stand_in vhold 100p
sstand_small nout_small stand_in_small phase_b 0 stand_in_switch
cstand_small stand_in_small vhold 100p

.control
save v(cn) v(cnr) v(cn_small) v(cnr_small)
alter voffset dc = 5m
alter voffset_small dc = 1m
op
let value = v(cn) - v(cnr)
set settled = $&value
let value = v(cn_small) - v(cnr_small)
set settled_small = $&value
alter voffset dc = 0
alter voffset_small dc = 0

tran 10n 82u 0 20n
let error = $settled - (v(cn) - v(cnr))
meas tran e0 find error at=11.1u
meas tran e1 find error at=20.99u
meas tran e2 find error at=40.99u
meas tran e3 find error at=60.99u
meas tran e4 find error at=80.99u
let value = e1/e0
echo decay_1 = $&value
let value = e2/e1
echo decay_2 = $&value
let value = e3/e2
echo decay_3 = $&value
let value = e4/e3
echo decay_4 = $&value
let error_small = $settled_small - (v(cn_small) - v(cnr_small))
meas tran s3 find error_small at=60.99u
meas tran s4 find error_small at=80.99u
let value = s4/s3
echo decay_small_4 = $&value
let value = 1000*e0
echo start_error_mv = $&value
let value = 1e6*e4
echo end_error_uv = $&value
.endc
.end
