az_clockgen dead time, edges, supply current, freeze and unwinding at 50 kHz
.options method=gear
.param low='0.1*vdd' mid='0.5*vdd' high='0.9*vdd'

vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 5u 1n 1n 9.999u 20u)
rclock clock_source clk 1k
venable enable_source 0 pwl(0 {vdd} 182u {vdd} 182.001u 0 200u 0 200.001u {vdd})
renable enable_source en 1k
xclock vdd 0 clk en clip arm clip_high null_up p1 p1b p2 p2b p2m sense az_clockgen
cp1 p1 0 0.3p
cp1b p1b 0 0.3p
cp2 p2 0 0.3p
cp2b p2b 0 0.3p
cp2m p2m 0 0.1p
csense sense 0 20f

* the freeze from 50 us, phases A from 45, 65, 85 us and phases B from 55, 75, 95 us, every 20 us: a clip in
* mid phase B (60 us) and one that spans a phase A (90 to 100 us) with arm high, arm falling during a freeze
* (142 us) with clip high until 166 us, a freeze released by a phase A with en low (180 to 184 us), and a clip
* with arm low (240 us)
* Then four freezes set in mid phase B, each released by the phase A after clip falls: at 260 us with clip_high
* high and null_up low, which unwinds from 275 us until clip falls at 300 us, at 320 us with both high, which stays
* frozen, at 360 us with clip_high low and null_up high, which unwinds from 375 us, and at 400 us with both low,
* which stays frozen.
varm arm_source 0 pwl(0 0 50u 0 50.001u {vdd} 142u {vdd} 142.001u 0 168u 0 168.001u {vdd} 226u {vdd} 226.001u 0
+ 260u 0 260.001u {vdd})
rarm arm_source arm 1k
vclip clip_source 0 pwl(0 0 60u 0 60.001u {vdd} 62u {vdd} 62.001u 0 90u 0 90.001u {vdd} 100u {vdd} 100.001u 0
+ 140u 0 140.001u {vdd} 166u {vdd} 166.001u 0 180u 0 180.001u {vdd} 184u {vdd} 184.001u 0 240u 0 240.001u {vdd}
+ 300u {vdd} 300.001u 0 320u 0 320.001u {vdd} 340u {vdd} 340.001u 0 360u 0 360.001u {vdd} 380u {vdd} 380.001u 0
+ 400u 0 400.001u {vdd})
rclip clip_source clip 1k
vclip_high clip_high_source 0 pwl(0 0 240u 0 240.001u {vdd} 350u {vdd} 350.001u 0)
rclip_high clip_high_source clip_high 1k
vnull_up null_up_source 0 pwl(0 0 310u 0 310.001u {vdd} 370u {vdd} 370.001u 0)
rnull_up null_up_source null_up 1k

* largest level at which two drives that must never conduct together are both on
boverlap overlap 0 v=max(max(max(min(v(p1),v(p2)),min(v(p1),vdd-v(p2b))),max(min(vdd-v(p1b),v(p2)),min(vdd-v(p1b),vdd-v(p2b)))),
+ max(min(v(p1),v(p2m)),min(vdd-v(p1b),v(p2m))))

* p2m rising while p2 has been high for a while: p2 lags by 50 ns and p2m by 1 ns, so a rise with the phase is
* over before the lagging p2 reaches 90%
bp2_copy p2_copy 0 v=v(p2)
rp2_slow p2_copy p2_slow 50k
cp2_slow p2_slow 0 1p
bp2m_copy p2m_copy 0 v=v(p2m)
rp2m_slow p2m_copy p2m_slow 1k
cp2m_slow p2m_slow 0 1p
binside inside 0 v=(v(p2_slow) > high) ? max(v(p2m) - v(p2m_slow), 0) : 0

.tran 1n 430u
.save v(p1) v(p1b) v(p2) v(p2b) v(p2m) v(sense) v(overlap) v(inside) v(clip) v(xclock.freeze) v(xclock.unwind)
+ i(vsupply)

* dead times of p2 and p2m, clk falls at 15u and 35u and rises at 25u and 45u
.meas tran dead_ab1 trig v(p1) val=low fall=1 td=14u targ v(p2) val=low rise=1 td=14u
.meas tran dead_ab2 trig v(p1) val=low fall=1 td=34u targ v(p2) val=low rise=1 td=34u
.meas tran dead_ba1 trig v(p2) val=low fall=1 td=24u targ v(p1) val=low rise=1 td=24u
.meas tran dead_ba2 trig v(p2) val=low fall=1 td=44u targ v(p1) val=low rise=1 td=44u
.meas tran dead_abm1 trig v(p1) val=low fall=1 td=14u targ v(p2m) val=low rise=1 td=14u
.meas tran dead_abm2 trig v(p1) val=low fall=1 td=34u targ v(p2m) val=low rise=1 td=34u
.meas tran dead_bam1 trig v(p2m) val=low fall=1 td=24u targ v(p1) val=low rise=1 td=24u
.meas tran dead_bam2 trig v(p2m) val=low fall=1 td=44u targ v(p1) val=low rise=1 td=44u
.meas tran dead_ab_ns param='min(min(dead_ab1,dead_ab2),min(dead_abm1,dead_abm2))*1e9'
.meas tran dead_ba_ns param='min(min(dead_ba1,dead_ba2),min(dead_bam1,dead_bam2))*1e9'
.meas tran dead_max_ns param='max(max(max(dead_ab1,dead_ab2),max(dead_ba1,dead_ba2)),
+ max(max(dead_abm1,dead_abm2),max(dead_bam1,dead_bam2)))*1e9'

.meas tran overlap_v max v(overlap) from=5u to=430u

* 10 to 90 percent edges of every output
.meas tran rise_p1 trig v(p1) val=low rise=1 td=24u targ v(p1) val=high rise=1 td=24u
.meas tran fall_p1 trig v(p1) val=high fall=1 td=34u targ v(p1) val=low fall=1 td=34u
.meas tran rise_p2 trig v(p2) val=low rise=1 td=14u targ v(p2) val=high rise=1 td=14u
.meas tran fall_p2 trig v(p2) val=high fall=1 td=24u targ v(p2) val=low fall=1 td=24u
.meas tran rise_p1b trig v(p1b) val=low rise=1 td=34u targ v(p1b) val=high rise=1 td=34u
.meas tran fall_p1b trig v(p1b) val=high fall=1 td=24u targ v(p1b) val=low fall=1 td=24u
.meas tran rise_p2b trig v(p2b) val=low rise=1 td=24u targ v(p2b) val=high rise=1 td=24u
.meas tran fall_p2b trig v(p2b) val=high fall=1 td=14u targ v(p2b) val=low fall=1 td=14u
.meas tran rise_p2m trig v(p2m) val=low rise=1 td=14u targ v(p2m) val=high rise=1 td=14u
.meas tran fall_p2m trig v(p2m) val=high fall=1 td=24u targ v(p2m) val=low fall=1 td=24u
.meas tran edge_ns param='max(max(max(max(rise_p1,fall_p1),max(rise_p2,fall_p2)),max(max(rise_p1b,fall_p1b),max(rise_p2b,fall_p2b))),
+ max(rise_p2m,fall_p2m))*1e9'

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

* freeze at once in mid phase B, and p2m low for the rest of that phase after clip falls
.meas tran freeze_delay trig v(clip) val=mid rise=1 td=59u targ v(p2m) val=mid fall=1 td=59u
.meas tran freeze_delay_ns param='freeze_delay*1e9'
.meas tran frozen_p2m_v max v(p2m) from=62.01u to=65u

* released by the next phase A with clip low
.meas tran released_width trig v(p2m) val=mid rise=1 td=74u targ v(p2m) val=mid fall=1 td=74u
.meas tran released_width_us param='released_width*1e6'

* a clip through phase A sets the latch before phase B, which is skipped by p2m alone
.meas tran skipped_p2m_v max v(p2m) from=94u to=105u
.meas tran skipped_p2_width trig v(p2) val=mid rise=1 td=94u targ v(p2) val=mid fall=1 td=94u
.meas tran skipped_p2_width_us param='skipped_p2_width*1e6'

* arm falling during a freeze: the next phase A releases it, and p2m runs with clip high
.meas tran armless_width trig v(p2m) val=mid rise=1 td=154u targ v(p2m) val=mid fall=1 td=154u
.meas tran armless_width_us param='armless_width*1e6'

* a freeze released by a phase A while en is low
.meas tran held_set_v find v(xclock.freeze) at=184.5u
.meas tran held_release_v find v(xclock.freeze) at=194u
.meas tran resumed_width trig v(p2m) val=mid rise=1 td=214u targ v(p2m) val=mid fall=1 td=214u
.meas tran resumed_width_us param='resumed_width*1e6'

* clip rising in mid phase B with arm low
.meas tran armless_p2m_v min v(p2m) from=240.01u to=244u

* upper rail, null amplifier pulling down: the phase B after the freeze unwinds, and so does the next, until the
* phase A after clip falls releases the freeze and clears the unwinding
.meas tran unwind_width trig v(p2m) val=mid rise=1 td=274u targ v(p2m) val=mid fall=1 td=274u
.meas tran unwind_width_us param='unwind_width*1e6'
.meas tran unwind_p2_width trig v(p2) val=mid rise=1 td=274u targ v(p2) val=mid fall=1 td=274u
.meas tran unwind_p2_width_us param='unwind_p2_width*1e6'
.meas tran unwind_kept_width trig v(p2m) val=mid rise=1 td=294u targ v(p2m) val=mid fall=1 td=294u
.meas tran unwind_kept_width_us param='unwind_kept_width*1e6'
.meas tran unwind_set_v find v(xclock.unwind) at=304u
.meas tran unwind_cleared_v find v(xclock.unwind) at=314u

* upper rail, null amplifier pulling up: stays frozen, p2 runs
.meas tran frozen_up_p2m_v max v(p2m) from=335u to=345u
.meas tran frozen_up_p2_width trig v(p2) val=mid rise=1 td=334u targ v(p2) val=mid fall=1 td=334u
.meas tran frozen_up_p2_width_us param='frozen_up_p2_width*1e6'

* lower rail, null amplifier pulling up: unwinds
.meas tran unwind_low_width trig v(p2m) val=mid rise=1 td=374u targ v(p2m) val=mid fall=1 td=374u
.meas tran unwind_low_width_us param='unwind_low_width*1e6'

* lower rail, null amplifier pulling down: stays frozen
.meas tran frozen_low_p2m_v max v(p2m) from=415u to=425u

* p2m never rises inside a phase
.meas tran p2m_inside_v max v(inside) from=5u to=430u

* the detector runs only in a frozen phase B with S3 open: never in a normal or an unwinding phase B
.meas tran sense_frozen_v min v(sense) from=336u to=344u
.meas tran sense_normal max v(sense) from=6u to=59u
.meas tran sense_unwinding max v(sense) from=266u to=305u
.meas tran sense_idle_v param='max(sense_normal,sense_unwinding)'

.meas tran freeze_average avg i(vsupply) from=50u to=250u
.meas tran idd_freeze_ua param='-freeze_average*1e6'
.end
