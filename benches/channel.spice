* channel around the amplifier: supply, reference, bridge, gain of 100, load, bias and clock; the including deck
* sets .param signal and settled (0 for power-up, 1 for a bench started from its operating point with the loops
* held) and drives preset and en (benches/sequence.spice or benches/sequencer.spice)

* supply and mid-supply reference, ramped together from power-up
vsupply vdd 0 pwl(0 {settled*vdd} 5u {vdd})
vground vss 0 0
vreference reference 0 pwl(0 {settled*vcm} 5u {vcm})
rreference reference vref 10

* bridge, 5 kOhm, referred to vref
vbridge bridge vref dc {signal}
rbridge bridge inp 5k

* gain network and load, both returned to vref
xgain out inn vref vss az_gain
rload out vref 10k
cload out vref 10p

* reference current, sunk from ibias through a source of 20 MOhm
ireference ibias 0 pwl(0 {settled*10u} 5u 10u)
rsource ibias 0 20meg

* clock, 50 kHz, high (phase A) first at 10 us
vclock clocksource 0 pulse(0 {vdd} 10u 1n 1n {10u-1n} 20u)
rclock clocksource clk 1k

* a step of at most 5 ns through 250 ns after every clk edge, where the dead time and both phase edges fall:
* the corners of this source are breakpoints 12.5 ns apart, and the simulator restarts at a tenth of that after
* each one and at most doubles its step, so no step in the window exceeds 0.4 x 12.5 ns
vbreak breaks 0 pwl(0 0 12.5n 0 25n 0 37.5n 0 50n 0 62.5n 0 75n 0 87.5n 0 100n 0 112.5n 0 125n 0 137.5n 0 150n 0
+ 162.5n 0 175n 0 187.5n 0 200n 0 212.5n 0 225n 0 237.5n 0 250n 0 10u 0) r=0 td=10u
rbreak breaks 0 1meg

xamp vdd vss inp inn out ibias clk en preset clip arm az_opamp
cclip clip vss 50f
