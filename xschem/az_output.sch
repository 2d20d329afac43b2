v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=o1}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=o1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=out}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=vss}
T {gm for the output pole and gain, small for less load on o1 and a lower shelf above the zero} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=2 W=400 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l8 lab=out}
T {fifty vbp units, 250 uA} 450 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l9 lab=zero}
C {devices/lab_pin.sym} 800 30 0 1 {name=l10 lab=out}
T {miller, five units set ugbw with the bridge on inp} 850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l11 lab=zero}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l12 lab=out}
T {miller unit} 1250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l13 lab=zero}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l14 lab=out}
T {miller unit} 1650 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l15 lab=zero}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l16 lab=out}
T {miller unit} 2050 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l17 lab=zero}
C {devices/lab_pin.sym} 0 330 0 1 {name=l18 lab=out}
T {miller unit} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R1 W=1.41 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 1 {name=l19 lab=zero}
C {devices/lab_pin.sym} 400 330 0 1 {name=l20 lab=o1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l21 lab=vss}
T {zero for phase margin, scaled with cc; the loop gain above the zero stays under one at ss_cold} 450 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 300 0 0 {name=C6 m=1 value=30f}
C {devices/lab_pin.sym} 800 270 0 1 {name=l22 lab=o1}
C {devices/lab_pin.sym} 800 330 0 1 {name=l23 lab=vss}
T {wire estimate} 850 240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 300 0 0 {name=C7 m=1 value=50f}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l24 lab=out}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l25 lab=vss}
T {wire estimate} 1250 240 0 0 0.2 0.2 {}
