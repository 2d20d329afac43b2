Real-number model of the nulling
================================

model/az_opamp_model.sv replays the nulling of the amplifier cycle by cycle in Icarus (iverilog -g2012). It
holds the two hold voltages, V_cm = V(cm) - V(cmr) and V_cn = V(cn) - V(cnr), and the level u of nout, all
against vhold, and gives the input-referred error of the gain-of-100 channel as the mean of each clock period.
It also gives the channel's output between its clipped levels, the clip detector's output with its hysteresis,
the freeze of the phase-B loop that clip and arm set, and the unwinding of a freeze that holds Cm wound.
The technique and the optimum-ratio analysis follow Dzahini and Ghazlane, "A very low offset voltage auto-zero
stabilized CMOS operational amplifier", section II.

Ports
-----

========= ========= ===============================================================================
Port      Direction Function
========= ========= ===============================================================================
clk       input     phase A while high, phase B while low
en        input     high lets the phases run, low holds both loops
preset    input     high ties both holds to vhold and opens the loops
injection input     real, V, a source in series with the main path's non-inverting input
signal    input     real, V, the bridge signal of the channel
arm       input     high lets clip freeze the phase-B loop
offset    output    real, V, the channel's input-referred error, mean of the last clock period
clip      output    high while out is clipped, with the detector's hysteresis
========= ========= ===============================================================================

The clock generator takes en in the dead time after a clk edge, so the model reads en and preset 100 ns after
each edge, and offset changes 100 ns after each rising edge. A rising edge with en high starts phase A. clip is
evaluated at every change of signal and after every update of the holds, with no delay, and the freeze follows
clip and arm at once.

Equations
---------

The main path's error and the null amplifier's own input error are

    x = v_inj + V_os,m + V_cm/alpha_m,        e_n = V_os,n - V_cn/alpha_n

where both raw offsets are in series with the non-inverting input of their amplifier. A rise of Cm moves out as
a rise of inp does, and a rise of Cn moves nout as a rise of inn does. The input that holds nout at a level u
is N(u), the integral of 1/A_n from 0 to u, with 1/A_n linear between the nine measured levels and constant
beyond them.

In phase A nout first shares its charge with Cn, and the loop then settles towards the level where the null
amplifier's output equals the voltage on Cn:

    V_cn <- V_cn + r_n (u - V_cn),   N(V_cn*) = e_n(V_cn*),   V_cn <- V_cn* + d_A (V_cn - V_cn*),   u <- V_cn

and S2 adds its step when p1 falls, V_cn <- V_cn + dV_cn. The main path holds, so x is constant.

In phase B nout shares its charge with Cm, and the loop settles where the null amplifier, which senses -x,
holds nout at V_cm:

    V_cm <- V_cm + r_m (u - V_cm),   N(V_cm*) + x(V_cm*) = e_n,   V_cm <- V_cm* + d_B (V_cm - V_cm*),   u <- V_cm

and S3 adds its step when p2 falls, V_cm <- V_cm + dV_cm. The error is taken to settle exponentially in phase
B, so its mean is x* + (x_0 - x*) (1 - d_B)/ln(1/d_B). With en low both holds keep their voltages, and nout
rests at N^-1(e_n), limited to the measured span of +-100 mV.

The channel's output, with s the bridge signal, is

    out = vref + 100 (s + x),   held between out_low and out_high

While out is clipped the channel no longer follows Cm, and its error is that of the hold level at which out
reaches the rail:

    V_high = alpha_m ((out_high - vref)/100 - s - v_inj - V_os,m),   V_low likewise with out_low

    V_seen = V_cm held between V_low and V_high,   error shown = x(V_seen)

offset reports the error shown. In phase B the null amplifier senses the same error, and Cm moves as

    dV_cm/dt = -(V_seen - V_cm*) ln(1/d_B)/T_B

where T_B is the length of phase B. Inside the levels V_seen = V_cm, which is the settling by d_B above. While
out is clipped V_seen stays at the rail's level V_rail, and Cm ramps by ln(1/d_B) (V_cm* - V_rail) a phase,
towards the levels when V_cm* lies on their side and away from them otherwise. A ramp away stops at the
measured span of +-100 mV. Each phase B is solved piece by piece, with the time at which V_cm crosses a level,
and its mean error is x of the mean of V_seen. A bridge signal beyond a rail thus winds Cm by
alpha_m ln(1/d_B) (x* - x_rail) a phase, where x_rail = (out_rail - vref)/100 - s.

clip rises when out reaches trip_high or falls to trip_low, and falls when out comes back below release_high
and above release_low. While clip and arm are both high the phase-B loop is frozen. A phase B in progress
becomes a hold at once, keeping the charge shared when S3 closed but skipping its settling and the step of S3,
and every later phase B is a hold unless the freeze unwinds. The freeze is released by a phase A during which
clip or arm is low, at its start or at the moment within it that either falls.

In a frozen phase B S1 still puts the channel's error on the null amplifier while S3 is open, so the phase
leaves nout at

    u <- N^-1(e_n - x(V_seen)),   limited to the measured span of +-100 mV

At the end of each frozen phase B the model takes the direction in which the phase-B update would move Cm and
compares it with the rail that clip reports:

    up = (V_cm* > V_seen),   w <- clip_high XOR up

where clip_high is the comparator of the upper rail alone. w is high when the update would bring out off its
rail, with out clipped high and V_cm* below V_high or clipped low and V_cm* above V_low. Then the wound hold,
not the signal, keeps out clipped. If the freeze still holds at the next phase A, unwind takes w there, and
while unwind is high every phase B runs as an ordinary phase B, with the charge sharing, the settling or clipped
ramp and the step of S3 above, although the freeze stays set. w and unwind keep their levels through an
unwinding phase B, so unwind stays high until the freeze is released, which clears both. With up pointing at
the clipped rail the overdrive is real, w stays low and every phase B of the freeze is a hold.

Parameters
----------

The parameters are read at time zero from the file named by +model_parameters=PATH, one `name value` line each,
where lines that start with # are comments. A missing, unknown, repeated or garbled line, or a value outside its
range, ends the simulation with $fatal. The convergence command measures every parameter at its own corner and
writes the file into its run folder. tests/cases/model_parameters_tt.txt holds typical values typed from one tt
run, with clip levels estimated for tt rather than measured (trip and release at 1.75 and 1.745 V and at 0.02
and 0.025 V, clipped levels 1.758 and 0.008 V). The levels must lie in the order out_low, trip_low, release_low,
vref, release_high, trip_high, out_high, the trip and release levels of each rail may be equal, and vref must
lie strictly between the two release levels.

=================== ================================================================= ===========================
Name                Meaning                                                           Deck
=================== ================================================================= ===========================
alpha_m             gm of the main primary pair over its auxiliary pair, at zero      benches/model/correction_slope.spice
alpha_n             the same ratio of the null amplifier, from its settled phase A    benches/blocks/null_injection.spice
null_gain_L_db      open-loop gain of the null amplifier with nout at vhold + L mV,   benches/blocks/null_gain.spice
                    L from m100 to p100 in steps of 25
injection_m_uv      step of V_cm when p2 falls, at the supply's swing                 benches/blocks/injection.spice
injection_n_uv      step of V_cn when p1 falls                                        benches/blocks/null_injection.spice
share_m, share_n    C_nout/(C_nout + C), C the hold capacitance of Cm and of Cn       benches/model/sharing.spice
offset_m_uv         raw offset of the main path, hold nodes at vhold                  benches/blocks/main_offset.spice
offset_n_uv         raw offset of the null amplifier, auxiliary pair balanced         benches/blocks/null_offset.spice
decay_a             per-phase decay of V_cn after a 1 mV step, fourth phase A         benches/blocks/null_phase_a.spice
decay_b             per-phase decay of V_cm after a 1 mV step, at the settled level    benches/model/phase_b.spice
                    of a 10 mV injection
vref_v              the channel's reference, V                                        the corner's vcm
trip_high_v         out at which clip rises at the upper rail, V                      benches/blocks/clip.spice
release_high_v      out below which clip falls again at the upper rail, V             benches/blocks/clip.spice
trip_low_v          out at which clip rises at the lower rail, V                      benches/blocks/clip.spice
release_low_v       out above which clip falls again at the lower rail, V             benches/blocks/clip.spice
out_high_v          the upper clipped level of out, V                                 benches/blocks/clip.spice
out_low_v           the lower clipped level of out, V                                 benches/blocks/clip.spice
=================== ================================================================= ===========================

Convergence command
-------------------

benches/convergence.tcl is the command bench convergence of signoff/az_opamp.toml. It runs the parameter decks
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, the clip detector's block bench among them, takes vref_v from the
corner's vcm ($SIGNOFF_VCM), writes model_parameters.txt, runs the model with 10 mV injected, no bridge signal
and arm low,
and then the whole amplifier with the same injection in series with the core's inp, preset until the rising
edge at 90 us and en from the edge at 110 us. Both trajectories, the means of the 50 clock periods from 110 us,
are written to transistor_cycles.txt and model_cycles.txt in $SIGNOFF_DIR. Any failed simulation or missing
value ends it with a non-zero exit.

===================== ===========================================================================
Figure                Meaning
===================== ===========================================================================
overshoot_pct         transistors, largest per-cycle offset of opposite sign, share of the injection
residual_uv           transistors, mean error of cycle 50
model_residual_uv     model, mean error of cycle 50
agreement_uv          magnitude of the difference of the two residuals
largest_difference_uv largest per-cycle difference of the two trajectories
===================== ===========================================================================

The parameters are printed too, as `name = number`. `--parameters` runs the parameter decks alone, and
`--reltol X` sets the tolerance of the whole-amplifier run.

Limits
------

alpha_m is the slope of the correction at zero. The auxiliary pair compresses as V_cm moves, and at the settled
level of a 10 mV injection at tt (-54 mV) the incremental ratio is about 6.3 (phase_b prints hold_step_mv for a
1 mV step). The model therefore places V_cm* about 3 mV nearer vhold than the transistors do and decays the
first cycles more slowly than they do, while decay_b is taken at the settled level and matches the last
cycles. The per-cycle trajectories differ most in the first five cycles. The model ignores the dead time,
the charge that S2 and S3 take when they close and the settling of the channel after each phase.

The clip has no delay in the model, so a freeze skips a whole phase B where the transistors wind Cm for up to
200 ns before p2 falls, and a phase B in which out leaves the rail lowers clip only at its end. Nor does the
model wind Cm over the settling of a step of the signal, which the transistors do by 2 to 4 mV as out
approaches a rail. The error of a phase A or of a hold is taken with the signal and the holds at its end. The
ramp of a clipped phase B has the loop's small-signal rate and stops at +-100 mV, where the transistors wound Cm
by 150 to 240 mV in five clipped periods at about 3.4 mV/us. An unwinding phase B that starts clipped ramps at
the same rate, ln(1/d_B) (V_rail - V_cm*) a phase, which is slow when the signal holds out near a release
level. A frozen phase B leaves nout at the end of the measured span, where the transistors' nout runs to a
rail, so the model understates the charge that the next phase A shares onto Cn by about the ratio of that swing
to 100 mV. With 10 mV injected the output is clipped at the start of nulling, which lowers the
model's first cycle by the clipped share of its error and leaves the residual after 50 cycles as it was.
