* loop gain of the follower by double injection (Middlebrook) at the junction of out and inn, in three states
* The including deck ties out to inn through vinject (out to junction), iinject (into junction) and vsense
* (junction to inn), and names the sources of held.spice (vclock, venable, vlatch) and the phase levels
* phase_a, phase_b and phase_bm. With vinject driving, Tv = -V(out)/V(junction); with iinject driving,
* Ti = -I(vinject)/I(vsense); the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2).
* States: hold, as the including deck sets it; phase A, clk and en high with the enable latch set; phase B, clk
* low and en high with the enable latch set. Each state prints its crossover and phase margin, and ugbw_mhz and
* pm_deg are the least over the three. A state whose phases are not as named, or whose loop gain does not
* fall through 0 dB or rises back through it above the crossover, stops the run.
.control
op
let high = v(vdd)
set high_value = "$&high"
let ugbw_states = vector(3)
let pm_states = vector(3)
set ugbw_plot = $curplot

foreach state 0 1 2
  if $state = 1
    alter @vclock[dc] = $high_value
    alter @venable[dc] = $high_value
    alter @vlatch[dc] = $high_value
  end
  if $state = 2
    alter @vclock[dc] = 0
  end

  * the phases that the state names
  op
  let expected_a = $state eq 1
  let expected_b = $state eq 2
  let phase_error = abs(v(phase_a)/$high_value - expected_a) + abs(v(phase_b)/$high_value - expected_b)
  let phase_error = phase_error + abs(v(phase_bm)/$high_value - expected_b)
  if phase_error > 0.3
    echo "follower: state $state does not hold its phases"
    quit 1
  end

  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 50 10 1g
  set voltage_plot = $curplot
  let tv = -v(out)/v(junction)

  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 50 10 1g
  let ti = -i(vinject)/i(vsense)
  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  if $state = 0
    wrdata follower_loop_hold.txt loop_db loop_phase
  end
  if $state = 1
    wrdata follower_loop_a.txt loop_db loop_phase
  end
  if $state = 2
    wrdata follower_loop_b.txt loop_db loop_phase
  end

  let crossover = -1
  meas ac crossover when loop_db=0 fall=1
  if crossover < 0
    echo "follower: the loop gain of state $state does not fall through 0 dB"
    quit 1
  end
  let beyond = frequency gt 1.01*crossover
  let peak_beyond = vecmax(loop_db*beyond - 1000*(1 - beyond))
  if peak_beyond > 0
    echo "follower: the loop gain of state $state rises back through 0 dB above its crossover"
    quit 1
  end
  meas ac phase_at find loop_phase at=crossover
  let margin = 180 + phase_at
  while margin > 180
    let margin = margin - 360
  end
  while margin <= -180
    let margin = margin + 360
  end
  let {$ugbw_plot}.ugbw_states[$state] = crossover/1e6
  let {$ugbw_plot}.pm_states[$state] = margin
end

setplot $ugbw_plot

let ugbw_hold_mhz = ugbw_states[0]
let ugbw_a_mhz = ugbw_states[1]
let ugbw_b_mhz = ugbw_states[2]
let pm_hold_deg = pm_states[0]
let pm_a_deg = pm_states[1]
let pm_b_deg = pm_states[2]
let ugbw_mhz = vecmin(ugbw_states)
let pm_deg = vecmin(pm_states)
echo "ugbw_hold_mhz = $&ugbw_hold_mhz"
echo "ugbw_a_mhz = $&ugbw_a_mhz"
echo "ugbw_b_mhz = $&ugbw_b_mhz"
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_a_deg = $&pm_a_deg"
echo "pm_b_deg = $&pm_b_deg"
echo "ugbw_mhz = $&ugbw_mhz"
echo "pm_deg = $&pm_deg"
.endc
