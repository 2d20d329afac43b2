.subckt az_opamp vdd vss inp inn out ibias clk en
xcore vdd vss inp inn vhold nout p2 vbp vbpc vbn vbnc o1 az_core
xcore vdd vss inp inn vhold nout p2 vbp vbpc vbn vbnc o2 az_core
.ends az_opamp
