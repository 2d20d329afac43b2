open-loop gain of the main path with the null loop held, 10 kOhm load
.include spice/az_opamp.spice

.include benches/held.spice
vinput inp vref dc 0 ac 1

* loop closed at dc only
lfeedback out inn 1g
cfeedback inn vref 1
rload out vref 10k

.control
op
ac dec 10 0.1 10
let gain = db(v(out)/(v(inp) - v(inn)))
meas ac low_frequency_gain find gain at=0.1
let gain_db = low_frequency_gain
echo "gain_db = $&gain_db"
.endc
.end
