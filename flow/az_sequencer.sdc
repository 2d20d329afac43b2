current_design az_sequencer

set period 20000.0
set inputs [get_ports {rst_n hold clip}]
set outputs [all_outputs]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# rst_n, hold and clip are asynchronous and end on synchronisers, so their delays only bound the wiring
set_input_delay -clock clk -max 2000.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# The clock generator takes en in the dead time after the same rising edge (74 ns at the least),
# so every output must settle within 50 ns of that edge.
set_output_delay -clock clk -max [expr {$period - 50.0}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
