az_clockgen dead time, edges and supply current at 50 kHz
.options method=gear
.param low='0.1*vdd' mid='0.5*vdd' high='0.9*vdd'

vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 5u 1n 1n 9.999u 20u)
rclock clock_source clk 1k
venable enable_source 0 pwl(0 {vdd} 182u {vdd} 182.001u 0 200u 0 200.001u {vdd})
renable enable_source en 1k
xclock vdd 0 clk en clip arm p1 p1b p2 p2b az_clockgen
cp1 p1 0 0.3p
cp1b p1b 0 0.3p
cp2 p2 0 0.3p
cp2b p2b 0 0.3p

* the freeze from 50 us, phases A from 45, 65, 85 us and phases B from 55, 75, 95 us, every 20 us: a clip in
* mid phase B (60 us) and one that spans a phase A (90 to 100 us) with arm high, arm falling during a freeze
* (142 us) with clip high until 166 us, a freeze released by a phase A with en low (180 to 184 us), and a clip
* with arm low (240 us)
varm arm_source 0 pwl(0 0 50u 0 50.001u {vdd} 142u {vdd} 142.001u 0 168u 0 168.001u {vdd} 226u {vdd} 226.001u 0)
rarm arm_source arm 1k
vclip clip_source 0 pwl(0 0 60u 0 60.001u {vdd} 62u {vdd} 62.001u 0 90u 0 90.001u {vdd} 100u {vdd} 100.001u 0
+ 140u 0 140.001u {vdd} 166u {vdd} 166.001u 0 180u 0 180.001u {vdd} 184u {vdd} 184.001u 0 240u 0 240.001u {vdd}
+ 250u {vdd})
rclip clip_source clip 1k

* largest level at which two drives that must never conduct together are both on
boverlap overlap 0 v=max(max(min(v(p1),v(p2)),min(v(p1),vdd-v(p2b))),max(min(vdd-v(p1b),v(p2)),min(vdd-v(p1b),vdd-v(p2b))))

.tran 1n 250u
.save v(p1) v(p1b) v(p2) v(p2b) v(overlap) v(clip) v(xclock.freeze) i(vsupply)

* dead times, clk falls at 15u and 35u and rises at 25u and 45u
.meas tran dead_ab1 trig v(p1) val=low fall=1 td=14u targ v(p2) val=low rise=1 td=14u
.meas tran dead_ab2 trig v(p1) val=low fall=1 td=34u targ v(p2) val=low rise=1 td=34u
.meas tran dead_ba1 trig v(p2) val=low fall=1 td=24u targ v(p1) val=low rise=1 td=24u
.meas tran dead_ba2 trig v(p2) val=low fall=1 td=44u targ v(p1) val=low rise=1 td=44u
.meas tran dead_ab_ns param='min(dead_ab1,dead_ab2)*1e9'
.meas tran dead_ba_ns param='min(dead_ba1,dead_ba2)*1e9'
.meas tran dead_max_ns param='max(max(dead_ab1,dead_ab2),max(dead_ba1,dead_ba2))*1e9'

.meas tran overlap_v max v(overlap) from=5u to=250u

* 10 to 90 percent edges of every output
.meas tran rise_p1 trig v(p1) val=low rise=1 td=24u targ v(p1) val=high rise=1 td=24u
.meas tran fall_p1 trig v(p1) val=high fall=1 td=34u targ v(p1) val=low fall=1 td=34u
.meas tran rise_p2 trig v(p2) val=low rise=1 td=14u targ v(p2) val=high rise=1 td=14u
.meas tran fall_p2 trig v(p2) val=high fall=1 td=24u targ v(p2) val=low fall=1 td=24u
.meas tran rise_p1b trig v(p1b) val=low rise=1 td=34u targ v(p1b) val=high rise=1 td=34u
.meas tran fall_p1b trig v(p1b) val=high fall=1 td=24u targ v(p1b) val=low fall=1 td=24u
.meas tran rise_p2b trig v(p2b) val=low rise=1 td=24u targ v(p2b) val=high rise=1 td=24u
.meas tran fall_p2b trig v(p2b) val=high fall=1 td=14u targ v(p2b) val=low fall=1 td=14u
.meas tran edge_ns param='max(max(max(rise_p1,fall_p1),max(rise_p2,fall_p2)),max(max(rise_p1b,fall_p1b),max(rise_p2b,fall_p2b)))*1e9'

* skew of each complement at mid supply
.meas tran skew1 trig v(p1) val=mid rise=1 td=24u targ v(p1b) val=mid fall=1 td=24u
.meas tran skew2 trig v(p1) val=mid fall=1 td=34u targ v(p1b) val=mid rise=1 td=34u
.meas tran skew3 trig v(p2) val=mid rise=1 td=14u targ v(p2b) val=mid fall=1 td=14u
.meas tran skew4 trig v(p2) val=mid fall=1 td=24u targ v(p2b) val=mid rise=1 td=24u
.meas tran skew_ns param='max(max(abs(skew1),abs(skew2)),max(abs(skew3),abs(skew4)))*1e9'

.meas tran supply_average avg i(vsupply) from=5u to=45u
.meas tran idd_ua param='-supply_average*1e6'
.meas tran static_average avg i(vsupply) from=17u to=24u
.meas tran idd_static_na param='-static_average*1e9'

* freeze at once in mid phase B, and p2 low for the rest of that phase after clip falls
.meas tran freeze_delay trig v(clip) val=mid rise=1 td=59u targ v(p2) val=mid fall=1 td=59u
.meas tran freeze_delay_ns param='freeze_delay*1e9'
.meas tran frozen_p2_v max v(p2) from=62.01u to=65u

* released by the next phase A with clip low
.meas tran released_width trig v(p2) val=mid rise=1 td=74u targ v(p2) val=mid fall=1 td=74u
.meas tran released_width_us param='released_width*1e6'

* a clip through phase A sets the latch before phase B, which is skipped
.meas tran skipped_p2_v max v(p2) from=94u to=105u

* arm falling during a freeze: the next phase A releases it, and p2 runs with clip high
.meas tran armless_width trig v(p2) val=mid rise=1 td=154u targ v(p2) val=mid fall=1 td=154u
.meas tran armless_width_us param='armless_width*1e6'

* a freeze released by a phase A while en is low
.meas tran held_set_v find v(xclock.freeze) at=184.5u
.meas tran held_release_v find v(xclock.freeze) at=194u
.meas tran resumed_width trig v(p2) val=mid rise=1 td=214u targ v(p2) val=mid fall=1 td=214u
.meas tran resumed_width_us param='resumed_width*1e6'

* clip rising in mid phase B with arm low
.meas tran armless_p2_v min v(p2) from=240.01u to=244u

.meas tran freeze_average avg i(vsupply) from=50u to=250u
.meas tran idd_freeze_ua param='-freeze_average*1e6'
.end
