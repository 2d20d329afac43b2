* a netlist with devices and no capacitor lines
.subckt cell vss nout p2 cm
X0 cm p2 nout vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X1 cm vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends cell
