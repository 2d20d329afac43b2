open-loop gain of the main path with the null loop held, 10 kOhm load
.include spice/az_opamp.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref 0 {vcm}
vinput inp vref dc 0 ac 1
ireference ibias 0 10u
rsource ibias 0 20meg
vclock clk 0 0
venable en 0 0
xamp vdd vss inp inn out ibias clk en az_opamp
* the hold nodes sit at vhold, where nulling leaves them; in an operating point they would float to the leakage level
rhold_main xamp.xcore.cm xamp.vhold 1g
rhold_main_dummy xamp.xcore.cmr xamp.vhold 1g
rhold_null xamp.cn xamp.vhold 1g
rhold_null_dummy xamp.cnr xamp.vhold 1g
* with the clock stopped the enable latch keeps whatever state an operating point gives it, so the bench sets hold
vlatch xamp.xclock.hold 0 0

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
