* a hold node without its dummy
.subckt cell vss nout p2 cm
Cw0 nout p2 1e-17
Cw1 cm p2 3e-17
.ends cell
