Sequencer
=========

az_sequencer (rtl/az_sequencer.sv) starts and pauses the nulling of the amplifier. It is synthesisable
SystemVerilog clocked by the 50 kHz nulling clock clk, and every output comes straight from a flip-flop with an
asynchronous reset, so no output can glitch. After reset it holds preset high while vhold settles with the hold
nodes on it, then raises en at a rising edge so that nulling starts with phase A, and raises ready once 50 nulling
cycles are complete. A nulling cycle is one phase A and one phase B, completed by the rising edge that ends phase B.
It also drives arm, which lets the amplifier's clip detector freeze the phase-B loop while the output is clipped.
arm rises only once the output has been seen inside its clip levels, because a large offset clips the output at
power-up and the first phases B must null it.

Ports
-----

========  =========  ==========================================================================================
Port      Direction  Function
========  =========  ==========================================================================================
clk       input      nulling clock, phase A while high
rst_n     input      asynchronous reset from the power-on reset, active low
hold      input      from chip control, asynchronous to clk; high pauses nulling and the cycle count
clip      input      from the amplifier's clip detector, asynchronous to clk; high while out is clipped
preset    output     high in reset and until the fifth rising edge after rst_n is released
en        output     high while the phases run; moves only just after a rising edge of clk
ready     output     high from the rising edge that completes the 50th nulling cycle until the next reset
arm       output     high lets a clip freeze the phase-B loop; moves only just after a rising edge of clk
========  =========  ==========================================================================================

The module header and the transistor-level subcircuit build/logic/az_sequencer.spice have the ports in the order
clk rst_n hold clip preset en ready arm, the subcircuit with vdd vss first.

Synchronisers and latency
-------------------------

rst_n is asserted asynchronously and released through a two-stage reset synchroniser, so every other register
leaves reset just after the second rising edge after rst_n rises. preset then counts three more edges. With rst_n
released before the first rising edge this puts the fall of preset at the fifth rising edge and the rise of en
at the sixth, which is 90 us and 110 us in the analog benches, where the first rising edge is at 10 us.

hold passes through a two-stage synchroniser, and en follows the second stage at the next edge. en therefore
falls at the third rising edge after hold rises and rises again at the third rising edge after hold falls, 40 to
60 us later. A pulse on hold that spans no rising edge has no effect. Because en moves only at a rising edge, a
hold always follows a complete phase B and nulling resumes with phase A. If hold is still high when preset falls,
en waits for it in the same way.

The cycle count advances at each rising edge that ends a clock period in which en was high, so a hold pauses it
by exactly the periods in which en was low. ready then stays high until the next reset, through later holds.

Arming of the freeze
--------------------

clip passes through a two-stage synchroniser like hold, so the sequencer acts at each rising edge on clip as it
was at the rising edge two before. Both stages are reset high. A reset value of low would count as two clip-low
samples and arm the sequencer at the fourth rising edge after rst_n is released, before clip itself has been
sampled.

arm is low at reset and rises at the rising edge at which the sequencer has sampled clip low at two successive
edges. With clip low from power-up this is the sixth rising edge, the same as en. It then stays high through
holds, because the freeze acts on p2 alone and p2 is low in a hold anyway. arm falls only at reset and at a
timeout, the edge at which the sequencer has sampled clip high at 64 successive edges while armed, and after a
timeout it rises again after two successive clip-low samples as after reset. A single clip-low sample restarts
the count of 64. A clip moves neither preset, en nor ready.

The timeout lies beyond the 40 periods of the longest overdrive that the overload rows name, and it bounds the
droop of a frozen Cm to 128 uV input-referred at ff_hot. After a timeout the loops wind Cm for as long as the
overdrive lasts, as they did before the freeze existed. An overdrive that starts in the first periods after
power-up or reset, before the first clip-low samples, is not frozen either.

Registers
---------

=============  =====  ==============  =============================================================
Register       Bits   Reset value     Content
=============  =====  ==============  =============================================================
reset_meta_n   1      0 (by rst_n)    first stage of the reset synchroniser
reset_n        1      0 (by rst_n)    internal reset, released at the second rising edge
hold_meta      1      0               first stage of the hold synchroniser
hold_sync      1      0               hold in the clock domain
preset_count   2      0               rising edges counted after reset_n
preset         1      1               preset output
en             1      0               en output
cycle_count    6      0               completed nulling cycles, stops at 50
ready          1      0               ready output
clip_meta      1      1               first stage of the clip synchroniser
clip_sync      1      1               clip in the clock domain
clear_count    2      0               successive clip-low samples while arm is low
clip_count     6      0               successive clip-high samples while arm is high
arm            1      0               arm output
=============  =====  ==============  =============================================================

Constraints and flow
--------------------

scripts/flow.tcl runs the stock OpenROAD flow on sky130hd out of tree into build/flow with flow/config.mk and
flow/az_sequencer.sdc, then writes the routed netlist at transistor level with write_cdl against the platform's
cell masters. Escaped names such as ``cycle_count\[0\]$_DFFE_PN0P_`` are replaced by plain ones
(``cycle_count_0___DFFE_PN0P_``), because ngspice reads a dollar sign after a blank as the start of a comment,
and every instance is checked against the port count of its cell in the kit's cell SPICE. `make logic` runs it.

The clock has a 20 us period and 0.25 ns of uncertainty. Every output must settle within 50 ns of the rising edge
(an output delay of the period less 50 ns), because az_clockgen takes en in the dead time after that same edge,
and the dead time is at least 74 ns. arm has the same window, so that the freeze latch sees its new level before
the phase A that follows the edge. rst_n, hold and clip end on synchronisers, and their input delays of 0 to
2 us only bound the wiring. Inputs are driven by sky130_fd_sc_hd__buf_2 and outputs carry 50 fF. The flow
repairs both the slow (ss, 100 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) corner with a hold margin of 0.1 ns,
and a derate of 0.95 early and 1.05 late applies throughout.

Verification
------------

The logic bench (scripts/logic.tcl) runs the testbench tb/az_sequencer_tb.sv in Icarus around the amplifier's
real-number model with the typical parameter file, once on the RTL and once on the routed gates (6_final.v with
the kit's functional cell models and unit delays). The sequencer's clip comes from the model's clip, and the
model's arm from the sequencer. Fourteen runs share the clock, each with 10 mV injected unless the table says
otherwise, so that the output is clipped at power-up until the first phases B have nulled the offset.

================  =================================================================================================
Run               Content
================  =================================================================================================
plain             start from power-up, with the timing of the analog benches
held              a hold during nulling, then a second reset between clock edges
start             hold already high when preset falls, then a pulse between edges and one across an edge
overdriven_start  a 30 mV bridge signal from power-up until the middle of the 16th period: arm stays low
                  and the model must still reach ready within 100 uV
overdrive         30 mV for five periods after ready: five phases B frozen, Cm unchanged, and the offset back
                  within 10 uV of its level before
after_hold        -30 mV for five periods from the first phase A after a hold: the same checks at the low rail
clip_in_hold      30 mV for two periods inside a hold: preset, en and ready as without it, Cm unchanged
timeout           30 mV for 70 periods: arm falls at the 64th clipped sample, 66 phases B frozen, arm rises
                  again two samples after the output is back, and the offset recovers within 20 periods
reset_frozen      rst_n asserted in the third frozen period: arm falls with it, no phase B is frozen after the
                  reset, and the model reaches ready a second time
small_offset      1 mV injected, so the output is never clipped: arm rises at the sixth edge
preset_clip       1 mV injected and -30 mV on the third and fourth edges, inside preset: arm rises at the eighth
interrupted       two overdrives of 40 periods two periods apart: no timeout, 80 phases B frozen
wound_step        a step from 0 to 8.4 mV 3 us into a phase B, with 3 mV wound onto Cm: that phase B frozen, the
                  next eight unwinding, no timeout, and the offset within 10 uV of its level before the step in
                  the 12th period after it
wound_step_low    a step to -8.73 mV with -3 mV wound onto Cm: the same checks, with seven phases B unwinding
================  =================================================================================================

The two wound runs place the settled output 3.3 mV below release_high and 3.7 mV above release_low of the
typical parameter file (1.742 and 0.029 V). The model does not settle the channel after a step, so the
testbench adds to the model's Cm, at the step, the wind that the transistors put on it while out approaches the
rail, 3 mV or 0.59 mV input-referred (2 to 4 mV in the transistors). This takes out past the trip level and
the freeze sets inside the phase B. The null amplifier then pulls out off the rail, so the next phases B unwind
Cm until clip falls and a phase A releases the freeze (Real-number model of the nulling, Equations). Without
the unwinding the freeze would hold Cm wound until the timeout.

Each run checks, in the middle of every phase, preset, en, ready and arm against the timing above, where arm
is checked against the sequence of the model's clip at each rising edge. It checks that no output moves except
within 50 ns after a rising edge or at reset, that every output is at its reset level 10 ns after rst_n falls
between edges, that en first rises at the edge after preset falls, that ready rises exactly at the 50th
completed cycle, and that the model's offset is below 100 uV at that edge after starting above half the injected
offset. At each rise of arm it checks the two clip-low samples behind it, and at each fall without a reset the
64 clip-high ones. At the end of the run it compares the count of rises of arm, of timeouts, of the phases B
that the model froze with en high and of those that it unwound against the run's own figures. Every failed
check prints a line that starts with FAIL, and the bench prints ``failures = N``, the count of failed checks.

The reset test tb/az_sequencer_reset_tb.sv holds rst_n low with the clock stopped and hold and clip unknown,
starts the clock, releases reset, and later resets again between edges. It samples the four outputs in every
phase and after every change, and prints ``unknown_outputs = N``, the number of outputs found unknown at any
sample. It runs on the RTL and on the routed gates.

Two planted faults must be caught by the logic bench. tests/faults/en_falling_edge.patch registers en on the
falling edge. tests/faults/arm_at_reset.patch raises arm at the first edge after the reset synchroniser releases
the sequencer, without the clip-low samples, and the fault's build step reruns the flow so that the routed gates
carry it too. With the 10 mV offset clipping the output at power-up, the model then freezes the first phase B
and unwinds the clip in the phases B after it. The offset is still nulled, and the fault is caught by the
checks of arm and by the counts of frozen and unwinding phases B. It gives 370 failed checks on the RTL alone
and 740 with the gates rebuilt (scripts/logic.tcl on a patched copy, before and after make logic).

The flow bench (scripts/timing.tcl) loads one corner at a time in OpenROAD with the routed database, its SPEF and
its constraints, and prints the worst setup and hold slack at the slow and fast corners, and the violations left
by the detailed router, which its log and its metrics must agree on.

Results
-------

All figures come from the commands named, on this commit.

==========================================  ========================  ==================================
Figure                                      Value                     Command
==========================================  ========================  ==================================
setup slack, slow corner                    46.86 ns                  tclsh scripts/timing.tcl
hold slack, slow corner                     0.84 ns                   tclsh scripts/timing.tcl
setup slack, fast corner                    48.73 ns                  tclsh scripts/timing.tcl
hold slack, fast corner                     0.100 ns                  tclsh scripts/timing.tcl
detailed-routing violations                 0                         tclsh scripts/timing.tcl
failed checks, RTL and gates                0                         tclsh scripts/logic.tcl
unknown outputs, RTL and gates              0                         tclsh scripts/logic.tcl
model offset at ready, 10 mV injected       17.1 uV                   tclsh scripts/logic.tcl (model)
==========================================  ========================  ==================================

The setup slack is that of the 50 ns output window. Synthesis gives 76 cells with 26 flip-flops (1060 um2), and
the routed block holds 157 instances, of which 46 are tap cells, 25 are hold buffers added by timing repair and
3 are clock buffers. The flow took 69 s of wall time with NUM_CORES=2 (make logic). The model's offset at ready
was 17.1 uV before the clip levels were added to it as well, with the same parameter file.

Transistor level
----------------

tb/az_sequencer_cells.spice runs build/logic/az_sequencer.spice with the kit's cell SPICE and the typical
models from a supply ramp, with rst_n from a slow power-on ramp, clk driven through 1 kOhm and clip held low
through 1 kOhm. `make sequencer-cells` runs it outside CI. It first runs eight periods of the 50 kHz clock, then
runs again with a 2 us period through the 56th edge, where ready rises, to keep the run short.

==============================================  ====================================================
Figure                                          Value
==============================================  ====================================================
preset falls                                    90.0014 us, 0.90 ns after the fifth rising edge
en rises                                        110.0015 us, 1.0 ns after the sixth rising edge
arm rises                                       110.0016 us, 1.1 ns after the sixth rising edge
preset in reset, lowest                         1.80 V
en, ready and arm before their edges, highest   under 0.2 uV
ready rises (2 us clock)                        120.0015 us, 1.0 ns after the 56th rising edge
==============================================  ====================================================

Both runs took 7 min 4 s of wall time on one thread. en stays at 1.80 V from its rise to the end of the
second run.

The deck needs trtol=1 as well as reltol=1e-4. With the default trtol the solver accepted steps of about 0.5 ns
at a clock edge in which a flip-flop's output fell with no clock at its pin, and the count missed or lost
cycles: ready rose at the 48th edge at reltol 1e-3 with a 20 ns print step, and the count went wrong at the
32nd edge at reltol 1e-4. Gear integration, the sparse solver in place of KLU, and breakpoints every 25 ps
through 2.5 ns after each edge did not help. Any whole-amplifier bench that includes the sequencer at
transistor level needs the same setting.
