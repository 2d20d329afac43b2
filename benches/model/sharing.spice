charge sharing of nout with each hold capacitor, from the capacitance of nout alone and of each hold node
.include bias_reference.spice
vdd vdd 0 {vdd}
vin inp 0 {vcm}
vinn inn 0 {vcm}

* the null amplifier's inputs stay fixed, so that no loop closes through a probe
xcore vdd 0 inp out vhold nout p2 0 vbp vbpc vbn vbnc o1 az_core
xoutput vdd 0 o1 out vbp az_output
rload out 0 10k
cload out 0 10p
xswitches vdd 0 inp inn vhold nout nip cn cnr 0 vdd p2 p2b 0 az_switches
xnull vdd 0 nip inn cn cnr vbp vbpc vbn vbnc nout az_null

vp2 p2 0 0
vp2b p2b 0 {vdd}
vprobe nout vhold dc 0 ac 1
vcn_probe cn vhold dc 0 ac 0

.control
save i(vprobe) i(vcn_probe) v(vdd)
op
let value = v(vdd)
set supply = "$&value"
ac lin 1 1k 1k
let c = mag(imag(i(vprobe)))/(2*pi*1k)
set open = "$&c"

* S3 closed: nout with Cm
alter vp2 dc = $supply
alter vp2b dc = 0
op
ac lin 1 1k 1k
let c = mag(imag(i(vprobe)))/(2*pi*1k)
set main = "$&c"
alter vp2 dc = 0
alter vp2b dc = $supply

* Cn at its own node with S2 open, as S2 would join it to nout
alter vprobe ac = 0
alter vcn_probe ac = 1
op
ac lin 1 1k 1k
let c = mag(imag(i(vcn_probe)))/(2*pi*1k)
set null = "$&c"

let value = $open*1e15
echo c_nout_ff = $&value
let value = ($main - $open)*1e12
echo cm_pf = $&value
let value = $null*1e12
echo cn_pf = $&value
let value = $open/$main
echo share_m = $&value
let value = $open/($open + $null)
echo share_n = $&value
.endc
.end
