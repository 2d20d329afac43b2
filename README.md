# canal-zero

canal-zero is a continuous-time auto-zero operational amplifier on SkyWater SKY130 for the bridge channel of a
pressure sensor. It holds its input offset under 100 uV without trim in a non-inverting gain of 100, from 1.7 to
1.9 V and -40 to 85 C. The main path, a folded-cascode stage with an NMOS input pair followed by a
Miller-compensated common-source stage, runs unswitched. A null amplifier of the same kind nulls itself onto Cn
while the clock is high (phase A) and nulls the main path onto Cm while it is low (phase B), each through a PMOS
auxiliary pair at the hold level vhold. The technique follows the continuous-time auto-zero amplifier of
Dzahini and Ghazlane, "A very low offset voltage auto-zero stabilized CMOS operational amplifier", section II.

```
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
 preset ---> hold nodes tied to vhold until the loops start
 ibias ----> az_bias ------> vbp vbpc vbn vbnc vhold (to every stage)
```

## Results

Every figure below comes from the last `.ci/run` (`signoff run` of signoff/az_opamp.toml and
signoff/az_core.toml in a clean clone). az_core is simulated drawn and extracted with its capacitance, and the
other blocks from their schematics. Offsets are the range of five fixed-seed mismatch samples at each corner.
doc/datasheet.rst has the same figures with the curves, and the 30-sample distribution of `make mismatch`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| input offset after 50 cycles, gain of 100 | at most 100 uV (stretch 20 uV) | 3.9 to 6.2 uV | 3.4 to 6.0 uV | 4.1 to 6.5 uV |
| channel error with a 5 mV bridge signal, sequenced by az_sequencer | at most 100 uV | 4.0 uV | 3.5 uV | 4.3 uV |
| open-loop DC gain, null loop held, 10 kOhm | at least 85 dB | 118.0 dB | 121.6 dB | 113.0 dB |
| follower unity-gain bandwidth, 10 pF and 10 kOhm | at least 4 MHz | 7.51 MHz | 8.98 MHz | 6.97 MHz |
| follower phase margin | at least 55 deg | 65.9 deg | 72.3 deg | 58.0 deg |
| input-referred noise at 10 kHz (estimate) | at most 60 nV/rtHz | 46.5 | 38.0 | 58.0 |
| supply current, clock running | at most 1.1 mA at tt | 0.409 mA | | |
| phase margin of the null amplifier's own loop | at least 55 deg | 89.6 deg | 89.6 deg | 89.6 deg |
| overshoot while nulling an injected 10 mV | at most 10% | 0% | 0% | 0% |
| model against transistors, residual after 50 cycles from 10 mV | at most 30 uV | 3.7 uV | 3.1 uV | 3.8 uV |
| output ripple over the last period, input-referred | at most 20 uV (project row) | 1.21 uV | 0.98 uV | 1.53 uV |
| vhold dip from the first phase on | at most 20 mV (project row) | 0.12 mV | 0.08 mV | 0.13 mV |
| offset before nulling, preset high, same samples | within 5 mV (project row) | -81 to 720 uV | -75 to 701 uV | -93 to 751 uV |

The follower keeps 6.03 MHz and 72.4 deg at ss, 1.7 V and 85 C with res and cap high, a crossing that no locked
corner reaches. The noise figure is an estimate, because ngspice has no periodic noise analysis: it adds the main
path's .noise at 10 kHz to the null amplifier's sampled noise folded by the noise bandwidths of both nulling loops
over the clock rate. The sequencer's logic bench and reset test give no failed check and no unknown output, and
the routed sequencer has 46.9 ns of setup and 0.83 ns of hold slack at the slow corner and 48.8 ns and 0.090 ns at
the fast corner with a 5% derate, with no routing violation. The drawn core has no DRC error and matches its
schematic. `signoff run` ends in SIGNOFF PASS on signoff/az_core.toml and in SIGNOFF OPEN on
signoff/az_opamp.toml, whose one failing item is the project row nulling_decay_b, listed in signoff/pending: the
phase-B loop decays by 0.653 a phase at ss_cold against the 0.6 of the budget, after three recorded attempts
(doc/design_notes.rst). The list also holds the block row null_decay_4 of `make blocks` (0.616 at ss_cold,
schematic), the same budget for phase A after a 5 mV step.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | signal inputs, common mode 0.9 V |
| out | output | drives 10 pF in parallel with 10 kOhm returned to the channel's reference |
| ibias | input | 10 uA bias reference, sunk from the pin |
| clk | input | 50 kHz nulling clock, phase A while high |
| en | input | high lets the phases run; low holds both loops, every hold switch open |
| preset | input | high from power-up until the loops start: the four hold nodes are tied to vhold; low before en rises |

## Use

The main job, the gain-of-100 channel with a 5 mV bridge signal after 50 nulling cycles at the typical corner:

    make function

The tests build the netlists from the schematics, the drawn core from its script and the sequencer through the
stock flow, then run the sign-off on every configuration in signoff/ and the project's own tests:

    make check

Six longer runs stay outside CI, and their results are recorded in doc/design_notes.rst: `make blocks` runs
the block benches of every leaf cell at the three corners, `make crossings` runs the short whole-amplifier
benches and the shortest block bench of every leaf cell at the crossings of the supply, temperature and passive
ranges, `make mismatch` runs the offset bench on 30 fixed-seed mismatch samples at each corner with the raw
offset of each sample before nulling, `make ratio` prints the optimum-ratio analysis from the model's parameter
decks at the three corners, and `make tolerance` compares the per-cycle trajectory of the offset bench with no
mismatch sample at reltol 1e-4 and 1e-5 at the three corners. `make blocks` also runs the hold and resume of the nulling with the sequencer at
ss_cold and ff_hot. `make plots` and `make plot` redraw the datasheet's curves and the plot of the drawn core;
`make plots` installs gnuplot from the Debian packages where it is missing and draws the offset histogram from
the results of `make mismatch`.

`make logic` (part of `make all` and of `make check`) runs the sequencer through the stock OpenROAD flow on
sky130hd into build/flow, writes its routed netlist at transistor level to build/logic/az_sequencer.spice and
compiles the routed gates for the function bench, which runs them in Icarus through d_cosim. `make
sequencer-cells` runs the transistor-level netlist from power-up in ngspice outside CI.

The project needs signoff, the sign-off command installed on this machine, with ngspice 45, xschem, Magic,
netgen, KLayout and the sky130A kit under $PDK_ROOT, and for the sequencer Icarus Verilog, OpenROAD and Yosys with
the stock flow under $FLOW_HOME. Only a run whose last line reads SIGNOFF PASS is signed off. What is not yet met or
built is listed in signoff/pending, which every run prints.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells, one xschem schematic each |
| layout/ | the Magic script of the drawn core, its drawing helpers and the plot script |
| spice/ | az_opamp.spice, the top level above the leaf cells |
| benches/ | ngspice decks and the convergence command; benches/blocks/ holds the block benches, benches/model/ the model's own parameter decks |
| model/ | the real-number model of the nulling, its convergence testbench and the configuration of its runs outside CI |
| blocks/, crossings/, tolerance/ | configurations of the block benches, of the crossings and of the tenfold tolerance run, run outside CI |
| rtl/ | the sequencer az_sequencer |
| tb/ | the sequencer's testbench, reset test and transistor-level deck |
| flow/ | configuration and constraints of the sequencer's OpenROAD flow |
| scripts/ | Tcl used by the benches and the flow |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | own tests, cases and planted faults |
| doc/ | datasheet, design review, design notes and the model's reference |
