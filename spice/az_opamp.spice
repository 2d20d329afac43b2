* auto-zero operational amplifier, level above the leaf cells
.subckt az_opamp vdd vss inp inn out ibias clk en preset clip arm

* bias and phases
xbias vdd vss ibias preset vbp vbpc vbn vbnc vhold az_bias
xclock vdd vss clk en clip arm clip_high null_up p1 p1b p2 p2b p2m sense az_clockgen

* main path
xcore vdd vss inp inn vhold nout p2m preset vbp vbpc vbn vbnc o1 az_core
xoutput vdd vss o1 out vbp az_output

* null path
xswitches vdd vss inp inn vhold nout nip cn cnr p1 p1b p2 p2b preset az_switches
xnull vdd vss nip inn cn cnr vbp vbpc vbn vbnc nout az_null

* clip detector on the output stage's drive, and the direction of the null amplifier in a frozen phase B
xclip vdd vss o1 nout vbp sense clip clip_high null_up az_clip

.ends az_opamp
