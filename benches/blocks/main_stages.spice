open-loop gain of the main path into its load
vdd vdd 0 {vdd}
vref vref 0 {vcm}
ibias ibias 0 10u
rbias ibias 0 10Meg
* preset high keeps vhold on its stack, because the bench drives nout from vhold
xbias vdd 0 ibias vdd vbp vbpc vbn vbnc vhold az_bias
xcore vdd 0 inp inn vhold nout p2 0 vbp vbpc vbn vbnc o1 az_core
xout vdd 0 o1 out vbp az_output

* hold switches closed onto a bench copy of vhold, so cm and cmr sit at vhold
enout nout 0 vhold 0 1
vp2 p2 0 {vdd}

* load and gain network
rload out vref 10k
rnetwork out vref 100k
cload out 0 10p

* loop closed at dc only
lloop out inn 1G
cloop inn 0 1
vin inp 0 dc {vcm} ac 1

.control
ac dec 10 0.1 1e9
let first = db(v(o1))
let total = db(v(out))
let second = total - first
meas ac gain_db find total at=0.1
meas ac first_db find first at=0.1
meas ac second_db find second at=0.1

* the same with p2 low, where only leakage sets the floating hold nodes
alter vp2 dc = 0
ac dec 10 0.1 1e9
let total = db(v(out))
meas ac gain_p2low_db find total at=0.1
.endc
.end
