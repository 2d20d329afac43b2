az_clockgen dead time, edges and supply current at 50 kHz
.options method=gear
.param low='0.1*vdd' mid='0.5*vdd' high='0.9*vdd'

vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 5u 1n 1n 9.999u 20u)
rclock clock_source clk 1k
venable enable_source 0 {vdd}
renable enable_source en 1k
xclock vdd 0 clk en p1 p1b p2 p2b az_clockgen
cp1 p1 0 0.3p
cp1b p1b 0 0.3p
cp2 p2 0 0.3p
cp2b p2b 0 0.3p

* largest level at which two drives that must never conduct together are both on
boverlap overlap 0 v=max(max(min(v(p1),v(p2)),min(v(p1),vdd-v(p2b))),max(min(vdd-v(p1b),v(p2)),min(vdd-v(p1b),vdd-v(p2b))))

.tran 1n 47u
.save v(p1) v(p1b) v(p2) v(p2b) v(overlap) i(vsupply)

* dead times, clk falls at 15u and 35u and rises at 25u and 45u
.meas tran dead_ab1 trig v(p1) val=low fall=1 td=14u targ v(p2) val=low rise=1 td=14u
.meas tran dead_ab2 trig v(p1) val=low fall=1 td=34u targ v(p2) val=low rise=1 td=34u
.meas tran dead_ba1 trig v(p2) val=low fall=1 td=24u targ v(p1) val=low rise=1 td=24u
.meas tran dead_ba2 trig v(p2) val=low fall=1 td=44u targ v(p1) val=low rise=1 td=44u
.meas tran dead_ab_ns param='min(dead_ab1,dead_ab2)*1e9'
.meas tran dead_ba_ns param='min(dead_ba1,dead_ba2)*1e9'
.meas tran dead_max_ns param='max(max(dead_ab1,dead_ab2),max(dead_ba1,dead_ba2))*1e9'

.meas tran overlap_v max v(overlap) from=5u to=47u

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
.end
