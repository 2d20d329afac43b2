.SUBCKT az_sequencer arm clip clk en hold preset ready rst_n VSS VDD
X_31_ count\[0\] VSS VSS VDD VDD en sky130_fd_sc_hd__inv_1
X_32_ count_0_ VSS VSS VDD VDD ready sky130_fd_sc_hd__inv_1
.ENDS az_sequencer
