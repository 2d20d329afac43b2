v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=inn}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=vhold}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=nout}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=p2}
C {devices/ipin.sym} -400 260 0 0 {name=p12 lab=preset}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=vbpc}
C {devices/ipin.sym} -400 360 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -400 400 0 0 {name=p10 lab=vbnc}
C {devices/opin.sym} -400 440 0 0 {name=p11 lab=o1}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=4.15 W=220.8 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=fold_out}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=tail}
T {area for 1/f against gate capacitance on the 5 kOhm bridge, weak inversion for gm} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=4.15 W=220.8 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=fold_ref}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 30 0 1 {name=l8 lab=tail}
T {matched to M1} 450 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=2 W=64 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 820 0 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 30 0 1 {name=l12 lab=vss}
T {eight vbn units, 40 uA} 850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=2 W=88 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 lab=stack_out}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l16 lab=fold_out}
T {with M17 a 25 uA source, long l for 1/f} 1250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=2 W=88 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l18 lab=stack_ref}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l20 lab=fold_ref}
T {matched to M4} 1650 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M17 L=2 W=88 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l24 lab=stack_out}
T {upper half of the M4 stack} 2050 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M18 L=2 W=88 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 20 270 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 330 0 1 {name=l28 lab=stack_ref}
T {upper half of the M5 stack} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M6 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l29 lab=vbpc}
C {devices/lab_pin.sym} 420 270 0 1 {name=l30 lab=fold_out}
C {devices/lab_pin.sym} 420 300 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 420 330 0 1 {name=l32 lab=o1}
T {quarter density, more source headroom} 450 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M7 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l33 lab=vbpc}
C {devices/lab_pin.sym} 820 270 0 1 {name=l34 lab=fold_ref}
C {devices/lab_pin.sym} 820 300 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 330 0 1 {name=l36 lab=mirror}
T {matched to M6} 850 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M8 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l37 lab=vbnc}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l38 lab=o1}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l40 lab=sum_out}
T {vbnc unit size} 1250 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M9 L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l41 lab=vbnc}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l42 lab=mirror}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l44 lab=sum_ref}
T {matched to M8} 1650 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M10 L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l45 lab=mirror}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l46 lab=sum_out}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l48 lab=vss}
T {long l for 1/f, vbn density} 2050 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M11 L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l49 lab=mirror}
C {devices/lab_pin.sym} 20 570 0 1 {name=l50 lab=sum_ref}
C {devices/lab_pin.sym} 20 600 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 630 0 1 {name=l52 lab=vss}
T {matched to M10} 50 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M12 L=0.5 W=360 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l53 lab=cm}
C {devices/lab_pin.sym} 420 570 0 1 {name=l54 lab=aux_source}
C {devices/lab_pin.sym} 420 600 0 1 {name=l55 lab=aux_source}
C {devices/lab_pin.sym} 420 630 0 1 {name=l56 lab=sum_out}
T {wide and short for low vsg, well at source} 450 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M13 L=0.5 W=360 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l57 lab=cmr}
C {devices/lab_pin.sym} 820 570 0 1 {name=l58 lab=aux_source}
C {devices/lab_pin.sym} 820 600 0 1 {name=l59 lab=aux_source}
C {devices/lab_pin.sym} 820 630 0 1 {name=l60 lab=sum_ref}
T {matched to M12} 850 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M14 L=2 W=13 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l61 lab=vbp}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l64 lab=aux_source}
T {sets alpha near 5} 1250 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l65 lab=p2}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l66 lab=nout}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l68 lab=cm}
T {small for low injection} 1650 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l69 lab=p2}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l70 lab=vhold}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l72 lab=cmr}
T {identical to M15} 2050 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l301 lab=preset}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l302 lab=vhold}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l303 lab=vss}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l304 lab=cm}
T {preset of cm, a copy of M15 so that its injection is common with M20} 2450 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l305 lab=preset}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l306 lab=vhold}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l307 lab=vss}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l308 lab=cmr}
T {preset of cmr, identical to M19} 2850 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=Chold[55:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l73 lab=cm}
C {devices/lab_pin.sym} 0 930 0 1 {name=l74 lab=vss}
T {cm, 56 units of 30 x 30: alpha_m Cm above 420 pF at ff_hot for sampled noise} 50 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=Cdummy[55:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l75 lab=cmr}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l76 lab=vss}
T {cm', equal to cm} 50 1240 0 0 0.2 0.2 {}
