* channel around the amplifier: supply, reference, bridge, gain of 100, load, bias and clock
* the including deck sets .param signal, enable_at and settled (0 for power-up, 1 for a bench started from its
* operating point with the loops held)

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
venable enablesource 0 pwl(0 0 {enable_at} 0 {enable_at+1n} {vdd})
renable enablesource en 1k

xamp vdd vss inp inn out ibias clk en az_opamp
