Real-number model of the nulling
================================

model/az_opamp_model.sv replays the nulling of the amplifier cycle by cycle in Icarus (iverilog -g2012). It
holds the two hold voltages, V_cm = V(cm) - V(cmr) and V_cn = V(cn) - V(cnr), and the level u of nout, all
against vhold, and gives the input-referred error of the gain-of-100 channel as the mean of each clock period.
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
offset    output    real, V, the channel's input-referred error, mean of the last clock period
========= ========= ===============================================================================

The clock generator takes en in the dead time after a clk edge, so the model reads en and preset 100 ns after
each edge, and offset changes 100 ns after each rising edge. A rising edge with en high starts phase A.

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

Parameters
----------

The parameters are read at time zero from the file named by +model_parameters=PATH, one `name value` line each,
where lines that start with # are comments. A missing, unknown, repeated or garbled line, or a value outside its
range, ends the simulation with $fatal. The convergence command measures every parameter at its own corner and
writes the file into its run folder. tests/cases/model_parameters_tt.txt holds typical values typed from one tt
run.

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
=================== ================================================================= ===========================

Convergence command
-------------------

benches/convergence.tcl is the command bench convergence of signoff/az_opamp.toml. It runs the parameter decks
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes model_parameters.txt, runs the model with 10 mV injected,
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
