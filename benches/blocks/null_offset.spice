null amplifier raw input offset with the auxiliary pair balanced
.include bias_reference.spice
vdd vdd 0 {vdd}
vinn inn 0 {vcm}
eservo nip inn vhold nout 1
xnull vdd 0 nip inn vhold vhold vbp vbpc vbn vbnc nout az_null

.control
op
let value = 1000*(v(nip) - v(inn))
echo offset_mv = $&value
.endc
.end
