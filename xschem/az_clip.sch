v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -440 -440 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -440 440 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -440 380 0 0 {name=p3 lab=o1}
C {devices/ipin.sym} -440 1100 0 0 {name=p6 lab=nout}
C {devices/ipin.sym} -440 -380 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -440 940 0 0 {name=p7 lab=sense}
C {devices/opin.sym} 2120 0 0 0 {name=p5 lab=clip}
C {devices/opin.sym} 2120 1380 0 0 {name=p8 lab=clip_high}
C {devices/opin.sym} 2120 960 0 0 {name=p9 lab=null_up}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=M2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l1 lab=vdd}
T {reference, narrow vbp
copy, about 1 uA} -40 -275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -320 0 0 {name=M3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -320 0 1 {name=l2 lab=vdd}
T {half the reference for
the release} 160 -275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -180 0 1 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l3 lab=vdd}
T {min size switch, on
while tripped} 200 -135 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=M1 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 280 0 1 {name=l4 lab=vss}
T {one finger of the
output nmos, trips
near 5% of its current} -40 325 0 0 0.15 0.15 {}
N 20 -290 20 -140 {}
N 20 -140 20 0 {}
N 20 0 20 250 {}
N 220 -290 220 -210 {}
N 220 -150 220 -140 {}
N 220 -140 20 -140 {}
N 20 -350 20 -440 {}
N 220 -350 220 -440 {}
N 20 310 20 440 {}
N -20 -320 -20 -380 {}
N 180 -320 180 -380 {}
N -20 280 -20 380 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 -80 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -80 0 1 {name=l5 lab=vdd}
T {min size} 400 -35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 80 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 80 0 1 {name=l6 lab=vss}
T {min size} 400 125 0 0 0.15 0.15 {}
N 420 -80 420 0 {}
N 420 0 420 80 {}
N 20 0 420 0 {}
N 460 -50 460 0 {}
N 460 0 460 50 {}
N 460 0 520 0 {}
N 520 0 520 -180 {}
N 520 -180 260 -180 {}
N 460 -110 460 -440 {}
N 460 110 460 440 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -320 0 0 {name=M8 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -320 0 1 {name=l7 lab=vdd}
T {reference, release
with o1 near 0.9 V} 680 -275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -320 0 0 {name=M9 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -320 0 1 {name=l8 lab=vdd}
T {as M8, trip at twice
the release current} 880 -275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -180 0 1 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -180 0 0 {name=l9 lab=vdd}
T {min size switch, on
until tripped} 920 -135 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 280 0 0 {name=M7 L=12 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 280 0 1 {name=l10 lab=vss}
T {long, trips with o1
near 1.1 V} 680 325 0 0 0.15 0.15 {}
N 740 -290 740 -140 {}
N 740 -140 740 0 {}
N 740 0 740 250 {}
N 940 -290 940 -210 {}
N 940 -150 940 -140 {}
N 940 -140 740 -140 {}
N 740 -350 740 -440 {}
N 940 -350 940 -440 {}
N 740 310 740 440 {}
N 700 -320 700 -380 {}
N 900 -320 900 -380 {}
N 700 280 700 380 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -80 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -80 0 1 {name=l11 lab=vdd}
T {min size} 1120 -35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 80 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 80 0 1 {name=l12 lab=vss}
T {min size} 1120 125 0 0 0.15 0.15 {}
N 1140 -80 1140 0 {}
N 1140 0 1140 80 {}
N 740 0 1140 0 {}
N 1180 -50 1180 0 {}
N 1180 0 1180 50 {}
N 1180 0 1240 0 {}
N 1240 0 1240 -180 {}
N 1240 -180 980 -180 {}
N 1180 -110 1180 -440 {}
N 1180 110 1180 440 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -80 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -80 0 1 {name=l13 lab=vdd}
T {min size} 1280 -35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 80 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 80 0 1 {name=l14 lab=vss}
T {min size} 1280 125 0 0 0.15 0.15 {}
N 1300 -80 1300 0 {}
N 1300 0 1300 80 {}
N 1240 0 1300 0 {}
N 1340 -50 1340 0 {}
N 1340 0 1340 50 {}
N 1340 -110 1340 -440 {}
N 1340 110 1340 440 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -80 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -80 0 1 {name=l15 lab=vdd}
T {min size} 1440 -35 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -80 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -80 0 1 {name=l16 lab=vdd}
T {min size} 1600 -35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 120 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 120 0 1 {name=l17 lab=vss}
T {min size} 1440 165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 260 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 260 0 1 {name=l18 lab=vss}
T {min size} 1440 305 0 0 0.15 0.15 {}
N 1500 -50 1500 -20 {}
N 1500 -20 1660 -20 {}
N 1660 -20 1660 -50 {}
N 1500 -20 1500 90 {}
N 1500 150 1500 230 {}
N 1500 -110 1500 -440 {}
N 1660 -110 1660 -440 {}
N 1500 290 1500 440 {}
N 520 0 580 0 {}
N 580 0 580 180 {}
N 580 180 1420 180 {}
N 1420 180 1420 120 {}
N 1420 120 1460 120 {}
N 1420 120 1420 -80 {}
N 1420 -80 1460 -80 {}
N 1340 0 1380 0 {}
N 1380 0 1380 260 {}
N 1380 260 1460 260 {}
N 1380 0 1380 -140 {}
N 1380 -140 1600 -140 {}
N 1600 -140 1600 -80 {}
N 1600 -80 1620 -80 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -80 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -80 0 1 {name=l19 lab=vdd}
T {buffer} 1760 -35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 80 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 80 0 1 {name=l20 lab=vss}
T {buffer} 1760 125 0 0 0.15 0.15 {}
N 1780 -80 1780 0 {}
N 1780 0 1780 80 {}
N 1660 -20 1720 -20 {}
N 1720 -20 1720 0 {}
N 1720 0 1780 0 {}
N 1820 -50 1820 0 {}
N 1820 0 1820 50 {}
N 1820 -110 1820 -440 {}
N 1820 110 1820 440 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -80 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -80 0 1 {name=l21 lab=vdd}
T {drives about 0.1 pF in
1 ns} 1920 -35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 80 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 80 0 1 {name=l22 lab=vss}
T {drives about 0.1 pF in
1 ns} 1920 125 0 0 0.15 0.15 {}
N 1940 -80 1940 0 {}
N 1940 0 1940 80 {}
N 1820 0 1940 0 {}
N 1980 -50 1980 0 {}
N 1980 0 1980 50 {}
N 1980 -110 1980 -440 {}
N 1980 110 1980 440 {}
N 1980 0 2060 0 {lab=clip}
N 2060 0 2120 0 {lab=clip}
C {devices/capa.sym} 2060 140 0 0 {name=C1 m=1 value=40f}
N 2060 0 2060 110 {}
N 2060 170 2060 440 {}
T {wire estimate to the clock generator and the pin} 2080 120 0 0 0.15 0.15 {}
C {devices/capa.sym} -320 410 0 0 {name=C2 m=1 value=10f}
T {wire estimate from the output stage} -300 400 0 0 0.15 0.15 {}
N -440 -440 20 -440 {lab=vdd}
N 20 -440 220 -440 {lab=vdd}
N 220 -440 460 -440 {lab=vdd}
N 460 -440 740 -440 {lab=vdd}
N 740 -440 940 -440 {lab=vdd}
N 940 -440 1180 -440 {lab=vdd}
N 1180 -440 1340 -440 {lab=vdd}
N 1340 -440 1500 -440 {lab=vdd}
N 1500 -440 1660 -440 {lab=vdd}
N 1660 -440 1820 -440 {lab=vdd}
N 1820 -440 1980 -440 {lab=vdd}
N -440 440 -320 440 {lab=vss}
N -320 440 20 440 {lab=vss}
N 20 440 460 440 {lab=vss}
N 460 440 740 440 {lab=vss}
N 740 440 1180 440 {lab=vss}
N 1180 440 1340 440 {lab=vss}
N 1340 440 1500 440 {lab=vss}
N 1500 440 1820 440 {lab=vss}
N 1820 440 1980 440 {lab=vss}
N 1980 440 2060 440 {lab=vss}
N -440 -380 -20 -380 {lab=vbp}
N -20 -380 180 -380 {lab=vbp}
N 180 -380 700 -380 {lab=vbp}
N 700 -380 900 -380 {lab=vbp}
N -440 380 -320 380 {lab=o1}
N -320 380 -20 380 {lab=o1}
N -20 380 700 380 {lab=o1}
C {sky130_fd_pr/pfet_01v8.sym} 0 860 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 860 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 830 0 1 {name=l24 lab=vdd}
T {min size, inverts sense} -40 785 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1020 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l26 lab=vss}
T {min size, inverts sense} -40 1065 0 0 0.15 0.15 {}
N 20 890 20 940 {}
N 20 940 20 990 {}
N -20 860 -20 940 {}
N -20 940 -20 1020 {}
N -440 940 -20 940 {}
N 20 940 60 940 {}
C {devices/lab_pin.sym} 60 940 0 1 {name=l27 lab=sense_n}
C {sky130_fd_pr/pfet_01v8.sym} 320 780 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 780 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 340 750 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 300 780 0 0 {name=l30 lab=sense_n}
T {switch, on only
while sensing} 280 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 880 0 0 {name=M26 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 880 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 300 880 0 0 {name=l32 lab=vbp}
T {twice the W=1 copy,
about 2 uA} 360 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1100 0 0 {name=M27 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1100 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 340 1130 0 1 {name=l34 lab=vss}
T {long, trips near 0.8 V,
above the hold span} 280 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1100 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1100 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 500 1130 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 460 1100 0 0 {name=l37 lab=sense_n}
T {holds below low and
M27 at zero bias
while idle} 440 1145 0 0 0.15 0.15 {}
N 340 810 340 850 {}
N 340 910 340 960 {}
N 340 960 340 1070 {}
N 340 960 500 960 {}
N 500 960 500 1070 {}
N -440 1100 300 1100 {}
C {devices/lab_pin.sym} 340 960 0 1 {name=l38 lab=below}
C {sky130_fd_pr/pfet_01v8.sym} 800 780 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 780 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 820 750 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 780 780 0 0 {name=l41 lab=sense_n}
T {switch, on only
while sensing} 760 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 880 0 0 {name=M30 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 880 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 780 880 0 0 {name=l43 lab=vbp}
T {one vbp unit} 840 870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=M31 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l45 lab=vss}
T {pulls above low
while nout is low} 760 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1100 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1100 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 980 1130 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l48 lab=sense_n}
T {holds above low
while idle} 920 1145 0 0 0.15 0.15 {}
N 500 960 740 960 {}
N 740 960 740 1100 {}
N 740 1100 780 1100 {}
N 820 810 820 850 {}
N 820 910 820 960 {}
N 820 960 820 1070 {}
N 820 960 980 960 {}
N 980 960 980 1070 {}
C {devices/lab_pin.sym} 820 960 0 1 {name=l49 lab=above}
C {sky130_fd_pr/pfet_01v8.sym} 1280 880 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 880 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1300 850 0 1 {name=l51 lab=vdd}
T {min size} 1240 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1040 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1040 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1300 1070 0 1 {name=l53 lab=vss}
T {min size} 1240 1085 0 0 0.15 0.15 {}
N 980 960 1260 960 {}
N 1260 880 1260 960 {}
N 1260 960 1260 1040 {}
N 1300 910 1300 960 {}
N 1300 960 1300 1010 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 880 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 880 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l55 lab=vdd}
T {buffer} 1560 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1040 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1040 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l57 lab=vss}
T {buffer} 1560 1085 0 0 0.15 0.15 {}
N 1300 960 1580 960 {}
N 1580 880 1580 960 {}
N 1580 960 1580 1040 {}
N 1620 910 1620 960 {}
N 1620 960 1620 1010 {}
N 1620 960 2060 960 {}
N 2060 960 2120 960 {}
C {devices/capa.sym} 2060 1100 0 0 {name=C3 m=1 value=40f}
N 2060 960 2060 1070 {}
C {devices/lab_pin.sym} 2060 1130 0 1 {name=l58 lab=vss}
T {wire estimate to the clock generator} 2080 1080 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 580 180 0 1 {name=l59 lab=upper_n}
C {devices/lab_pin.sym} 240 1380 0 0 {name=l60 lab=upper_n}
N 240 1380 300 1380 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1300 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1300 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 340 1270 0 1 {name=l62 lab=vdd}
T {min size, as the nand} 280 1225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1460 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1460 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 340 1490 0 1 {name=l64 lab=vss}
T {min size, as the nand} 280 1505 0 0 0.15 0.15 {}
N 300 1300 300 1380 {}
N 300 1380 300 1460 {}
N 340 1330 340 1380 {}
N 340 1380 340 1430 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1300 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1300 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 660 1270 0 1 {name=l66 lab=vdd}
T {buffer} 600 1225 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1460 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1460 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 660 1490 0 1 {name=l68 lab=vss}
T {buffer} 600 1505 0 0 0.15 0.15 {}
N 340 1380 620 1380 {}
N 620 1300 620 1380 {}
N 620 1380 620 1460 {}
N 660 1330 660 1380 {}
N 660 1380 660 1430 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1300 0 0 {name=M41 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1300 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 980 1270 0 1 {name=l70 lab=vdd}
T {drives about 0.1 pF in
1 ns} 920 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1460 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1460 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 980 1490 0 1 {name=l72 lab=vss}
T {drives about 0.1 pF in
1 ns} 920 1505 0 0 0.15 0.15 {}
N 660 1380 940 1380 {}
N 940 1300 940 1380 {}
N 940 1380 940 1460 {}
N 980 1330 980 1380 {}
N 980 1380 980 1430 {}
N 980 1380 2060 1380 {}
N 2060 1380 2120 1380 {}
C {devices/capa.sym} 2060 1520 0 0 {name=C4 m=1 value=40f}
N 2060 1380 2060 1490 {}
C {devices/lab_pin.sym} 2060 1550 0 1 {name=l73 lab=vss}
T {wire estimate to the clock generator} 2080 1500 0 0 0.15 0.15 {}
