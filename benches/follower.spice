unity-gain follower into 10 pF and 10 kOhm, loop broken for ac at the inverting input
.include spice/az_opamp.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref 0 {vcm}
vinput inp vref dc 0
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
rload out vref 10k
cload out vref 10p

* break
lbreak out inn 1g
cbreak inn probe 1
vprobe probe vref dc 0 ac 1

.control
op
ac dec 50 10 1g
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover when loop_db=0
meas ac phase_at find loop_phase at=crossover
let ugbw_mhz = crossover/1e6
let pm_deg = 180 + phase_at
echo "ugbw_mhz = $&ugbw_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
