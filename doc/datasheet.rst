canal-zero auto-zero operational amplifier
==========================================

canal-zero is a continuous-time auto-zero operational amplifier on SKY130 for the bridge channel of a pressure
sensor. Its input offset stays under 100 uV after nulling, without trim, in a non-inverting gain of 100, from 1.7
to 1.9 V and -40 to 85 C. A folded-cascode main path with an NMOS input pair and a Miller-compensated
common-source output stage carries the signal without switching. A null amplifier of the same kind nulls its own
offset onto Cn while the clock is high (phase A) and the offset of the main path onto Cm while it is low (phase
B). Each hold capacitor drives a PMOS auxiliary pair against an equal dummy capacitor sampled from the hold level
vhold by an identical switch, so the charge injected by the switches is common to both gates. The method follows
"A very low offset voltage auto-zero stabilized CMOS operational amplifier" (Dzahini and Ghazlane), section II.

The sequencer az_sequencer holds the four hold nodes at vhold from the power-on reset until vhold has settled,
starts the phases at a rising clock edge, pauses them on request and reports when 50 nulling cycles are
complete. Its function and registers are described in doc/sequencer.rst, and the real-number model of the nulling
in doc/model.rst.

Block diagram
-------------

::

                      +---------------+  o1  +-------------+
   inp ---+---------->| az_core       |----->| az_output   |-------> out
   inn ---|---+------>| NMOS primary  |      | CS, Cc, Rz  |
          |   |       | PMOS aux pair |<-----+-------------+
          |   |       | Cm, Cm', S3   |<-- vhold
          |   |       +-------^-------+
          |   |               | nout
          |   |       +-------+-------+
          |   |       | az_null       |<-- cn, cnr
          |   |       +-------^-------+
          |   |               | nip
          |   |       +-------+-------+
          +---+------>| az_switches   |<-- vhold, nout
                      | S1, S2, Cn    |
                      +---------------+
   clk, en --> az_clockgen --> p1 p1b p2 p2b (to every switch)
   clip, arm -> az_clockgen: p2 held low while both are high, until a phase A with either low
   preset ---> hold nodes tied to vhold, its filter bypassed, until the loops start
   ibias ----> az_bias ------> vbp vbpc vbn vbnc vhold (to every stage)
   o1 -------> az_clip ------> clip (out at either rail)

============ =====================================================================================================
Block        Function
============ =====================================================================================================
az_core      primary NMOS pair, PMOS auxiliary pair on Cm and Cm', folded cascode, S3 and S3', drawn in Magic
az_output    common-source output stage with Miller capacitor and zero resistor
az_null      null amplifier with its own auxiliary pair on Cn and Cn'
az_switches  S1 at the null input with half-size dummies, S2 and S2', Cn and Cn', the preset switches
az_clockgen  non-overlapping phases p1 and p2 and their complements from clk and en, and the latch that freezes p2
az_clip      two comparators on the output stage's drive o1 that raise clip while out is clipped at either rail
az_bias      vbp, vbpc, vbn and vbnc from ibias, and vhold from a stack of its own through a filter for the dummies
az_gain      the gain-of-100 network of the channel, outside the amplifier
============ =====================================================================================================

Ports
-----

======  =========  ============================================================================================
Port    Direction  Function
======  =========  ============================================================================================
vdd     supply     1.7 to 1.9 V
vss     supply     ground
inp     input      non-inverting input, common mode 0.9 V
inn     input      inverting input
out     output     drives 10 pF in parallel with 10 kOhm returned to the channel's mid-supply reference
ibias   input      10 uA bias reference current, sunk from the pin
clk     input      50 kHz nulling clock, CMOS levels, phase A while high
en      input      high lets the phases run; low holds both loops with every hold switch open
preset  input      high from power-up until the loops start: the four hold nodes are tied to vhold, whose filter is bypassed
clip    output     high while out is clipped at either rail, a CMOS level
arm     input      high lets a clip freeze the phase-B loop; low at reset and after a timeout
======  =========  ============================================================================================

en and preset come from az_sequencer, whose ports are clk, rst_n, hold, clip, preset, en, ready and arm. en may
change only at a rising edge of clk, and preset must be low before en rises.

Operating conditions
--------------------

==========================  =========  =========  =========  ============================================
Condition                   Min        Typ        Max        Note
==========================  =========  =========  =========  ============================================
Supply vdd                  1.7 V      1.8 V      1.9 V
Temperature                 -40 C      27 C       85 C
Input common mode                      0.9 V                 the channel's mid-supply reference
Bias current into ibias                10 uA                 20 MOhm source in the benches
Clock frequency                        50 kHz                50% duty cycle, CMOS levels
Load                                   10 pF                 in parallel with 10 kOhm, to the reference
Bridge source resistance               5 kOhm
Closed-loop gain                       100                   non-inverting, az_gain
==========================  =========  =========  =========  ============================================

The corners of the tables are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, resistors and capacitors high) and ff_hot
(1.9 V, 85 C, resistors and capacitors low).

Electrical characteristics
--------------------------

The figures come from `signoff run signoff/az_opamp.toml` in the last `.ci/run`, in a clean clone.
az_core is simulated drawn and extracted with its capacitance, and the other blocks from their schematics. Min and
Max are taken over the three corners, and over the five fixed-seed mismatch samples of each corner where a row has
samples. Typ is tt, or the mean of the magnitudes of its five samples. The channel is the gain of 100 with a
5 kOhm bridge source and a load of 10 pF in parallel with 10 kOhm. The follower is fed from the same 5 kOhm
bridge into the same load, and its loop gain is taken by double injection at the junction of out and inn, so that
inn's input capacitance stays on out, in the hold state, in phase A and in phase B; each figure is the least of the
three states. The least bandwidth is in phase B at every corner, and the least margin in hold and phase A at tt
and ss_cold and in phase B at ff_hot.

=======================================================  ==========  ==========  ==========  ==============
Parameter                                                Min         Typ         Max         Limit
=======================================================  ==========  ==========  ==========  ==============
Input offset after 50 cycles, five samples a corner      0.61 uV     0.97 uV     1.21 uV     100 uV max
Input offset with no mismatch sample, signed             -0.068 uV   +0.094 uV   +0.116 uV   +-1 uV
Channel error, 5 mV bridge signal, with az_sequencer     0.069 uV    0.089 uV    0.107 uV    100 uV max
Open-loop DC gain, null loop held, 10 kOhm               111.4 dB    116.1 dB    119.6 dB    85 dB min
Unity-gain bandwidth, follower, worst state              5.76 MHz    6.38 MHz    8.14 MHz    4 MHz min
Phase margin, same follower, worst state                 66.4 deg    73.9 deg    77.0 deg    55 deg min
Input-referred noise at 10 kHz, estimate (nV/rtHz)       34.6        41.1        50.4        60 max
Supply current, clock running                                        0.413 mA                1.1 mA max
Phase margin of the null amplifier's own loop            89.5 deg    89.6 deg    89.7 deg    55 deg min
Overshoot while nulling 10 mV                            0%          0%          0%          10% max
Model against transistors, residual from 10 mV           0.91 uV     1.63 uV     1.88 uV     30 uV max
=======================================================  ==========  ==========  ==========  ==============

The five samples of each corner lie between +0.61 and +1.21 uV after nulling. The transistors leave 14.9, 14.2 and
14.7 uV after nulling an injected 10 mV at tt, ss_cold and ff_hot, because the null output must then hold Cm about
50 mV from vhold, and the model leaves 13.3, 13.3 and 12.9 uV. The project holds the follower to a budget of
5 MHz and 60 deg at every corner, which leaves room for the wiring of the blocks still to be drawn. At ss, 1.7 V
and 85 C with resistors and capacitors high the follower keeps 5.64 MHz (phase B) and 79.6 deg (hold and phase
A), at ff, 1.7 V and 85 C with resistors and capacitors low 5.68 MHz and 65.9 deg (both phase B), and at ff,
1.9 V and -40 C with resistors and capacitors low 7.39 MHz (phase B) and 67.7 deg (hold and phase A) (project
rows at those crossings, same run, 5 kOhm bridge source). In the drawn core p2 couples 0.019 fF into nout and preset
none, and each clock line sees cm and cmr within 0.0021 fF (coupling rows of signoff/az_core.toml).

Ripple, start-up and nulling
----------------------------

The rows below are the project's own, from the same run. The channel figures come from the function bench with
the 5 mV bridge signal and az_sequencer, the offset figures from the offset bench over its five samples, and the
overload figures from the overload bench.

=======================================================  ==========  ==========  ==========  ==============
Parameter                                                Min         Typ         Max         Limit
=======================================================  ==========  ==========  ==========  ==============
Channel ripple over the last period, input-referred      0.70 uV     0.81 uV     0.81 uV     20 uV max
Difference of the two phase means, channel               0.00 uV     0.00 uV     0.02 uV     5 uV max
Offset ripple over the last period                       0.76 uV     0.99 uV     1.09 uV     20 uV max
Difference of the two phase means, offset bench          0.01 uV     0.11 uV     0.23 uV     5 uV max
Largest dip of vhold from the first phase on             0.07 mV     0.07 mV     0.07 mV     20 mV max
First period within 10 uV of the final error             1           1           1           20 max
Shortest phase pulse                                     9.87 us     9.90 us     9.92 us     9.5 us min
p1 and p2 pulses in the 50 nulling cycles                50          50          50          exactly 50
en from az_sequencer (us)                                110.004     110.004     110.004     110 to 110.05
ready from az_sequencer (us)                             1110.0      1110.0      1110.0      1110 to 1110.05
Decay of the phase-A loop a phase                        0.448       0.497       0.515       0.6 max
Decay of the phase-B loop a phase                        0.476       0.542       0.602       0.6 max, unmet
Periods to recover, five periods at the upper rail       4           4 to 5      6           10 max
Periods to recover, five periods at the lower rail       6           7           7           10 max
Frozen phases B at the full-scale signal, either rail    0           0           0           none
Offset after 50 cycles from 15 mV injected, sequenced                28.9 uV                 100 uV max
Rise of arm after the first fall of clip, same run                   76.8 us                 0 min
=======================================================  ==========  ==========  ==========  ==============

The decays are those that the convergence command measures for a 1 mV step, in phase B from the loop settled on
the 10 mV injected. The phase-B loop is slower than the budget at ss_cold, where alpha_m Cm is largest and the
auxiliary pair of the core compresses, and four recorded attempts have not brought it to 0.6 without taking
another row past its line. The channel still reaches its final error within 10 uV from the first period at every
corner.

Overload
--------

While out is clipped the gain network no longer closes the main loop, and every phase B would wind Cm away from
its nulled level. az_clip raises clip while the output stage's drive o1 shows out at either rail: at the upper
rail a finger of the output NMOS carries under about 5% of the output source's current, at the lower rail o1
rises to the first stage's saturated level. While arm and clip are both high, az_clockgen holds S3 open at once
(p2m low), so the phase B in progress ends early and later ones are skipped, and Cm keeps its correction. Phase A
runs on. The freeze is latched until a phase A during which clip or arm is low.

In a frozen phase B the null amplifier still takes its input from inp, and its unloaded output runs to one of
its levels within about half a microsecond. az_clip reads that level (null_up), and az_clockgen samples at the end
of the phase whether the null amplifier pulls out away from the rail that clip reports. If it does, the hold
itself keeps out clipped, for example after a step that wound Cm before the freeze acted, and the next phase B
runs with S3 closed to unwind it; otherwise the overdrive is real and the next phase B stays frozen.

az_sequencer raises arm once it has seen clip low at two successive rising clock edges after reset, so a large
offset that clips the output at start-up is nulled before the freeze can act, keeps arm through holds, and drops
it after 64 successive clipped edges, from where the loops null as without the freeze until clip has been low at
two edges again.

In the overload benches the bridge steps from zero to the full-scale signal (7 mV, or -8 mV towards the lower
rail, the largest signals of the 1% swing at every corner and crossing) 3 us into the phase B of the sixth nulling
period, then to 30 mV (or -30 mV) 3 us into the phase B of the 21st for five periods, and back to full scale. The
figures of the table above come from the same run, the upper rail on the five mismatch samples of each corner.
Before the freeze acted the null amplifier wound V(cm) - V(cmr) by 0.3 to 1.8 mV at the upper rail and -1.6 to
-2.3 mV at the lower one, and no phase B was frozen while the full-scale signal was held. At the three corners the
levels of out at which clip rises and falls lie 5.7 to 40.2 mV beyond the edges of the 1% swing and 5.3 to 9.4 mV
inside the clipped output (swing bench, same run).

.. figure:: overload.png

   out, clip, p2m and V(cm) - V(cmr) through five periods of 30 mV at the upper rail at tt, nominal (overload
   bench, core extracted, Gear integration, make plots).

Noise estimate
--------------

ngspice has no periodic noise analysis, so the noise figure is an estimate. The noise bench adds, in power, the
main path's input-referred noise at 10 kHz from .noise with both loops held (vn_main) to two sampled terms. Each
sampled term starts from the null path's noise on the held difference that its auxiliary pair sees, V(cn) -
V(cnr) in phase A and V(cm) - V(cmr) in phase B, with S1 conducting and vhold from az_bias. It is referred to
the null amplifier's input by a source between S1 and the null amplifier, taken at its white floor over 10 kHz
to 1 MHz (vn_held_a, vn_held_b), and folded into the signal band by the noise bandwidth of its nulling loop over
the clock rate, NBW_A for the phase-A loop through Cn and NBW_B for the phase-B loop through Cm. The densities
at 10 kHz also carry the flicker of the null amplifier and, in phase B, the main path's own noise, and are
listed for reference. The terms below come from the same run (noise bench, core extracted).

==========================  ==========  ==========  ==========  ==========
Term                        tt          ss_cold     ff_hot      Unit
==========================  ==========  ==========  ==========  ==========
vn_main                     26.3        23.3        29.2        nV/rtHz
vn_held_a, floor            25.5        20.7        31.2        nV/rtHz
vn_held_b, floor            26.1        21.3        31.8        nV/rtHz
vn_held_a at 10 kHz         35.3        30.3        41.1        nV/rtHz
vn_held_b at 10 kHz         43.7        37.9        50.1        nV/rtHz
noise factor K              1.50        1.51        1.63
NBW_A                       17.3        16.5        19.7        kHz
NBW_B                       20.4        20.4        22.8        kHz
sampled term, phase A       21.2        16.8        27.7        nV/rtHz
sampled term, phase B       23.5        19.2        30.4        nV/rtHz
total at 10 kHz             41.1        34.6        50.4        nV/rtHz
==========================  ==========  ==========  ==========  ==========

The project holds the estimate to 51 nV/rtHz, 15% under the limit, and both sampled terms together to 43
nV/rtHz. The five crossings of make crossings give 36.8 to 49.4 nV/rtHz (noise of crossings.toml, core extracted).

Offset distribution
-------------------

Outside CI, `make mismatch` runs the offset bench on 30 fixed-seed mismatch samples at each corner with the core
extracted, and takes the raw offset of each sample from the same run before nulling, while preset holds both
auxiliary pairs balanced. The table comes from its last run, on the design of the tables above, whose first five
samples are those of the sign-off run.

=============  ==========  ==========  ==========  ==========  ==========  ==========
Corner         Nulled      Nulled      Nulled      Raw         Raw         Raw
               mean        sigma       worst       mean        sigma       worst
=============  ==========  ==========  ==========  ==========  ==========  ==========
tt             0.23 uV     1.15 uV     -2.28 uV    80 uV       391 uV      860 uV
ss_cold        0.22 uV     0.99 uV     -1.95 uV    78 uV       381 uV      836 uV
ff_hot         0.07 uV     1.24 uV     -2.63 uV    81 uV       409 uV      902 uV
=============  ==========  ==========  ==========  ==========  ==========  ==========

Nulling takes the sigma of the offset from about 390 uV to about 1.1 uV, with its mean within 0.25 uV of zero.
Tightening reltol tenfold moves the offset with no mismatch sample by 0.0095 uV at most (make tolerance), so the
figures of this table are resolved to about 0.01 uV.

Optimum ratios
--------------

The residual of the nulling follows section II of the reference paper as (a Vos,m + Vos,n)/A'_n + dVcn/alpha_n +
dVcm/(a alpha_n), with a = alpha_m/alpha_n and A'_n = A_n/alpha_n. `make ratio` takes every term from the block
benches (core extracted, raw offsets as three sigma of ten fixed-seed samples).

===============================  ==========  ==========  ==========
Term                             tt          ss_cold     ff_hot
===============================  ==========  ==========  ==========
alpha_m                          5.16        5.46        4.57
alpha_n                          8.32        9.21        7.16
null gain A_n at vhold           81.6 dB     83.6 dB     79.4 dB
(a Vos,m + Vos,n)/A'_n           1.20 uV     0.99 uV     1.43 uV
dVcn/alpha_n                     0.12 uV     0.06 uV     0.22 uV
dVcm/(a alpha_n)                 0.14 uV     0.07 uV     0.25 uV
predicted residual, chosen       1.46 uV     1.13 uV     1.91 uV
optimum alpha_m                  2.60        2.18        2.85
optimum alpha_n                  3.58        3.14        3.82
predicted residual, optimum      1.11 uV     0.73 uV     1.64 uV
three sigma of make mismatch     3.4 uV      3.0 uV      3.7 uV
===============================  ==========  ==========  ==========

The chosen ratios leave the optimum because an alpha_n near 3.5 would raise the sampled noise of phase A by about
1.5 times and take the noise estimate past its budget, and an alpha_m near 2.5 would need an auxiliary pair about
twice as strong, against an auxiliary headroom of 4.9 mV at ss_cold. The optimum would gain 0.4 uV at most.

Sign-off and planted faults
---------------------------

`signoff run` checks the amplifier (signoff/az_opamp.toml) at every corner, and the drawn core
(signoff/az_core.toml) for DRC, LVS and a block bench of the core alone. Each run also applies its planted faults
to a copy of the design and must see the named check fail. The run of signoff/az_core.toml ends in SIGNOFF PASS,
and that of signoff/az_opamp.toml in SIGNOFF OPEN, because the decay of the phase-B loop fails, and it is listed
in signoff/pending.

=====================  ===========================================================  =========================
Fault                  Change                                                       Caught by
=====================  ===========================================================  =========================
null_aux_polarity      the gates of the null amplifier's auxiliary pair swapped     row null_pm
main_aux_tail          the core's auxiliary tail M14 at W=2.9, nf=1 in the          row model_agreement
                       schematic and the drawing, so alpha_m rises about fourfold
en_falling_edge        en registered on the falling clk edge in az_sequencer        row logic_bench
arm_at_reset           arm raised at the first edge after reset in az_sequencer,    rows logic_bench and
                       without the clip-low samples                                 clipped_start_arm
core_dummy_drain_via   the via from the drain of S3' to its vhold strap left out    LVS of az_core
=====================  ===========================================================  =========================

Typical curves
--------------

The curves come from `make plots` (signoff sim of signoff/az_opamp.toml, core extracted, the other blocks
schematic, Gear integration) and `make plot`, outside CI, on the design of the tables above.

.. figure:: follower_loop.png

   Loop gain and phase of the unity-gain follower in phase B, fed from the 5 kOhm bridge into 10 pF and 10 kOhm,
   at tt, ss_cold and ff_hot (follower bench, double injection at out and inn).

.. figure:: convergence.png

   Offset per clock period while nulling 10 mV injected in series with the main input at tt, on the transistors
   and on the real-number model with parameters from the same corner (convergence command).

.. figure:: main_noise.png

   Input-referred noise of the main path in the gain-of-100 channel with both loops held at tt, with the terms of
   the noise estimate at 10 kHz (noise bench).

.. figure:: last_period.png

   Input-referred error of the channel and the phases p1 and p2 over the last clock period at tt, nominal, with no
   signal (offset bench with no mismatch sample).

.. figure:: offset_histogram.png

   Offset after nulling and raw offset before nulling of the same 30 fixed-seed mismatch samples at each corner
   (make mismatch).

.. figure:: az_core_layout.png

   The drawn core az_core (573.5 x 353.7 um): the array of 112 hold units with its dummy ring in the south, the
   switches, the auxiliary pair, the primary pair and the folded cascode to the north (make plot).

Application notes
-----------------

The reference of the gain network and of the load must be the channel's own mid-supply reference, because 50 uA
of load current through 2 Ohm of common return already shifts the output by 100 uV input-referred (a hand
calculation). The hold capacitors are in the core, so no external part is needed. After the reset is released,
preset falls at the fifth rising clock edge and nulling starts at the sixth (en at 110.004 us in the function
bench of the last .ci/run). The channel is within 10 uV of its final error from the first period, and ready rises
after 50 nulling cycles (same run). A hold stops the phases after a whole phase B and resumes with phase A, so the
stored corrections are kept (hold_resume in make blocks, schematic, with the sequencer in d_cosim). After an
overload of the output the frozen phase-B loop keeps the nulled offset, and the channel is back within 10 uV of
its earlier error 4 to 7 periods after the overdrive (overload benches, same run), or 4 to 6 periods after forty
clipped periods (make overload, core extracted). A reset of az_sequencer restarts it from preset as at power-up, which was not
run after an overload.
