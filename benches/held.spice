* the amplifier held, en low and the clock stopped, for the small-signal benches; the including deck drives
* inp and inn and loads out
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref 0 {vcm}
ireference ibias 0 10u
rsource ibias 0 20meg
vclock clk 0 0
venable en 0 0
vpreset preset 0 0
varm arm 0 0
xamp vdd vss inp inn out ibias clk en preset clip arm az_opamp

* the hold nodes sit at vhold, where nulling leaves them; in an operating point they would float to the leakage level
rhold_main xamp.xcore.cm xamp.vhold 1g
rhold_main_dummy xamp.xcore.cmr xamp.vhold 1g
rhold_null xamp.cn xamp.vhold 1g
rhold_null_dummy xamp.cnr xamp.vhold 1g

* with the clock stopped the enable, freeze and unwinding latches keep whatever state an operating point gives
* them, so the bench sets them all
vlatch xamp.xclock.hold 0 0
vfreeze xamp.xclock.freeze 0 0
vmaster xamp.xclock.master_in 0 0
vslave xamp.xclock.slave_in 0 0
