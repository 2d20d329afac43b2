* bias cell fed from a 10 uA sink with a real output resistance
ireference ibias 0 10u
rreference ibias 0 20meg
xbias vdd 0 ibias vbp vbpc vbn vbnc vhold az_bias
