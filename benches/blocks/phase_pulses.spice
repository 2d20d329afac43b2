* largest level at which two drives that must never conduct together are both on
boverlap overlap 0 v=max(max(min(v(p1),v(p2)),min(v(p1),vdd-v(p2b))),max(min(vdd-v(p1b),v(p2)),min(vdd-v(p1b),vdd-v(p2b))))

.save v(p1) v(p2) v(overlap) v(vdd)

.meas tran overlap_v max v(overlap) from=5u to=170u

* a runt is any pulse past 10 percent that stays under 90 percent or lasts under 9.5 us
.control
run
let supply = v(vdd)[0]
let low = 0.1*supply
let high = 0.9*supply
let runt_count = 0
let pulse_count = 0
foreach node p1 p2
  let k = 1
  while k <= 12
    let start = -1
    meas tran start when v($node)=$&low rise=$&k
    if start < 0
      break
    end
    if start > 3u
      let finish = -1
      meas tran finish when v($node)=$&low fall=1 from=$&start
      if finish < 0
        let finish = 170u
      end
      meas tran peak max v($node) from=$&start to=$&finish
      let width = finish - start
      let pulse_count = pulse_count + 1
      echo pulse $node from $&start to $&finish peak $&peak
      let runt = 0
      if peak < high
        let runt = 1
      end
      if width < 9.5u
        if finish < 170u
          let runt = 1
        end
      end
      let runt_count = runt_count + runt
    end
    let k = k + 1
  end
end
print pulse_count runt_count
.endc
.end
