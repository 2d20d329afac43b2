.SUBCKT az_sequencer arm clip clk en hold preset ready rst_n VSS VDD
X_31_ hold VSS VSS VDD VDD en sky130_fd_sc_hd__nokit_1
.ENDS az_sequencer
