v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -200 -60 0 0 {name=p2 lab=fb}
C {devices/iopin.sym} -200 -20 0 0 {name=p3 lab=ref}
C {devices/iopin.sym} -200 20 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R2[98:0]
W=8
L=23.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l1 lab=out,chain[97:0]}
C {devices/lab_pin.sym} 100 30 0 1 {name=l2 lab=chain[97:0],fb}
C {devices/lab_pin.sym} 80 0 0 0 {name=l3 lab=vss}
T {99 units in series, one mismatch draw each} 130 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 200 0 0 {name=R1
W=8
L=23.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 170 0 1 {name=l4 lab=fb}
C {devices/lab_pin.sym} 100 230 0 1 {name=l5 lab=ref}
C {devices/lab_pin.sym} 80 200 0 0 {name=l6 lab=vss}
T {one unit, about 1 kohm, 8 um wide so the gain spreads 0.13% (1 sigma)} 130 190 0 0 0.2 0.2 {}
