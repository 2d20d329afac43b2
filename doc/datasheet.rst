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

RESULTS_TABLE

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
