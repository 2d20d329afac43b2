unity-gain follower into 10 pF and 10 kOhm, loop broken for ac at the inverting input
.include spice/az_opamp.spice

.include benches/held.spice
vinput inp vref dc 0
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
wrdata follower_loop.txt loop_db loop_phase
meas ac crossover when loop_db=0
meas ac phase_at find loop_phase at=crossover
let ugbw_mhz = crossover/1e6
let pm_deg = 180 + phase_at
echo "ugbw_mhz = $&ugbw_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
