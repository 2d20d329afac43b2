Design notes
============

Each note gives a failure met during design, its cause and the fix. Figures come from schematic simulations
(signoff sim, ngspice 45, sky130A), with the bench and corner named.

Main path
---------

Noise of the main path
   The first cut gave 75 nV/rtHz at 10 kHz at tt. The 1/f noise of the W=3, L=2 mirror devices dominated,
   about 47 nV/rtHz each. The mirror devices became W=16, L=8, the pair current rose to 20 uA with a larger
   pair (W=320, L=6), and the folding sources were stacked. The noise bench then gave 24 nV/rtHz for the
   main path at tt.

Phase margin with stacked folding sources
   The follower gave 23 deg at tt. The stacked sources, drawn with 8 um fingers, carried no more than the
   pair, which left 0.24 uA in the cascodes. Finger widths now equal the bias units (4 um PMOS, 2 um NMOS),
   and the cascodes carry 5.3 to 6.6 uA over the corners.

Nulling resistor
   With Rz near 0.7 kOhm the follower's margin was 56 deg at ff_hot. Rz is now about 1.6 kOhm, which puts the
   left-half-plane zero near 12 MHz and gives 60 to 77 deg over the corners and crossings.

Cascode bias at ss_cold
   vbpc left a W=4, L=1 cascode's source only 45 mV above VDSsat at ss_cold. The triode device of the vbpc
   generator went from L=2 to L=6, which gives 107 mV.

Ringing of vhold
   The first vhold replica had a feedback loop onto its 7.3 pF decoupling and rang after a 50 fC kick.
   vhold now comes from the triode drain of the vbnc generator, with no overshoot and 1.7 us of recovery.

Auxiliary ratio
   The auxiliary pair runs in weak inversion, so its width barely moves alpha_m. alpha_m is set by the
   auxiliary tail current instead.

Null path
---------

Null gain with vbnc
   With the shared vbnc on its NMOS cascodes, the null amplifier had only 29 to 50 dB with nout between
   0.225 and 0.375 V, because the output cascode was in triode. Its cascodes now take a local gate bias from
   a dense diode that holds the summing nodes near 0.12 V, and the vbnc port of az_null is left unused.

Narrow PMOS sources
   Narrow pfet_01v8 devices at vbp carry up to 1.9 times their width-scaled current. The null amplifier's
   current sources are series stacks of unit devices, which track within 4% over the corners.

S1 resistance
   At W=20, S1 had 14.7 kOhm at ss_cold, where it is in weak inversion at 0.9 V. At W=36 it has 5.6 kOhm.

Clock generator
---------------

Dead time at the crossings
   With a 22 x 22 um delay capacitor the dead time fell to 60 ns at ss, 1.7 V, -40 C with res and cap low.
   A 24 x 24 um capacitor centres the window at 74 to 135 ns over the corners and crossings.

Benches and tools
-----------------

Operating point of the clock generator
   An operating point leaves the enable latch of az_clockgen in either state, and with gmin stepping it came
   out in hold even with clk and en high. The noise and null_loop benches, which need a phase held for .ac
   and .noise, force the latch's internal node to vdd.

Hold nodes in an operating point
   With en low the hold nodes settle in an operating point at about 8 mV, set by junction leakage, not at
   vhold. The convergence command therefore takes vhold from an operating point first and starts every hold
   capacitor there with .ic, so that only the injected 10 mV is nulled. Started from the leakage level, the
   first phase B swung the output to the negative rail and the overshoot read 89% at tt.

Noise analysis
   .meas does not work on .noise results in ngspice 45, and KLU returns no noise vectors, so the noise bench
   reads the spectrum vectors with the default solver.

Transient of the clock generator
   Trapezoidal integration rang at the clock edges with a 10 ns step. The block benches of az_clockgen use
   Gear integration and a 1 ns step.

Simulator tolerance and CPU time
--------------------------------

Tolerance
   The offset bench was run at tt on two fixed-seed mismatch samples at reltol 1e-3, 1e-4 and 1e-5 (schematic,
   signoff sim, before the null amplifier's noise redesign). Sample 1 gave 3.68, 4.49 and 3.73 uV, sample 2 gave
   0.58, 1.64 and 1.38 uV. Tightening 1e-4 tenfold moves the offset by at most 0.75 uV, inside the 2 uV of the
   budget, and tightening 1e-3 tenfold moved it by up to 1.06 uV, too close to it. The configuration uses
   reltol 1e-4, which costs about 10% more time than 1e-3.

CPU time
   One 50-cycle offset run takes about 60 s on one thread at reltol 1e-4 at each corner, ss_cold included, with
   five runs in parallel (schematic; there is no extracted core yet). The whole sign-off of az_opamp.toml,
   faults included, took 5 min 13 s of wall time and 22.8 CPU-min with -j 5, against the 2 min and 200 CPU-min
   of the budget.
