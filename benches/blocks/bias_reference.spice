* bias cell fed from a 10 uA sink with a real output resistance; preset high bypasses the filter of vhold, because
* these benches take vhold as the reference of their probes and stand-in holds
ireference ibias 0 10u
rreference ibias 0 20meg
xbias vdd 0 ibias vdd vbp vbpc vbn vbnc vhold az_bias
