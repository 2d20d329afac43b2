# canal-zero

canal-zero is a continuous-time auto-zero operational amplifier on SkyWater SKY130 for the bridge channel of a
pressure sensor. It holds its input offset under 100 uV without trim in a non-inverting gain of 100, from 1.7 to
1.9 V and -40 to 85 C. The main path, a folded-cascode stage with an NMOS input pair followed by a
Miller-compensated common-source stage, runs unswitched. A null amplifier of the same kind nulls itself onto Cn
while the clock is high (phase A) and nulls the main path onto Cm while it is low (phase B), each through a PMOS
auxiliary pair at the hold level vhold. The technique follows the continuous-time auto-zero amplifier of
Dzahini and Ghazlane, "A very low offset voltage auto-zero stabilized CMOS operational amplifier", section II.

While the output is clipped the gain network no longer closes the main loop, and a phase B would wind Cm away
from its nulled level. az_clip watches the output stage's drive o1 and raises clip while out is at either rail,
and az_clockgen then holds S3 open (the phase-B loop frozen) as long as the sequencer's arm is high, so Cm keeps
its correction through the overload. At the end of each frozen phase B the null amplifier, whose input stays on
inp, shows which way the channel's error points; when it would pull out off the clipped rail, the hold itself
is what keeps out there, and the next phase B runs with S3 closed to unwind it. az_sequencer raises arm only
after clip has been seen low at two successive clock edges, so the clipped start of a large offset is nulled
first, and drops it after 64 successive clipped edges.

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
 clip, arm -> az_clockgen: p2 held low while both are high, until a phase A with either low
 preset ---> hold nodes tied to vhold, its filter bypassed, until the loops start
 ibias ----> az_bias ------> vbp vbpc vbn vbnc vhold (to every stage)
 o1 -------> az_clip ------> clip (out at either rail)
```

## Results

Every figure below comes from the last `.ci/run` (`signoff run` of signoff/az_opamp.toml and
signoff/az_core.toml in a clean clone). az_core is simulated drawn and extracted with its capacitance, and the
other blocks from their schematics, so every figure of the table is extracted for the core and schematic for the
rest. Offsets are the range of the magnitudes of five fixed-seed mismatch samples at each corner.
doc/datasheet.rst has the same figures with the curves, and the 30-sample distribution of `make mismatch`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| input offset after 50 cycles, gain of 100 | at most 100 uV (stretch 20 uV) | 0.77 to 1.21 uV | 0.71 to 1.15 uV | 0.61 to 1.15 uV |
| offset with no mismatch sample, signed | within 1 uV (project row) | +0.094 uV | +0.116 uV | -0.068 uV |
| channel error with a 5 mV bridge signal, sequenced by az_sequencer | at most 100 uV | 0.089 uV | 0.107 uV | 0.069 uV |
| open-loop DC gain, null loop held, 10 kOhm | at least 85 dB | 116.1 dB | 119.6 dB | 111.4 dB |
| follower unity-gain bandwidth, 5 kOhm bridge source, 10 pF and 10 kOhm, worst of hold, phase A and phase B | at least 4 MHz (budget 5 MHz) | 6.38 MHz (phase B) | 8.14 MHz (phase B) | 5.76 MHz (phase B) |
| follower phase margin, same conditions | at least 55 deg (budget 60 deg) | 73.9 deg (hold and phase A) | 77.0 deg (hold and phase A) | 66.4 deg (phase B) |
| input-referred noise at 10 kHz (estimate) | at most 60 nV/rtHz (budget 51) | 41.1 | 34.6 | 50.4 |
| both sampled terms of that estimate, on the held differences | at most 43 nV/rtHz (project row) | 31.7 | 25.5 | 41.1 |
| supply current, clock running | at most 1.1 mA at tt | 0.413 mA | | |
| phase margin of the null amplifier's own loop | at least 55 deg | 89.6 deg | 89.7 deg | 89.5 deg |
| overshoot while nulling an injected 10 mV | at most 10% | 0% | 0% | 0% |
| model against transistors, residual after 50 cycles from 10 mV | at most 30 uV | 1.63 uV | 0.91 uV | 1.88 uV |
| output ripple over the last period, input-referred | at most 20 uV (project row) | 0.81 uV | 0.70 uV | 0.75 uV |
| vhold dip from the first phase on | at most 20 mV (project row) | 0.07 mV | 0.07 mV | 0.07 mV |
| offset before nulling, preset high, same samples | within 5 mV (project row) | -180 to 814 uV | -172 to 800 uV | -188 to 835 uV |
| decay of the phase-B loop a phase | at most 0.6 (project row) | 0.542 | 0.602, unmet | 0.476 |
| periods to recover from five periods clipped at the upper rail, five samples | at most 10 (project row) | 4 to 5 | 6 | 5 to 6 |
| periods to recover from five periods clipped at the lower rail | at most 10 (project row) | 7 | 6 | 6 |
| frozen phases B at the full-scale signal, either rail | none (project rows) | 0 | 0 | 0 |
| offset after 50 cycles from 15 mV injected, clipped start, sequenced | at most 100 uV (project row) | | 28.9 uV | |
| rise of arm after the first fall of clip in that run | at least 0 (project row) | | 76.8 us | |
| margin of the clip levels outside the 1% swing, upper and lower rail | at least 0 (project rows) | 15.2, 24.6 mV | 5.7, 17.9 mV | 40.2, 34.9 mV |
| margin of the clipped output beyond the clip levels, upper and lower rail | at least 0 (project rows) | 6.2, 7.2 mV | 5.9, 5.3 mV | 6.9, 9.4 mV |

The follower bench feeds inp from the 5 kOhm bridge, takes the loop gain by double injection at the junction of
out and inn, so that inn's input capacitance stays on out, and runs the hold state, phase A and phase B. It keeps
5.64 MHz (phase B) and 79.6 deg (hold and phase A) at ss, 1.7 V and 85 C with res and cap high, 5.68 MHz and
65.9 deg (both phase B) at ff, 1.7 V and 85 C with res and cap low, and 7.39 MHz (phase B) and 67.7 deg (hold
and phase A) at ff, 1.9 V and -40 C with res and cap low, crossings that no locked corner reaches (same run).
At that last crossing the hold state's operating point converged only by ngspice's transient fallback, as the
run notes; phase A, whose own loop sets the null output, gives the same crossover within 0.1%. The noise figure
is an estimate, because ngspice has no periodic noise analysis: it adds the main path's .noise at 10 kHz to the null path's
sampled noise. That is taken on the held difference that each auxiliary pair sees (Cn - Cn' in phase A, Cm - Cm'
in phase B) and folded by the noise bandwidth of its nulling loop over the clock rate. The sequencer's logic
bench and reset test give no failed check and no unknown output, and the routed sequencer has 46.9 ns of setup
and 0.84 ns of hold slack at the slow corner and 48.7 ns and 0.100 ns at the fast corner with a 5% derate, with
no routing violation. The drawn core has no DRC error, matches its schematic, and holds 0.019 fF between p2 and
nout. `signoff run` ends in SIGNOFF PASS on signoff/az_core.toml and in SIGNOFF OPEN on signoff/az_opamp.toml,
whose one open item is a project row listed in signoff/pending: the phase-B loop decays by 0.602 a phase at
ss_cold against the 0.6 of the budget, out of reach by four recorded attempts (doc/attempts). While out is
clipped and the sequencer has armed it, the phase-B loop is frozen, and the channel comes back within 10 uV of
its error before the overload in 4 to 7 periods. The offsets before nulling reach 835 uV and the nulled offsets
1.21 uV, against 536 uV and 0.48 uV in the run before the primary and null pairs were given less gate area (design
notes, Follower with the bridge source). Outside CI, `make overload` recovered from forty clipped periods
in 4, 6 and 5 periods at tt, ss_cold and ff_hot with no frozen phase at full scale, and the overload benches at
the five crossings of `make crossings` recovered in 2 to 8 periods, both with the core extracted and Gear
integration (design notes). At those crossings the follower with the 5 kOhm bridge source gives 5.64 to 8.85 MHz
and 65.4 to 81.9 deg over its three states (same run).
`make mismatch` and `make tolerance` on the same design gave a nulled mean of 0.07 to 0.23 uV and a worst sample
of 2.63 uV in magnitude over 30 samples at each corner, and a move of 0.0095 uV at most in the offset with no
mismatch sample when reltol is tightened tenfold (core extracted, Gear integration).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | signal inputs, common mode 0.9 V |
| out | output | drives 10 pF in parallel with 10 kOhm returned to the channel's reference |
| ibias | input | 10 uA bias reference, sunk from the pin |
| clk | input | 50 kHz nulling clock, phase A while high |
| en | input | high lets the phases run; low holds both loops, every hold switch open |
| preset | input | high from power-up until the loops start: the four hold nodes are tied to vhold, whose filter is bypassed; low before en rises |
| clip | output | high while out is clipped at either rail, a CMOS level |
| arm | input | high lets a clip freeze the phase-B loop; low at reset and after a timeout |

## Use

The main job, the gain-of-100 channel with a 5 mV bridge signal after 50 nulling cycles at the typical corner:

    make function

The tests build the netlists from the schematics, the drawn core from its script and the sequencer through the
stock flow, then run the sign-off on every configuration in signoff/ and the project's own tests:

    make check

Seven longer runs stay outside CI, and their results are recorded in doc/design_notes.rst: `make blocks` runs
the block benches of every leaf cell at the three corners, `make crossings` runs the short whole-amplifier
benches and the shortest block bench of every leaf cell at the crossings of the supply, temperature and passive
ranges, `make mismatch` runs the offset bench on 30 fixed-seed mismatch samples at each corner with the raw
offset of each sample before nulling, `make ratio` prints the optimum-ratio analysis from the model's parameter
decks at the three corners, and `make tolerance` compares the per-cycle trajectory of the offset bench with no
mismatch sample at reltol 1e-4 and 1e-5 at the three corners, and `make overload` clips the output for 40
periods at the three corners. `make blocks` also runs the hold and resume of the nulling with the sequencer at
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
| blocks/, crossings/, tolerance/, overload/ | configurations of the block benches, of the crossings, of the tenfold tolerance run and of the 40-period overload, run outside CI |
| rtl/ | the sequencer az_sequencer |
| tb/ | the sequencer's testbench, reset test and transistor-level deck |
| flow/ | configuration and constraints of the sequencer's OpenROAD flow |
| scripts/ | Tcl used by the benches and the flow |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | own tests, cases and planted faults |
| doc/ | datasheet, design review, design notes and the model's reference |
