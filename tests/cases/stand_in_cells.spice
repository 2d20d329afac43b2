* ideal stand-ins for the leaf cells, with known hold capacitances (Cm 100 pF, Cn 50 pF, nout 40 fF), ratios
* (alpha_m 5, alpha_n 8) and null transconductance (30 uS), so the model's parameter decks have known answers;
* each switch is a conductance that rises smoothly to 10 mS about a gate voltage of 0.9 V, because an sw element
* keeps its state through a later operating point

.subckt az_bias vdd vss ibias preset vbp vbpc vbn vbnc vhold
rsink ibias vss 10k
vhold vhold vss 0.3
vbp vbp vss 1.0
vbpc vbpc vss 0.8
vbn vbn vss 0.6
vbnc vbnc vss 0.8
.ends az_bias

.subckt az_core vdd vss inp inn vhold nout p2 preset vbp vbpc vbn vbnc o1
b3 nout cm i = v(nout, cm)*(1p + 10m/(1 + exp((0.9 - v(p2))/0.02)))
b3_dummy vhold cmr i = v(vhold, cmr)*(1p + 10m/(1 + exp((0.9 - v(p2))/0.02)))
bpreset vhold cm i = v(vhold, cm)*(1p + 10m/(1 + exp((0.9 - v(preset))/0.02)))
bpreset_dummy vhold cmr i = v(vhold, cmr)*(1p + 10m/(1 + exp((0.9 - v(preset))/0.02)))
chold cm vss 100p
cdummy cmr vss 100p
* 1 mS into 0.16 pF and 1 GOhm: a gain of 1e6 and 1 GHz of unity-gain bandwidth
bamp vss o1 i = 1m*(v(inp) - v(inn) + (v(cm) - v(cmr))/5)
camp o1 vss 0.16p
vmiddle middle vss 0.9
ramp o1 middle 1g
.ends az_core

.subckt az_output vdd vss o1 out vbp
eout out vss o1 vss 1
.ends az_output

.subckt az_gain out fb ref vss
rfeedback out fb 99k
rground fb ref 1k
.ends az_gain

.subckt az_switches vdd vss inp inn vhold nout nip cn cnr p1 p1b p2 p2b preset
b1p inp nip i = v(inp, nip)*(1p + 10m/(1 + exp((0.9 - v(p2))/0.02)))
b1n inn nip i = v(inn, nip)*(1p + 10m/(1 + exp((0.9 - v(p2b))/0.02)))
b2 nout cn i = v(nout, cn)*(1p + 10m/(1 + exp((0.9 - v(p1))/0.02)))
b2_dummy vhold cnr i = v(vhold, cnr)*(1p + 10m/(1 + exp((0.9 - v(p1))/0.02)))
bpreset vhold cn i = v(vhold, cn)*(1p + 10m/(1 + exp((0.9 - v(preset))/0.02)))
bpreset_dummy vhold cnr i = v(vhold, cnr)*(1p + 10m/(1 + exp((0.9 - v(preset))/0.02)))
chold cn vss 50p
cdummy cnr vss 50p
.ends az_switches

.subckt az_null vdd vss nip inn cn cnr vbp vbpc vbn vbnc nout
bnull vss nout i = 30u*(v(nip) - v(inn) - (v(cn) - v(cnr))/8)
vlevel level vss 0.3
rout nout level 1g
cout nout vss 40f
.ends az_null
