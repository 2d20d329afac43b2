* couplings of the null path, as Magic writes them, with p1 and the Cn holds present
.subckt cell vdd vss nout nip p1 p2 preset cm cmr cn cnr
X0 cm p2 nout vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X1 cm vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 nout p2 1.2e-17
Cw1 p2 nout 6e-18
Cw2 nout vss 5e-15
Cw3 cm p2 3e-16
Cw4 cmr p2 1e-16
Cw5 p2 cm 5e-17
Cw6 preset cm 4e-17
C7 nip p1 0.03f
C8 p1 cn 0.25f
C9 cnr p1
+ 0.2f
Cw10 cm cmr 7e-15
.ends cell
