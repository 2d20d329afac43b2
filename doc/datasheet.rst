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
preset  input      high from power-up until the loops start: the four hold nodes are tied to vhold
======  =========  ============================================================================================

en and preset come from az_sequencer, whose ports are clk, rst_n, hold, preset, en and ready. en may change only
at a rising edge of clk, and preset must be low before en rises.

Electrical characteristics
--------------------------

The figures come from the `.ci/run` of the commit that brought the drawn core. az_core is simulated drawn and
extracted, and the other blocks from their schematics. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C,
resistors and capacitors high) and ff_hot (1.9 V, 85 C, resistors and capacitors low). The channel is the gain of
100 with a 5 kOhm bridge source and a load of 10 pF in parallel with 10 kOhm.

==========================================================  ===========  ================  ================  ================
Parameter                                                   Limit        tt                ss_cold           ff_hot
==========================================================  ===========  ================  ================  ================
Input offset after 50 cycles, five mismatch samples         100 uV max   3.9 to 6.2 uV     3.4 to 6.0 uV     4.1 to 6.5 uV
Channel error, 5 mV bridge signal, with az_sequencer        100 uV max   4.0 uV            3.5 uV            4.3 uV
Open-loop DC gain, null loop held, 10 kOhm                  85 dB min    118.0 dB          121.6 dB          113.0 dB
Unity-gain bandwidth, follower, 10 pF and 10 kOhm           4 MHz min    7.51 MHz          8.98 MHz          6.97 MHz
Phase margin, same follower                                 55 deg min   65.9 deg          72.3 deg          58.0 deg
Input-referred noise at 10 kHz (estimate)                   60 nV/rtHz   46.5 nV/rtHz      38.0 nV/rtHz      58.0 nV/rtHz
Supply current, clock running                               1.1 mA max   0.409 mA
Phase margin of the null amplifier's own loop               55 deg min   89.6 deg          89.6 deg          89.6 deg
Overshoot while nulling 10 mV                               10% max      0%                0%                0%
Model against transistors, residual from 10 mV              30 uV max    3.7 uV            3.1 uV            3.8 uV
Output ripple over the last period, input-referred          20 uV max    1.21 uV           0.98 uV           1.53 uV
Difference of the two phase means                           5 uV max     0.70 uV           0.56 uV           0.98 uV
Largest dip of vhold from the first phase on                20 mV max    0.12 mV           0.08 mV           0.13 mV
First period within 10 uV of the final error                20 max       3                 3                 3
Shortest phase pulse                                        9.5 us min   9.90 us           9.88 us           9.92 us
==========================================================  ===========  ================  ================  ================

At ss, 1.7 V and 85 C with resistors and capacitors high the follower keeps 6.03 MHz and 72.4 deg. The transistors
leave 17.7, 17.4 and 17.5 uV after nulling an injected 10 mV at tt, ss_cold and ff_hot, because the null output
must hold Cm about 50 mV from vhold, and the model leaves 14.0, 14.3 and 13.7 uV. The rows to 20 and 5 uV and those
on the vhold dip, the settling period and the pulses are the project's own.

Typical curves
--------------

.. figure:: follower_loop.png

   Loop gain and phase of the unity-gain follower into 10 pF and 10 kOhm at tt, drawn core extracted
   (make plots).

.. figure:: convergence.png

   Offset per clock period while nulling 10 mV injected in series with the main input at tt, on the transistors
   with the drawn core extracted and on the real-number model with parameters from the same corner
   (make plots).

.. figure:: main_noise.png

   Input-referred noise of the main path in the gain-of-100 channel with both loops held at tt, drawn core
   extracted (make plots). The sampled noise of the null path adds a white term that the table includes.

.. figure:: az_core_layout.png

   The drawn core az_core (573.5 x 364.5 um): the array of 112 hold units with its dummy ring in the south, the
   switches, the auxiliary pair, the primary pair and the folded cascode to the north (make plot).

Application notes
-----------------

The reference of the gain network and of the load must be the channel's own mid-supply reference, because 50 uA
of load current through 2 Ohm of common return already shifts the output by 100 uV input-referred. The hold
capacitors are in the core, so no external part is needed. After the reset is released, preset falls at the fifth
rising clock edge and nulling starts at the sixth. The channel is within 10 uV of its final error a few clock
periods later, and ready rises after 50 nulling cycles. A hold stops the phases after a whole phase B and resumes
with phase A, so the stored corrections are kept.

The noise figure is an estimate, because ngspice has no periodic noise analysis. It adds the main path's .noise
at 10 kHz to the null amplifier's white noise folded by the noise bandwidths of both nulling loops over the clock
rate.
