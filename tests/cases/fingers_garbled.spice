* a device line with a parameter cut off
.subckt pair da ga s vss
X0 s ga da vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as= ps=4.58 w=2 l=1
.ends pair
