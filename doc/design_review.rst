Design review
=============

Before design the plan was read against the specification alone, working concrete cases through it by hand:
headroom, range, stability and start-up at the worst corner, the logic's sequences and the CPU time of the
longest run. Each row below holds a failing case found that way, its severity, the fix taken into the
architecture, and the bench or run that now covers it. Cases S1 and S2 came from a later reading of the plan
and are handled the same way.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - PMOS primary pairs at a 0.9 V common mode put the pair's source near 2 V at ss, -40 C, so the tail is in
       triode even at tt.
     - high
     - NMOS primary pairs, PMOS folding sources and cascodes, NMOS common-source output stage.
     - open_loop at ss_cold (row dc_gain); operating and null_gain at ss_cold in make blocks, which print
       the headroom of every tail, source and cascode.
   * - R2
     - A transmission gate at mid-rail has both devices below threshold at ss, 1.7 V, -40 C, so the dummy hold
       nodes creep and the loop follows the ramp.
     - high
     - Hold nodes at vhold (about 0.3 V) with NMOS switches and equal NMOS dummies; S1 sized for weak inversion.
     - function at every corner prints dummy_drift_mv, V(Cm') - vhold after 50 cycles, and make crossings
       runs it at ss, 1.7 V, -40 C with res and cap low.
   * - R3
     - Copying the core's auxiliary wiring into the null amplifier makes the phase-A loop positive, and Cn runs
       to a rail.
     - high
     - Both polarities are stated in the architecture and shown by a DC sweep in the block benches.
     - null_loop (row null_pm); planted fault null_aux_polarity; convergence (row nulling_overshoot).
   * - R4
     - The sampled noise of each hold, 2 K kT/(alpha C f_clk), reaches 50 to 70 nV/rtHz at ff_hot with 10 to
       20 pF.
     - high
     - alpha C of each hold near 420 pF or more at ff_hot (418 pF for Cm and 433 pF for Cn in make blocks), from the noise line with the null amplifier's measured
       noise factor K of 2.5 to 2.7 (noise bench, .ci/run of the commit that brought the drawn core; the plan assumed 1.5); the estimate counts both phases.
     - noise at every corner prints the main term, both sampled terms, both noise bandwidths and K.
   * - R5
     - Raising alpha for noise puts the auxiliary tail above the rail at ss_cold, and the residual grows past
       the stretch row with a null gain of 62 dB.
     - high
     - alpha capped by the auxiliary headroom line; null gain at least 66 dB over the hold span; the
       capacitors carry the noise.
     - correction and null_correction (alpha and range at every corner) and null_gain (at least 66 dB over
       vhold +- 100 mV) in make blocks.
   * - R6
     - Charge on nout moves between Cn and Cm each phase and leaves 30 to 75 uV after a 10 mV injection.
     - high
     - C_nout/Cm at most 1e-3 with S2 and S3 beside the null output; the model carries the sharing ratio
       of each hold.
     - convergence at every corner (rows nulling_overshoot and model_agreement), whose sharing deck prints
       the nout capacitance and both ratios; null_rate in make blocks prints the nout capacitance.
   * - R7
     - 50 uA of load current through 2 Ohm of reference shifts the output by 100 uV input-referred.
     - medium
     - vref is a bench node with a stated source resistance (10 Ohm); errors are measured against V(vref).
     - function prints vref_shift_uv and error_uv.
   * - R8
     - Resuming with phase B dumps a railed null output onto Cm, and a late en cuts a runt phase.
     - medium
     - en moves at a rising clock edge, and az_clockgen takes en only while both phases are low.
     - hold in make blocks drops and raises en mid-phase and at clock edges and counts runts; the logic bench
       (row logic_bench) checks that en moves only just after a rising edge; hold_resume in make blocks runs
       a hold with the sequencer at ss_cold and ff_hot.
   * - R9
     - About 40 long runs at reltol 1e-4 on the extracted core overrun 30 minutes on 8 cores.
     - medium
     - At most 2 min a long run, at most 200 CPU-min a CI run, circuit faults aimed at short benches.
     - the timed ss_cold offset run, the timed function runs at ss_cold and ff_hot (2 min 3 s and 1 min 59 s of
       wall time, at the limit) and the timed CI run in the design notes.
   * - S1
     - S1 is in series with the null input in both phases. Allowed 500 kOhm in weak inversion at ss_cold, its
       thermal noise alone folds to about 80 nV/rtHz, and the noise bench did not include it.
     - high
     - S1 is W=36, 5.6 kOhm at ss_cold in weak inversion (null_switch, make blocks, schematic), and the null amplifier's noise is taken with S1
       conducting.
     - noise (S_null with S1 conducting); null_switch in make blocks prints the resistance of S1.
   * - S2
     - With a fixed bias current, gm1 of a pair near weak inversion falls as 1/T, and at 85 C with Cc 5% high
       the follower drops to about 4 MHz, a crossing that no corner ran.
     - medium
     - Bandwidth budget at tt raised so that this crossing keeps 4 MHz.
     - project rows ugbw_hot_cap_high and phase_margin_hot_cap_high (ss, 1.7 V, 85 C, res and cap high);
       make crossings runs the follower at ff and ss, 85 C, with res and cap high.

First cut
---------

The first transistor-level cut was read again as netlists and waveforms: the function and convergence benches at
ss_cold and ff_hot with the phases, hold nodes, vhold and supply current saved, operating points of every device with
the loops held, mismatch samples with and without nulling, and the offset terms of the optimum-ratio analysis. Every
sign-off row was met on the schematic, and none of the cases below was caught by a row. Each fix below is in the
architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The channel charge and overlap of S1 kick both inputs at every phase edge. The output rang 79 to 109 uV
       peak-to-peak input-referred, and the unequal phase means left every sample about -2 uV off.
     - high
     - A half-size dummy at each input, driven by the complement of the gate of its own S1 device (p2b at inp, p2
       at inn), so each node's charge cancels on one edge.
     - function and offset print ripple_uv, phase_a_uv and phase_b_uv; project rows ripple, phase_means,
       offset_ripple and offset_phase_means at every corner.
   * - V2
     - With a 20 ns step over a p1 edge at reltol 1e-4, the clock generator's enable latch flipped and cut phases
       to 2.5 to 4.6 ns runts at ff_hot, which the tenfold tolerance check on the final offset could not see.
     - high
     - Breakpoints 12.5 ns apart through 250 ns after every clk edge keep the step at 5 ns or less over the dead
       time and both phase edges (benches/channel.spice).
     - function and offset print p1_pulses, p2_pulses and shortest_phase_us; project rows phase_a_pulses,
       phase_b_pulses, shortest_phase and their offset rows at every corner; make tolerance on the
       per-cycle trajectory of the offset bench at every corner, core extracted, recorded in the design notes.
   * - V3
     - The discharged dummies pulled vhold from 0.286 to 0.120 V at the first phase A at ss_cold, Cm slewed from
       0 V, and the channel was within 3 uV only by cycle 21 to 25.
     - medium
     - A preset input ties the four hold nodes to vhold from power-up with the loops open, and en rises only after
       vhold has settled with the holds on it.
     - function prints vhold_dip_mv and settle_cycle; project rows vhold_dip and settling_cycle at every corner.
   * - V4
     - The vbpc generator's current source sat in triode at every corner (vbpc 40 to 115 mV).
     - high
     - vbpc is set by one vbp unit into a poly resistor, which needs no headroom.
     - margins in make blocks prints every saturated device's margin over the hold span; rows bias_margins,
       core_margins, output_margins.
   * - V5
     - The null amplifier's mirror kept 42 to 63 mV above VDSsat, under 4 UT at 85 C, and nout near 0.23 V at the
       low end of the span left no room for a cascode and a mirror.
     - medium
     - vhold comes from a stack of its own, high enough for the output cascode at the low end of the span, and a
       long diode sets the summing nodes where mirror and cascode share what is left.
     - margins (row null_margins) and null_gain in make blocks, at every corner over the spans of Cm and Cn.
   * - V6
     - The ratios were never taken from the optimum-ratio analysis.
     - medium
     - The analysis is written down at every corner from the block benches, with the chosen ratios and the reason
       where they leave the optimum.
     - make ratio, core extracted, with its predicted residual set against three sigma of the 30 samples of make
       mismatch, recorded in the design notes.
   * - V7
     - The block benches took alpha_m Cm as a number typed per corner.
     - low
     - null_rate measures alpha_m and Cm on a core of its own.
     - make blocks, with no corner parameter but vcm.
   * - V8
     - The primary and auxiliary headroom lines passed a tail with 50 mV of margin.
     - low
     - Both lines raised to 100 mV.
     - rows pair_headroom and aux_headroom (operating) in make blocks.

Signed-off design
-----------------

The design that met every row of the specification with the core drawn was read again as netlists and waveforms:
the offset bench with no mismatch sample probed at the last phase edges on the schematic and with the core
extracted, the coupling capacitors of the extracted core, mismatch samples beyond the five of the sign-off, the
nulling of an injected -10 mV, and single changes to the netlists that located the systematic offset. The
changes to the plan that followed were read once more against the specification and the measured design (rows
X1 and X3). Each fix is in the architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The drawn core ran p2 beside nout and held 0.70 fF between them. The charge of each rising p2 edge joined
       Cm, and every sample carried about +5.7 uV (+4.02 uV extracted against -1.63 uV on the schematic, no
       mismatch sample, tt).
     - high
     - nout is routed as a hold node: p2 and preset reach the switch row from the north, 12 um clear of nout,
       which leaves the cell between vss lines under a vss plate. p2 to nout is 0.019 fF.
     - coupling bench of signoff/az_core.toml with rows p2_nout, preset_nout, p2_cm_cmr and preset_cm_cmr, at
       most 0.02 fF; row offset_nominal of signoff/az_opamp.toml with the core extracted.
   * - W2
     - On the schematic the nulling left -1.6 uV with no mismatch sample, and the null amplifier settled with
       inp - inn at +1.7 uV over phase B.
     - medium
     - The cause was found by runs (design notes, Charge carried by nout): S2 was twice the width of S3, so each
       cycle carried a net charge from Cn to Cm through the floating nout. S2 and S2' are now as small as S3.
     - row offset_nominal (within 1 uV of zero at every corner); make mismatch, its mean and worst sample
       recorded in the design notes.
   * - W3
     - The model's injection on Cm came from a bench that held nout at vhold from an ideal source, which hid the
       charge that reaches nout.
     - medium
     - The model's injection deck settles the channel in phase B with the null amplifier driving nout through S3.
       core_injection keeps nout at vhold, because the core's own configuration holds no other block, and
       measures only the split that the drawing makes.
     - convergence (row model_agreement, injection_m_uv printed); core_injection of signoff/az_core.toml.
   * - W4
     - The noise estimate was 58.0 nV/rtHz at ff_hot, 3% under the limit, with K at 2.71, before the null path
       is drawn.
     - high
     - Second rework of the null amplifier (dumps take nine tenths of the signal, larger pair), K 1.50 to 1.65;
       the null path's white level is taken on each held difference (W10).
     - row noise_margin, at most 51 nV/rtHz at every corner; noise at the crossings in make crossings.
   * - W5
     - The follower's phase margin was 58.0 deg at ff_hot and 55.7 deg at ss, 1.7 V, -40 C with res and cap
       low, with only the core extracted.
     - medium
     - A smaller output device and 250 uA in the output stage; Cc and Rz as in W11.
     - rows follower_ugbw_budget and follower_phase_margin_budget at the three corners and at three crossings;
       the crossing with res and cap low at ss_cold, which no row can reach, in make crossings.
   * - W6
     - No bench clipped the output, so the recovery from an overpressure of the bridge was unknown.
     - medium
     - Overload benches for either rail: five periods of a 30 mV bridge signal, then back to the full-scale
       signal; later the freeze of the phase-B loop (rows Y1 to Z4 and C1 to C4).
     - rows overload_recovery (five samples a corner) and overload_recovery_low, at most 10 periods at every
       corner, tightened from the first 20.
   * - W7
     - CI printed only the pending rows of the configurations it ran.
     - low
     - .ci/run prints signoff/pending before the sign-off.
     - the CI log.
   * - X1
     - The rate line and the decay line leave the nulling loop's rate a spread of 1.62 to 1 over the corners, and
       the design spread 1.69 to 1.
     - high
     - Both lines kept. A null tail longer than its reference narrows the spread of gm,null, inside the second
       rework of the null amplifier; decay_b then needs a gm,null above the null_gm row at ss_cold.
     - rows nulling_decay_a and nulling_decay_b; nulling_decay_b carries four recorded attempts as
       out_of_reach and stays in signoff/pending with its best figure; null_rate, null_rate_main and
       null_decay_4 in make blocks.
   * - X3
     - The 1 uV lines sit under the 2 uV that the simulator-error line allows; a tenfold reltol step had moved
       one sample by 0.75 uV.
     - medium
     - The offset with no mismatch sample must move less than 0.1 uV when reltol is tightened tenfold, at every
       corner.
     - make tolerance (the offset bench at reltol 1e-4 and 1e-5 at tt, ss_cold and ff_hot), recorded in the
       design notes.
   * - W10
     - S2' and S3' sampled vhold's noise onto the dummies, and the estimate on the held differences was 103 to
       123 nV/rtHz.
     - high
     - vhold filtered by 2 MOhm of res_high_po, bypassed during preset.
     - row sampled_noise, also in make crossings.
   * - W11
     - With the 5 kOhm bridge on inp the follower gave 53.2 deg at ff_hot and 3.50 MHz in phase B at ss,
       1.7 V, 85 C.
     - high
     - Pairs of less gate area; five Miller units, Rz L=11.5.
     - follower rows of each state.

Overload recovery
-----------------

The overload bench of the repaired design gave 21 to 22 periods against the 20 of the first plan. A restart of
the nulling through the sequencer on a clip was read against the specification, the sequencer's RTL and the
recorded trials, and found unsound; the plan then froze the phase-B loop while the output is clipped, with the
sequencer arming the freeze and timing it out. That plan was read again, working power-up, the injected offsets,
overdrives that start in either phase or the dead time, clip edges near the phase edges, holds, resets and the
timeout (rows Z1 to Z4).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y1
     - A restart presets Cn with Cm, so both loops null from their raw offsets, and ten periods after a
       five-period overdrive the null amplifier's 3-sigma offset alone leaves 13.8 uV at ss_cold.
     - high
     - No preset on an overload: Cm and Cn keep their charge and the phase-B loop is frozen while the output is
       clipped.
     - row overload_recovery at every corner on the offset row's five fixed-seed samples.
   * - Y2
     - A restart that waits for clip low reads clip with the loops open, where out carries 100 times the raw
       offset, so a signal near full scale holds clip high until the timeout.
     - high
     - The freeze keeps the nulled offset, so clip is read on the nulled output; both levels of each comparator
       lie outside the 1% swing.
     - rows full_scale_freeze and full_scale_freeze_low (no frozen phase B while the full-scale signal is held);
       rows of the swing bench (every level outside the swing and inside the clipped output).
   * - Y3
     - An overload during a hold, armed, would preset all four holds and leave the raw offset for the rest of
       the hold.
     - high
     - The freeze acts on p2 alone, which is low in a hold anyway, and touches neither preset, en nor ready.
     - row logic_bench: the run clip_in_hold of the sequencer's bench.
   * - Y4
     - Lowering ready on a restart costs a full start-up of 54 periods for every overpressure.
     - low
     - ready is left alone by the freeze.
     - row logic_bench: every run checks ready against its own count.
   * - Y5
     - The function bench already took 2 min of CPU at ss_cold, az_clip adds devices to every whole-amplifier
       run, and a 40-period overdrive needs about 1.7 ms of simulated time.
     - low
     - The 40-period case is a make target outside CI.
     - make overload at the three corners and the timing of the function bench, recorded in the design notes.
   * - Z1
     - A latch released only by a phase A with clip low can lock the loop: it may come up set from the supply ramp
       with 10 mV injected and the output at the rail, or a forced arm latches a wound Cm.
     - high
     - The latch is released by any phase A with clip low or arm low, so reset, power-up and the timeout clear it
       before a phase B.
     - rows clipped_start and clipped_start_arm (15 mV injected at ss_cold through the routed sequencer) and the
       planted fault arm_at_reset aimed at clipped_start; the runs reset_frozen and timeout of the sequencer's
       bench (row logic_bench); the freeze rows of the clock bench in make blocks.
   * - Z2
     - A timeout after 32 clipped edges falls inside a 40-period overdrive and leaves six phases B of free
       winding.
     - high
     - The timeout comes after 64 clipped edges.
     - make overload (40 clipped periods at the three corners); the runs interrupted and timeout of the
       sequencer's bench.
   * - Z3
     - arm lowered with en leaves the first two periods after a hold unprotected, and a forced arm after a fixed
       count freezes a Cm that has already wound.
     - high
     - arm rises only after two successive clip-low samples, stays high through holds, and falls only at reset
       and at the timeout.
     - row logic_bench: the runs after_hold, overdriven_start and preset_clip; the planted fault arm_at_reset,
       aimed at logic_bench and at clipped_start.
   * - Z4
     - With only the trip levels outside the 1% swing, a release level inside it keeps clip high after a short
       overdrive for as long as a full-scale signal lasts.
     - medium
     - Both levels of each comparator lie outside the swing at every corner.
     - rows of the swing bench; rows full_scale_freeze and full_scale_freeze_low.

The clip detector of the plan compared out with a level near each rail. Measured on the channel, the 1% swing
ends 13 to 50 mV short of the clipped output and that window moves by more than its width over the corners, so
az_clip senses the output stage's drive o1 instead (design notes, Clip detector on o1). The changed plan was
read by one reviewer with only the specification and the plan, working the overload rows at the corners and
crossings, mismatch of the sensing devices, a full-scale signal after an overdrive, large steps, start-up with a
large offset, holds, the latch against the phase edges, the load on o1 and the supply current.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - A bridge step from zero to full scale early in a phase B: the null loop integrates the settling error and
       winds Cm by about 1 mV input-referred, which carries out past the trip level; the freeze then holds the
       wound Cm, out stays beyond the release level and the loop stays frozen until the 64-period timeout. A
       copy of the overload bench with a 0 to 7 mV step 3 us into a phase B stayed frozen for all ten periods
       run at ss_cold, with Cm wound by 6.7 mV.
     - high
     - In a frozen phase B, S1 keeps the null input on inp while S3 stays open, and the direction in which nout
       then runs is sampled at the end of the phase. When the null amplifier would pull out off the clipped rail,
       the next phase B runs with S3 closed and unwinds the hold; a real overdrive keeps the freeze.
     - the overload benches step the bridge from zero to full scale 3 us into a phase B before the overdrive,
       and rows full_scale_freeze and full_scale_freeze_low count the frozen phases from two periods after that
       step; the unwinding rows of the clock bench in make blocks; the runs wound_step and wound_step_low of the
       sequencer's bench (row logic_bench).
   * - C2
     - The approach of out to the rail takes 450 to 700 ns before clip rises, and the null amplifier winds Cm by
       2 to 4 mV meanwhile; at the lower rail at ff_hot that kept out beyond the release level after the
       overdrive, and one phase B of the full-scale signal was frozen (overload_low, schematic with the core
       extracted, before the fix of C1).
     - high
     - The unwinding of C1 clears such a lock within a phase B.
     - row full_scale_freeze_low at every corner; cm_shift_mv of the overload benches, which is the wind before
       the freeze.
   * - C3
     - At ff, 1.7 V and 85 C the lower rail clips at 18 mV against a trip level near 19 mV at ff_hot, so the
       lower comparator may not trip at that crossing.
     - medium
     - The levels are measured at the crossings.
     - swing and the overload benches in make crossings, recorded in the design notes.
   * - C4
     - A W=1, L=2 copy of the 250 uA source carries 0.63 uA by geometry, so the upper trip near 5% of the
       source current rests on the sensing finger's drain-induced lowering of threshold; and o1 carries about
       10 um2 of gate, 60 to 85 fF, not a few fF.
     - low
     - The levels are held by rows at the corners rather than by geometry, and the load on o1 is counted in the
       follower.
     - rows clip_swing_high, clip_swing_low, clip_clipped_high and clip_clipped_low of the swing bench at every
       corner; the follower rows.
