* preset, en and arm from the routed sequencer (build/logic), run in Icarus within the simulation, with rst_n
* from a power-on reset released before the first rising clk edge and clip from the amplifier; the including
* deck drives holdsource
vresetsource resetsource 0 pwl(0 0 8u 0 8.001u {vdd})
rreset resetsource rst_n 1k
rhold holdsource hold 1k

* clk, rst_n, hold and clip in; a threshold at half supply, with no band between 0 and 1, so no edge is read twice
asequencer_in [clk rst_n hold clip] [clk_digital rst_n_digital hold_digital clip_digital] sequencer_input
.model sequencer_input adc_bridge(in_low=0.9 in_high=0.9)
asequencer [clk_digital rst_n_digital hold_digital clip_digital]
+ [preset_digital en_digital ready_digital arm_digital] sequencer_gates
.model sequencer_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/az_sequencer_cosim.vvp"]

* preset, en, ready and arm out, each through the 1 kOhm of an output driver
asequencer_out [preset_digital en_digital ready_digital arm_digital] [preset_drive en_drive ready_drive arm_drive]
+ sequencer_output
.model sequencer_output dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
rpreset preset_drive preset 1k
renable en_drive en 1k
rready ready_drive ready 1k
rarm arm_drive arm 1k
cready ready 0 50f
