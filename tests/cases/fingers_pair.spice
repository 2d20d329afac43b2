* two interdigitated devices, an end dummy and a capacitor, as Magic writes them
.subckt pair da db ga gb s vss
X0 s ga da vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X1 da ga s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X2 db gb s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X3 s s s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.2 as=0.1 ps=1.0 w=2 l=1
X4 db gb s vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=4 l=1
X5 da vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 da db 2e-16
.ends pair
