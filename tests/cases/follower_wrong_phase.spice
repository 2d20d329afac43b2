loop measurement of the follower bench with p2m left low in phase B
* T = k gm Ro / ((1 + s Ro (Co + Ci)) (1 + s/p2)), gm = 2 pi 5 MHz 15 pF, Ro 1 MOhm, Co 10 pF on out, Ci 5 pF on
* inn beyond the injection, p2 at 5 MHz; k is 1 in hold, 1.5 in phase A and 0.6 in phase B
* expected: the run stops, since phase B does not hold its phases
.param ka=1.5 kb=0.6
vsupply vdd 0 1.8
vclock clk 0 0
venable en 0 0
vlatch latch 0 0
bphase_a phase_a 0 v = v(clk)*v(en)*v(latch)/(1.8*1.8)
bphase_b phase_b 0 v = (1.8 - v(clk))*v(en)*v(latch)/(1.8*1.8)
bphase_bm phase_bm 0 v = 0

* inverting stage with the second pole, then a transconductor whose gain the state sets
einvert x1 0 inn 0 -1
rpole x1 x 1k
cpole x 0 31.8309886p
bstage 0 out i = 4.71238898e-4*(1 + ({ka} - 1)*v(phase_a)/1.8 + ({kb} - 1)*v(phase_b)/1.8)*v(x)
rout out 0 1meg
cout out 0 10p

vinject out junction dc 0 ac 0
vsense junction inn dc 0
iinject 0 junction dc 0 ac 0
cinput inn 0 5p

.include ../../benches/follower_loop.spice
.end
