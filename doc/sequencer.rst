Sequencer
=========

az_sequencer (rtl/az_sequencer.sv) starts and pauses the nulling of the amplifier. It is synthesisable
SystemVerilog clocked by the 50 kHz nulling clock clk, and every output comes straight from a flip-flop with an
asynchronous reset, so no output can glitch. After reset it holds preset high while vhold settles with the hold
nodes on it, then raises en at a rising edge so that nulling starts with phase A, and raises ready once 50 nulling
cycles are complete. A nulling cycle is one phase A and one phase B, completed by the rising edge that ends phase B.

Ports
-----

========  =========  ==========================================================================================
Port      Direction  Function
========  =========  ==========================================================================================
clk       input      nulling clock, phase A while high
rst_n     input      asynchronous reset from the power-on reset, active low
hold      input      from chip control, asynchronous to clk; high pauses nulling and the cycle count
preset    output     high in reset and until the fifth rising edge after rst_n is released
en        output     high while the phases run; moves only just after a rising edge of clk
ready     output     high from the rising edge that completes the 50th nulling cycle until the next reset
========  =========  ==========================================================================================

The transistor-level subcircuit build/logic/az_sequencer.spice has the ports in the order
vdd vss clk rst_n hold preset en ready.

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
and the dead time is at least 74 ns. rst_n and hold end on synchronisers, and their input delays of 0 to 2 us only
bound the wiring. Inputs are driven by sky130_fd_sc_hd__buf_2 and outputs carry 50 fF. The flow repairs both the
slow (ss, 100 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) corner with a hold margin of 0.1 ns, and a derate of
0.95 early and 1.05 late applies throughout.

Verification
------------

The logic bench (scripts/logic.tcl) runs the testbench tb/az_sequencer_tb.sv in Icarus around the amplifier's
real-number model with the typical parameter file, once on the RTL and once on the routed gates (6_final.v with
the kit's functional cell models and unit delays). Three runs share the clock: a plain start, a hold during
nulling followed by a second reset between clock edges, and a hold that is already high when preset falls with
two short pulses later. Each run checks, in the middle of every phase, preset, en and ready against the timing
above, and it checks that no output moves except within 50 ns after a rising edge or at reset, that en first
rises at the edge after preset falls, that ready rises exactly at the 50th completed cycle, and that the model's
offset is below 100 uV at that edge after starting above 5 mV from the injected 10 mV. It prints
``failures = N``, the count of failed checks.

The reset test tb/az_sequencer_reset_tb.sv holds rst_n low with the clock stopped and hold unknown, starts the
clock, releases reset, and later resets again between edges. It samples the outputs in every phase and after
every change, and prints ``unknown_outputs = N``, the number of outputs found unknown at any sample. It runs on
the RTL and on the routed gates.

The planted fault tests/faults/en_falling_edge.patch registers en on the falling edge, which the logic bench must
catch.

The flow bench (scripts/timing.tcl) loads one corner at a time in OpenROAD with the routed database, its SPEF and
its constraints, and prints the worst setup and hold slack at the slow and fast corners, and the violations left
by the detailed router, which its log and its metrics must agree on.

Results
-------

All figures come from the commands named, on this commit.

==========================================  ========================  ==================================
Figure                                      Value                     Command
==========================================  ========================  ==================================
setup slack, slow corner                    46.93 ns                  signoff sim ... flow
hold slack, slow corner                     0.83 ns                   signoff sim ... flow
setup slack, fast corner                    48.76 ns                  signoff sim ... flow
hold slack, fast corner                     0.090 ns                  signoff sim ... flow
detailed-routing violations                 0                         signoff sim ... flow
failed checks, RTL and gates                0                         signoff sim ... logic
unknown outputs, RTL and gates              0                         signoff sim ... logic
model offset at ready, 10 mV injected       16.4 uV                   signoff sim ... logic (model)
==========================================  ========================  ==================================

The setup slack is that of the 50 ns output window. Synthesis gives 40 cells with 15 flip-flops (619 um2), and
the routed block holds 93 instances, of which 27 are tap cells, 23 are buffers added by timing repair and 4 are
clock buffers. The flow took 91 s of wall time with NUM_CORES=2.

Transistor level
----------------

tb/az_sequencer_cells.spice runs build/logic/az_sequencer.spice with the kit's cell SPICE and the typical
models from a supply ramp, with rst_n from a slow power-on ramp and clk driven through 1 kOhm. `make
sequencer-cells` runs it outside CI. It first runs eight periods of the 50 kHz clock, then runs again with a
2 us period through the 56th edge, where ready rises, to keep the run short.

==========================================  ====================================================
Figure                                      Value
==========================================  ====================================================
preset falls                                90.0014 us, 0.89 ns after the fifth rising edge
en rises                                    110.0015 us, 1.0 ns after the sixth rising edge
preset in reset, lowest                     1.80 V
en and ready before their edges, highest    under 0.2 uV
ready rises (2 us clock)                    120.0015 us, 1.0 ns after the 56th rising edge
==========================================  ====================================================

Two runs took 5 min 37 s and 7 min 28 s of wall time on one thread. en stays at 1.80 V from its rise to the
end of the second run.

The deck needs trtol=1 as well as reltol=1e-4. With the default trtol the solver accepted steps of about 0.5 ns
at a clock edge in which a flip-flop's output fell with no clock at its pin, and the count missed or lost
cycles: ready rose at the 48th edge at reltol 1e-3 with a 20 ns print step, and the count went wrong at the
32nd edge at reltol 1e-4. Gear integration, the sparse solver in place of KLU, and breakpoints every 25 ps
through 2.5 ns after each edge did not help. Any whole-amplifier bench that includes the sequencer at
transistor level needs the same setting.
