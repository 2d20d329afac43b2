* figures of a nulling run of the channel; the including deck runs tran and then defines the vectors error
* (input-referred, V), start (the rising clk edge at which en rises) and cycles, and saves v(xamp.p1),
* v(xamp.p2) and v(xamp.vhold)
.control
let period = 20u
let stop = start + cycles*period
let half = 0.5*v(vdd)[length(v(vdd)) - 1]

* mean of each clock period, and the first period from which every one stays within 10 uV of the last
let means = vector(cycles)
let k = 0
while k < cycles
  let from = start + k*period
  let to = from + period
  let value = 1e9
  meas tran value avg error from=$&from to=$&to
  if abs(value) > 1
    echo "channel_figures: no mean in cycle $&k"
    quit 1
  end
  let means[k] = value
  let number = k + 1
  echo "cycle $&number $&value" >> cycles.txt
  let k = k + 1
end
let final = means[cycles - 1]
let settle_cycle = 1
let k = 0
while k < cycles
  if abs(means[k] - final) > 10u
    let settle_cycle = k + 2
  end
  let k = k + 1
end

* last clock period: peak-to-peak, and the means of phase A (clk high) and phase B
let last = stop - period
meas tran top max error from=$&last to=$&stop
meas tran bottom min error from=$&last to=$&stop
let middle = last + 0.5*period
meas tran phase_a avg error from=$&last to=$&middle
meas tran phase_b avg error from=$&middle to=$&stop

* vhold against its settled level, from the first phase on
meas tran vhold_final avg v(xamp.vhold) from=$&last to=$&stop
let vhold_deviation = abs(v(xamp.vhold) - vhold_final)
meas tran vhold_dip max vhold_deviation from=$&start to=$&stop

* pulses of p1 and p2 that start inside the run, and the shortest of them at half supply
let shortest = 1
let pulses = vector(2)
let index = 0
foreach node p1 p2
  let count = 0
  let k = 1
  while k <= 2*cycles + 10
    let rise = -1
    meas tran rise when v(xamp.$node)=$&half rise=$&k
    if rise < 0
      break
    end
    if rise > stop
      break
    end
    let fall = -1
    meas tran fall when v(xamp.$node)=$&half fall=1 from=$&rise
    if fall < 0
      echo "channel_figures: a $node pulse from $&rise has no end"
      quit 1
    end
    if rise > start
      let count = count + 1
      if fall - rise < shortest
        let shortest = fall - rise
      end
    end
    let k = k + 1
  end
  let pulses[index] = count
  let index = index + 1
end
let p1_pulses = pulses[0]
let p2_pulses = pulses[1]

let ripple_uv = (top - bottom)*1e6
let phase_a_uv = phase_a*1e6
let phase_b_uv = phase_b*1e6
let phase_split_uv = abs(phase_a - phase_b)*1e6
let vhold_dip_mv = vhold_dip*1e3
let shortest_phase_us = shortest*1e6
echo "ripple_uv = $&ripple_uv"
echo "phase_a_uv = $&phase_a_uv"
echo "phase_b_uv = $&phase_b_uv"
echo "phase_split_uv = $&phase_split_uv"
echo "vhold_dip_mv = $&vhold_dip_mv"
echo "settle_cycle = $&settle_cycle"
echo "p1_pulses = $&p1_pulses"
echo "p2_pulses = $&p2_pulses"
echo "shortest_phase_us = $&shortest_phase_us"
.endc
