phase margin of the null amplifier's phase-A loop through its auxiliary pair and Cn
vsupply vdd 0 {vdd}
vground vss 0 0
vreference vref 0 {vcm}
ireference ibias 0 10u
rsource ibias 0 20meg
xbias vdd vss ibias 0 vbp vbpc vbn vbnc vhold az_bias

* held in phase A, both null inputs at vref through S1
xclock vdd vss vdd vdd 0 0 0 0 p1 p1b p2 p2b p2m sense az_clockgen
* an operating point leaves the clock generator's enable latch in either state, so the bench sets it
vlatch xclock.hold 0 {vdd}
xswitches vdd vss vref vref vhold nout nip cn cnr p1 p1b p2 p2b 0 az_switches
xnull vdd vss nip vref gate cnr vbp vbpc vbn vbnc nout az_null

* loop broken between Cn and the auxiliary gate, closed at dc
lbreak cn gate 1g
cbreak gate probe 1
vprobe probe 0 dc 0 ac 1

.control
op
ac dec 50 0.01 100meg
let loop = -v(cn)/v(gate)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

* a loop whose dc gain is negative is positive feedback: its phase is counted from -180 deg
if loop_phase[0] > 90
  let loop_phase = loop_phase - 360
end

meas ac loop_dc_db find loop_db at=0.01
if loop_dc_db > 0
  meas ac crossover when loop_db=0
  meas ac phase_at find loop_phase at=crossover
  let pm_deg = 180 + phase_at
  let crossover_khz = crossover/1e3
  echo "crossover_khz = $&crossover_khz"
else
* no crossover: the loop cannot null, and its margin counts as none
  let pm_deg = -180
end
echo "loop_dc_db = $&loop_dc_db"
echo "pm_deg = $&pm_deg"
.endc
.end
