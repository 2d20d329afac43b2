per-phase decay of the main loop in phase B, from the settled loop after a 1 mV step of the injection
.include bias_reference.spice
.model stand_in_switch sw vt=0.5 vh=0 ron=1k roff=1e15
vdd vdd 0 {vdd}

* channel as the benches build it, with the including deck's injection in series with the core's inp
vmid mid 0 {vcm}
rmid mid vref 10
rbridge vref inp 5k
vinjection inp_main inp_step dc {injection}
vstep inp_step inp dc 0 pwl(0 0 1u 0 1.001u 1m)
xcore vdd 0 inp_main inn vhold nout p2 0 vbp vbpc vbn vbnc o1 az_core
xoutput vdd 0 o1 out vbp az_output
xgain out inn vref 0 az_gain
rload out vref 10k
cload out vref 10p

* Cn and Cn' tied to vhold by preset, so phase A takes no part
xswitches vdd 0 inp inn vhold nout nip cn cnr 0 vdd p2 p2b vdd az_switches
xnull vdd 0 nip inn cn cnr vbp vbpc vbn vbnc nout az_null

* phase B settled, then held while the main path takes the step, then one phase B of 9.9 us
vp2 p2 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 12u 0 12.001u {vdd} 21.9u {vdd} 21.901u 0)
vp2b p2b 0 pwl(0 0 1u 0 1.001u {vdd} 12u {vdd} 12.001u 0 21.9u 0 21.901u {vdd})

* nout is parked at its settled level while S3 is open, where phase A would leave it on Cn; parked at
* the rail it would carry a step onto Cm that is not the loop's own
vpark park 0 0
vstand stand 0 pwl(0 0 1.05u 0 1.051u 1 11.9u 1 11.901u 0)
spark nout park stand 0 stand_in_switch

.control
save v(nout) v(xcore.cm) v(xcore.cmr)
op
let value = v(nout)
alter vpark dc = $&value
let value = v(xcore.cm) - v(xcore.cmr)
set start_hold = "$&value"

alter vstep dc = 1m
op
let value = v(xcore.cm) - v(xcore.cmr)
set target_hold = "$&value"
alter vstep dc = 0

* the decay is that of the hold node, because out follows Cm through the channel's own settling
tran 10n 22u
let hold = v(xcore.cm) - v(xcore.cmr)
meas tran first find hold at=11.99u
meas tran last find hold at=21.89u
let value = (last - $target_hold)/(first - $target_hold)
echo decay_b = $&value
let value = 1e3*$start_hold
echo hold_mv = $&value
let value = 1e3*($target_hold - $start_hold)
echo hold_step_mv = $&value
let value = 1e6*(first - $start_hold)
echo hold_drift_uv = $&value
.endc
.end
