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

Every figure below comes from one run of `signoff run signoff/az_opamp.toml -j 2`, the sign-off step of `make
check`, on the schematic netlists built from xschem/, with the sky130A models at each corner; no layout is drawn
yet. Offsets are the worst of five fixed-seed mismatch samples at each corner.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| input offset after 50 cycles, gain of 100 | at most 100 uV (stretch 20 uV) | 2.9 uV | 2.3 uV | 3.5 uV |
| channel error with a 5 mV bridge signal | at most 100 uV | 1.6 uV | 1.3 uV | 2.2 uV |
| open-loop DC gain, null loop held, 10 kOhm | at least 85 dB | 114.5 dB | 119.7 dB | 106.8 dB |
| follower unity-gain bandwidth, 10 pF and 10 kOhm | at least 4 MHz | 7.33 MHz | 8.83 MHz | 6.75 MHz |
| follower phase margin | at least 55 deg | 69.7 deg | 76.7 deg | 61.7 deg |
| input-referred noise at 10 kHz (estimate) | at most 60 nV/rtHz | 46.3 | 38.9 | 56.4 |
| supply current, clock running | at most 1.1 mA at tt | 0.391 mA | | |
| phase margin of the null amplifier's own loop | at least 55 deg | 89.5 deg | 89.5 deg | 89.4 deg |
| overshoot while nulling an injected 10 mV | at most 10% | 0% | 0% | 0% |
| model against transistors, residual after 50 cycles from 10 mV | at most 30 uV | 2.09 uV | 1.64 uV | 2.87 uV |

The follower keeps 5.90 MHz and 72.5 deg at ss, 1.7 V and 85 C with res and cap high, a crossing that no locked
corner reaches. The noise figure is an estimate, because ngspice has no periodic noise analysis: it adds the
main path's .noise at 10 kHz to the null amplifier's sampled noise folded by the noise bandwidths of both nulling
loops over the clock rate. In the model row the transistors leave 15.0, 12.9 and 15.8 uV and the real-number
model (doc/model.rst) 17.1, 14.6 and 18.7 uV. The rows of the drawn core, the sequencer and its flow are not
built yet and stand in signoff/pending.

The sequencer az_sequencer, which drives preset and en from the power-on reset, is described with its own
figures in doc/sequencer.rst. Its logic bench and reset test in Icarus give no failed check and no unknown
output on the RTL and on the routed gates, and the routed block has 46.93 ns of setup slack and 0.83 ns of hold
slack at the slow corner, 48.76 ns and 0.090 ns at the fast corner with the 5% derate, and no routing violation
(`signoff sim signoff/az_opamp.toml logic` and `... flow`).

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

The tests, which build the netlists from the schematics and the drawn core from its script, run the sign-off on every configuration in signoff/
and then the project's own tests:

    make check

Four longer runs stay outside CI, and their results are recorded in doc/design_notes.rst: `make blocks` runs
the block benches of every leaf cell at the three corners, `make crossings` runs the short whole-amplifier
benches at the crossings of the supply, temperature and passive ranges, `make ratio` prints the optimum-ratio
analysis from the model's parameter decks at the three corners, and `make tolerance` compares the convergence
trajectory at reltol 1e-4 and 1e-5 (at CORNER, tt unless given).

`make logic` (part of `make all` and of `make check`) runs the sequencer through the stock OpenROAD flow on
sky130hd into build/flow and writes its routed netlist at transistor level to build/logic/az_sequencer.spice.
`make sequencer-cells` runs that netlist from power-up in ngspice outside CI.

The project needs signoff, the sign-off command installed on this machine, with ngspice 45, xschem and the
sky130A kit under $PDK_ROOT, and for the sequencer Icarus Verilog, OpenROAD and Yosys with the stock flow under
$FLOW_HOME. Only a run whose last line reads SIGNOFF PASS is signed off. What is not yet met or
built is listed in signoff/pending, which every run prints.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells, one xschem schematic each |
| spice/ | az_opamp.spice, the top level above the leaf cells |
| benches/ | ngspice decks and the convergence command; benches/blocks/ holds the block benches, benches/model/ the model's own parameter decks |
| model/ | the real-number model of the nulling, its convergence testbench and the configuration of its runs outside CI |
| blocks/, crossings/ | configurations of the block benches and of the crossings, run outside CI |
| rtl/ | the sequencer az_sequencer |
| tb/ | the sequencer's testbench, reset test and transistor-level deck |
| model/ | the real-number model of the amplifier |
| flow/ | configuration and constraints of the sequencer's OpenROAD flow |
| scripts/ | Tcl used by the benches and the flow |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | own tests, cases and planted faults |
| doc/ | datasheet, design review, design notes and the model's reference |
