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
 ibias ----> az_bias ------> vbp vbpc vbn vbnc vhold (to every stage)
```

## Results

RESULTS_TABLE

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | signal inputs, common mode 0.9 V |
| out | output | drives 10 pF in parallel with 10 kOhm returned to the channel's reference |
| ibias | input | 10 uA bias reference, sunk from the pin |
| clk | input | 50 kHz nulling clock, phase A while high |
| en | input | high lets the phases run; low holds both loops, every hold switch open |

## Use

The main job, the gain-of-100 channel with a 5 mV bridge signal after 50 nulling cycles at the typical corner:

    make function

The tests, which build the netlists from the schematics, run the sign-off on every configuration in signoff/
and then the project's own tests:

    make check

The project needs signoff, the sign-off command installed on this machine, with ngspice 45, xschem and the
sky130A kit under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off. What is not yet met or
built is listed in signoff/pending, which every run prints.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf cells, one xschem schematic each |
| spice/ | az_opamp.spice, the top level above the leaf cells |
| benches/ | ngspice decks and the convergence command |
| scripts/ | Tcl used by the benches |
| signoff/ | configuration, locked limits and the pending list |
| tests/ | own tests, cases and planted faults |
| doc/ | datasheet, design review and design notes |
