v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=ibias}
C {devices/ipin.sym} -400 100 0 0 {name=p8 lab=preset}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=vbpc}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=vbnc}
C {devices/opin.sym} -400 280 0 0 {name=p7 lab=vhold}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=ibias}
T {two vbp units take ibias} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l8 lab=vbn}
T {one unit, 5 uA} 450 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 820 0 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 30 0 1 {name=l12 lab=vss}
T {vbn reference unit, 5 uA over four fingers for a low vdsat} 850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l16 lab=vss}
T {one vbn unit, copies 5 uA back up} 1250 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l20 lab=vbp}
T {vbp reference unit, 5 uA over two fingers for a low vsdsat} 1650 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l24 lab=vbpc}
T {one vbp unit, 5 uA into r1} 2050 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R1 W=0.69 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l25 lab=vbpc}
C {devices/lab_pin.sym} 0 330 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 lab=vss}
T {vbpc near 10 mV: the pmos cascodes of every stage then leave their sources 0.2 V or more at ss cold, where a cascode replica above an nmos sink could not keep the sink saturated} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M9 L=2 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 820 270 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 820 300 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 330 0 1 {name=l36 lab=vbnc}
T {one vbp unit, 5 uA for the cascode bias} 850 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M10 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l37 lab=vbnc}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l38 lab=vbnc}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l40 lab=cascode_level}
T {replica of the nmos cascode at its density} 1250 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M11 L=6 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l41 lab=vbnc}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l42 lab=cascode_level}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l44 lab=vss}
T {triode, its drop sets the nmos summing nodes of the core} 1650 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l45 lab=vhold}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l46 lab=vss}
T {vhold decoupling} 2050 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l47 lab=vhold}
C {devices/lab_pin.sym} 0 630 0 1 {name=l48 lab=vss}
T {decoupling unit} 50 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 1 {name=l49 lab=vhold}
C {devices/lab_pin.sym} 400 630 0 1 {name=l50 lab=vss}
T {decoupling unit} 450 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l51 lab=vhold}
C {devices/lab_pin.sym} 800 630 0 1 {name=l52 lab=vss}
T {decoupling unit} 850 540 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M12 L=2 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 900 0 0 {name=l60 lab=vbp}
C {devices/lab_pin.sym} 20 870 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 20 900 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 20 930 0 1 {name=l63 lab=hold_gate}
T {four vbp units, 20 uA, so that the stack has settled with the holds on it when preset falls} 50 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M13 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 900 0 0 {name=l64 lab=hold_gate}
C {devices/lab_pin.sym} 420 870 0 1 {name=l65 lab=hold_gate}
C {devices/lab_pin.sym} 420 900 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 420 930 0 1 {name=l67 lab=vhold_raw}
T {m10 at four times the width} 450 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M14 L=6 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 900 0 0 {name=l68 lab=hold_gate}
C {devices/lab_pin.sym} 820 870 0 1 {name=l69 lab=vhold_raw}
C {devices/lab_pin.sym} 820 900 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 820 930 0 1 {name=l71 lab=vss}
T {triode, its drop is vhold: high enough for the null output cascode at the low end of the hold span, low enough for the auxiliary pairs at the high end; two fingers of 1.5 um, because one wider finger has another threshold and lowers vhold by 20 mV} 850 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=R2 W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l72 lab=vhold_raw}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l73 lab=vhold}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l74 lab=vss}
T {about 2 MOhm: with a dummy on vhold the corner is near 1 kHz, well under both nulling loops, so the dummies sample no noise of the stack} 1250 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l75 lab=preset}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l76 lab=vhold_raw}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l78 lab=vhold}
T {bypass of r2 while preset is high, so the stack charges the four holds; least width, for the least step on vhold when it opens} 1650 840 0 0 0.2 0.2 {}
