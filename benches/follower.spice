unity-gain follower fed from the 5 kOhm bridge into 10 pF and 10 kOhm, loop gain by double injection at out and inn
.include spice/az_opamp.spice

.include benches/held.spice

* bridge, 5 kOhm, referred to vref
vbridge bridge vref dc 0
rbridge bridge inp 5k

* load, returned to vref
rload out vref 10k
cload out vref 10p

* out tied to inn through the injection: vinject in series and iinject into the junction, with vsense carrying
* the current into inn, so that inn's own capacitance stays on out; both are zero at DC, so the operating point
* is the closed follower's
vinject out junction dc 0 ac 0
vsense junction inn dc 0
iinject 0 junction dc 0 ac 0

* the phase levels that benches/follower_loop.spice checks in each state
ephase_a phase_a 0 xamp.p1 0 1
ephase_b phase_b 0 xamp.p2 0 1
ephase_bm phase_bm 0 xamp.p2m 0 1

.include benches/follower_loop.spice
.end
