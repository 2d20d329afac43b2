v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=p1}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=p1b}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=p2}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=p2b}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=clk_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {min size input} -20 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=clk_n}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {min size input} -20 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 300 0 0 0 {name=l10 lab=clk_n}
C {devices/lab_pin.sym} 340 30 0 1 {name=l11 lab=clk_buf}
C {devices/lab_pin.sym} 340 0 0 1 {name=l12 lab=vdd}
T {min size} 300 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 170 0 1 {name=l13 lab=clk_buf}
C {devices/lab_pin.sym} 300 200 0 0 {name=l14 lab=clk_n}
C {devices/lab_pin.sym} 340 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 340 200 0 1 {name=l16 lab=vss}
T {min size} 300 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l18 lab=clk_n}
C {devices/lab_pin.sym} 660 30 0 1 {name=l19 lab=phase_a_stack}
C {devices/lab_pin.sym} 660 0 0 1 {name=l20 lab=vdd}
T {series pair, wider} 620 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 150 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 120 0 1 {name=l21 lab=phase_a_stack}
C {devices/lab_pin.sym} 620 150 0 0 {name=l22 lab=late_b}
C {devices/lab_pin.sym} 660 180 0 1 {name=l23 lab=phase_a}
C {devices/lab_pin.sym} 660 150 0 1 {name=l24 lab=vdd}
T {series pair, wider} 620 195 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 350 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 320 0 1 {name=l25 lab=phase_a}
C {devices/lab_pin.sym} 620 350 0 0 {name=l26 lab=clk_n}
C {devices/lab_pin.sym} 660 380 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 660 350 0 1 {name=l28 lab=vss}
T {min size} 620 395 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 350 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 320 0 1 {name=l29 lab=phase_a}
C {devices/lab_pin.sym} 780 350 0 0 {name=l30 lab=late_b}
C {devices/lab_pin.sym} 820 380 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 820 350 0 1 {name=l32 lab=vss}
T {min size} 780 395 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l34 lab=clk_buf}
C {devices/lab_pin.sym} 980 30 0 1 {name=l35 lab=phase_b_stack}
C {devices/lab_pin.sym} 980 0 0 1 {name=l36 lab=vdd}
T {series pair, wider} 940 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 150 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 120 0 1 {name=l37 lab=phase_b_stack}
C {devices/lab_pin.sym} 940 150 0 0 {name=l38 lab=late_a}
C {devices/lab_pin.sym} 980 180 0 1 {name=l39 lab=phase_b}
C {devices/lab_pin.sym} 980 150 0 1 {name=l40 lab=vdd}
T {series pair, wider} 940 195 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 350 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 320 0 1 {name=l41 lab=phase_b}
C {devices/lab_pin.sym} 940 350 0 0 {name=l42 lab=clk_buf}
C {devices/lab_pin.sym} 980 380 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 980 350 0 1 {name=l44 lab=vss}
T {min size} 940 395 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 350 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 320 0 1 {name=l45 lab=phase_b}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l46 lab=late_a}
C {devices/lab_pin.sym} 1140 380 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1140 350 0 1 {name=l48 lab=vss}
T {min size} 1100 395 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l50 lab=phase_a}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l51 lab=drive_a}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l52 lab=vdd}
T {drives the delay resistor} 1260 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l53 lab=drive_a}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l54 lab=phase_a}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l56 lab=vss}
T {drives the delay resistor} 1260 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R1
W=0.69
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l57 lab=drive_a}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l58 lab=ramp_a}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l59 lab=vss}
T {rc sets the dead time} 1580 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 0 0 0 {name=C1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l60 lab=ramp_a}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l61 lab=vss}
T {rc sets the dead time} 1900 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=M15 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l63 lab=ramp_a}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l64 lab=late_a}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l65 lab=vdd}
T {wide, threshold near vdd/2} 2220 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 200 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l66 lab=late_a}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l67 lab=ramp_a}
C {devices/lab_pin.sym} 2260 230 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 2260 200 0 1 {name=l69 lab=vss}
T {long l limits crowbar on the slow ramp} 2220 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 0 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -30 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l71 lab=phase_b}
C {devices/lab_pin.sym} 2580 30 0 1 {name=l72 lab=drive_b}
C {devices/lab_pin.sym} 2580 0 0 1 {name=l73 lab=vdd}
T {drives the delay resistor} 2540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 200 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 170 0 1 {name=l74 lab=drive_b}
C {devices/lab_pin.sym} 2540 200 0 0 {name=l75 lab=phase_b}
C {devices/lab_pin.sym} 2580 230 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 2580 200 0 1 {name=l77 lab=vss}
T {drives the delay resistor} 2540 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2880 0 0 0 {name=R2
W=0.69
L=300
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2880 -30 0 1 {name=l78 lab=drive_b}
C {devices/lab_pin.sym} 2880 30 0 1 {name=l79 lab=ramp_b}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l80 lab=vss}
T {rc sets the dead time} 2860 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=C2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -30 0 1 {name=l81 lab=ramp_b}
C {devices/lab_pin.sym} 3200 30 0 1 {name=l82 lab=vss}
T {rc sets the dead time} 3180 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3520 0 0 0 {name=M19 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3540 -30 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 3500 0 0 0 {name=l84 lab=ramp_b}
C {devices/lab_pin.sym} 3540 30 0 1 {name=l85 lab=late_b}
C {devices/lab_pin.sym} 3540 0 0 1 {name=l86 lab=vdd}
T {wide, threshold near vdd/2} 3500 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 200 0 0 {name=M20 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3540 170 0 1 {name=l87 lab=late_b}
C {devices/lab_pin.sym} 3500 200 0 0 {name=l88 lab=ramp_b}
C {devices/lab_pin.sym} 3540 230 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 3540 200 0 1 {name=l90 lab=vss}
T {long l limits crowbar on the slow ramp} 3500 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 0 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 -30 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l92 lab=phase_a}
C {devices/lab_pin.sym} 3860 30 0 1 {name=l93 lab=idle_stack}
C {devices/lab_pin.sym} 3860 0 0 1 {name=l94 lab=vdd}
T {series pair, wider} 3820 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 150 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 120 0 1 {name=l95 lab=idle_stack}
C {devices/lab_pin.sym} 3820 150 0 0 {name=l96 lab=phase_b}
C {devices/lab_pin.sym} 3860 180 0 1 {name=l97 lab=idle}
C {devices/lab_pin.sym} 3860 150 0 1 {name=l98 lab=vdd}
T {series pair, wider} 3820 195 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 350 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 320 0 1 {name=l99 lab=idle}
C {devices/lab_pin.sym} 3820 350 0 0 {name=l100 lab=phase_a}
C {devices/lab_pin.sym} 3860 380 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 3860 350 0 1 {name=l102 lab=vss}
T {min size} 3820 395 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 350 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 320 0 1 {name=l103 lab=idle}
C {devices/lab_pin.sym} 3980 350 0 0 {name=l104 lab=phase_b}
C {devices/lab_pin.sym} 4020 380 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 4020 350 0 1 {name=l106 lab=vss}
T {min size} 3980 395 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l108 lab=idle}
C {devices/lab_pin.sym} 20 730 0 1 {name=l109 lab=idle_n}
C {devices/lab_pin.sym} 20 700 0 1 {name=l110 lab=vdd}
T {min size} -20 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l111 lab=idle_n}
C {devices/lab_pin.sym} -20 900 0 0 {name=l112 lab=idle}
C {devices/lab_pin.sym} 20 930 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=l114 lab=vss}
T {min size} -20 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 700 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 670 0 1 {name=l115 lab=hold}
C {devices/lab_pin.sym} 300 700 0 0 {name=l116 lab=idle}
C {devices/lab_pin.sym} 340 730 0 1 {name=l117 lab=en}
C {devices/lab_pin.sym} 340 700 0 1 {name=l118 lab=vss}
T {min size latch input} 300 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 900 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 870 0 1 {name=l119 lab=hold}
C {devices/lab_pin.sym} 300 900 0 0 {name=l120 lab=idle_n}
C {devices/lab_pin.sym} 340 930 0 1 {name=l121 lab=en}
C {devices/lab_pin.sym} 340 900 0 1 {name=l122 lab=vdd}
T {min size latch input} 300 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 700 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 670 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 620 700 0 0 {name=l124 lab=hold}
C {devices/lab_pin.sym} 660 730 0 1 {name=l125 lab=enable_n}
C {devices/lab_pin.sym} 660 700 0 1 {name=l126 lab=vdd}
T {min size} 620 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 900 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 870 0 1 {name=l127 lab=enable_n}
C {devices/lab_pin.sym} 620 900 0 0 {name=l128 lab=hold}
C {devices/lab_pin.sym} 660 930 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 660 900 0 1 {name=l130 lab=vss}
T {min size} 620 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 700 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 670 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 940 700 0 0 {name=l132 lab=enable_n}
C {devices/lab_pin.sym} 980 730 0 1 {name=l133 lab=enable}
C {devices/lab_pin.sym} 980 700 0 1 {name=l134 lab=vdd}
T {min size} 940 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 900 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 870 0 1 {name=l135 lab=enable}
C {devices/lab_pin.sym} 940 900 0 0 {name=l136 lab=enable_n}
C {devices/lab_pin.sym} 980 930 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 980 900 0 1 {name=l138 lab=vss}
T {min size} 940 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 700 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 670 0 1 {name=l139 lab=hold}
C {devices/lab_pin.sym} 1260 700 0 0 {name=l140 lab=idle_n}
C {devices/lab_pin.sym} 1300 730 0 1 {name=l141 lab=enable}
C {devices/lab_pin.sym} 1300 700 0 1 {name=l142 lab=vss}
T {min size latch keeper} 1260 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 900 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 870 0 1 {name=l143 lab=hold}
C {devices/lab_pin.sym} 1260 900 0 0 {name=l144 lab=idle}
C {devices/lab_pin.sym} 1300 930 0 1 {name=l145 lab=enable}
C {devices/lab_pin.sym} 1300 900 0 1 {name=l146 lab=vdd}
T {min size latch keeper} 1260 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l148 lab=phase_a}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l149 lab=phase_a_n}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l150 lab=vdd}
T {lag so the latch shuts first} 1580 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l151 lab=phase_a_n}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l152 lab=phase_a}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l154 lab=vss}
T {lag so the latch shuts first} 1580 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 700 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 670 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1900 700 0 0 {name=l156 lab=phase_a_n}
C {devices/lab_pin.sym} 1940 730 0 1 {name=l157 lab=phase_a_buf}
C {devices/lab_pin.sym} 1940 700 0 1 {name=l158 lab=vdd}
T {lag so the latch shuts first} 1900 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 900 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 870 0 1 {name=l159 lab=phase_a_buf}
C {devices/lab_pin.sym} 1900 900 0 0 {name=l160 lab=phase_a_n}
C {devices/lab_pin.sym} 1940 930 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 1940 900 0 1 {name=l162 lab=vss}
T {lag so the latch shuts first} 1900 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 700 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 670 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 2220 700 0 0 {name=l164 lab=phase_a_buf}
C {devices/lab_pin.sym} 2260 730 0 1 {name=l165 lab=p1_n}
C {devices/lab_pin.sym} 2260 700 0 1 {name=l166 lab=vdd}
T {drives predrivers} 2220 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 700 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l168 lab=enable}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l169 lab=p1_n}
C {devices/lab_pin.sym} 2420 700 0 1 {name=l170 lab=vdd}
T {drives predrivers} 2380 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 900 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 870 0 1 {name=l171 lab=p1_n}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l172 lab=phase_a_buf}
C {devices/lab_pin.sym} 2260 930 0 1 {name=l173 lab=p1_n_stack}
C {devices/lab_pin.sym} 2260 900 0 1 {name=l174 lab=vss}
T {series pair, drives predrivers} 2220 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1050 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1020 0 1 {name=l175 lab=p1_n_stack}
C {devices/lab_pin.sym} 2220 1050 0 0 {name=l176 lab=enable}
C {devices/lab_pin.sym} 2260 1080 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 2260 1050 0 1 {name=l178 lab=vss}
T {series pair, drives predrivers} 2220 1095 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 700 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 670 0 1 {name=l179 lab=p1_pass}
C {devices/lab_pin.sym} 2540 700 0 0 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 2580 730 0 1 {name=l181 lab=p1_n}
C {devices/lab_pin.sym} 2580 700 0 1 {name=l182 lab=vss}
T {always on, matches the inverter delay} 2540 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 900 0 0 {name=M44 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 870 0 1 {name=l183 lab=p1_pass}
C {devices/lab_pin.sym} 2540 900 0 0 {name=l184 lab=vss}
C {devices/lab_pin.sym} 2580 930 0 1 {name=l185 lab=p1_n}
C {devices/lab_pin.sym} 2580 900 0 1 {name=l186 lab=vdd}
T {always on, matches the inverter delay} 2540 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 700 0 0 {name=M45 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 670 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 2860 700 0 0 {name=l188 lab=p1_n}
C {devices/lab_pin.sym} 2900 730 0 1 {name=l189 lab=p1_mid}
C {devices/lab_pin.sym} 2900 700 0 1 {name=l190 lab=vdd}
T {predriver} 2860 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 900 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 870 0 1 {name=l191 lab=p1_mid}
C {devices/lab_pin.sym} 2860 900 0 0 {name=l192 lab=p1_n}
C {devices/lab_pin.sym} 2900 930 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 2900 900 0 1 {name=l194 lab=vss}
T {predriver} 2860 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 700 0 0 {name=M47 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 670 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 3180 700 0 0 {name=l196 lab=p1_pass}
C {devices/lab_pin.sym} 3220 730 0 1 {name=l197 lab=p1}
C {devices/lab_pin.sym} 3220 700 0 1 {name=l198 lab=vdd}
T {0.3 pF in 5 ns at ss_cold} 3180 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 900 0 0 {name=M48 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 870 0 1 {name=l199 lab=p1}
C {devices/lab_pin.sym} 3180 900 0 0 {name=l200 lab=p1_pass}
C {devices/lab_pin.sym} 3220 930 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 3220 900 0 1 {name=l202 lab=vss}
T {0.3 pF in 5 ns at ss_cold} 3180 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3520 700 0 0 {name=M49 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3540 670 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 3500 700 0 0 {name=l204 lab=p1_mid}
C {devices/lab_pin.sym} 3540 730 0 1 {name=l205 lab=p1b}
C {devices/lab_pin.sym} 3540 700 0 1 {name=l206 lab=vdd}
T {0.3 pF in 5 ns at ss_cold} 3500 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 900 0 0 {name=M50 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3540 870 0 1 {name=l207 lab=p1b}
C {devices/lab_pin.sym} 3500 900 0 0 {name=l208 lab=p1_mid}
C {devices/lab_pin.sym} 3540 930 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} 3540 900 0 1 {name=l210 lab=vss}
T {0.3 pF in 5 ns at ss_cold} 3500 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 700 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 670 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 3820 700 0 0 {name=l212 lab=phase_b}
C {devices/lab_pin.sym} 3860 730 0 1 {name=l213 lab=phase_b_n}
C {devices/lab_pin.sym} 3860 700 0 1 {name=l214 lab=vdd}
T {lag so the latch shuts first} 3820 745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 900 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 870 0 1 {name=l215 lab=phase_b_n}
C {devices/lab_pin.sym} 3820 900 0 0 {name=l216 lab=phase_b}
C {devices/lab_pin.sym} 3860 930 0 1 {name=l217 lab=vss}
C {devices/lab_pin.sym} 3860 900 0 1 {name=l218 lab=vss}
T {lag so the latch shuts first} 3820 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M53 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l219 lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l220 lab=phase_b_n}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l221 lab=phase_b_buf}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l222 lab=vdd}
T {lag so the latch shuts first} -20 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l223 lab=phase_b_buf}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l224 lab=phase_b_n}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l225 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l226 lab=vss}
T {lag so the latch shuts first} -20 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1400 0 0 {name=M55 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1370 0 1 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l228 lab=phase_b_buf}
C {devices/lab_pin.sym} 340 1430 0 1 {name=l229 lab=p2_n}
C {devices/lab_pin.sym} 340 1400 0 1 {name=l230 lab=vdd}
T {drives predrivers} 300 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1400 0 0 {name=M56 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1370 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 460 1400 0 0 {name=l232 lab=enable}
C {devices/lab_pin.sym} 500 1430 0 1 {name=l233 lab=p2_n}
C {devices/lab_pin.sym} 500 1400 0 1 {name=l234 lab=vdd}
T {drives predrivers} 460 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1600 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1570 0 1 {name=l235 lab=p2_n}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l236 lab=phase_b_buf}
C {devices/lab_pin.sym} 340 1630 0 1 {name=l237 lab=p2_n_stack}
C {devices/lab_pin.sym} 340 1600 0 1 {name=l238 lab=vss}
T {series pair, drives predrivers} 300 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1750 0 0 {name=M58 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 1720 0 1 {name=l239 lab=p2_n_stack}
C {devices/lab_pin.sym} 300 1750 0 0 {name=l240 lab=enable}
C {devices/lab_pin.sym} 340 1780 0 1 {name=l241 lab=vss}
C {devices/lab_pin.sym} 340 1750 0 1 {name=l242 lab=vss}
T {series pair, drives predrivers} 300 1795 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1400 0 0 {name=M59 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1370 0 1 {name=l243 lab=p2_pass}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l244 lab=vdd}
C {devices/lab_pin.sym} 660 1430 0 1 {name=l245 lab=p2_n}
C {devices/lab_pin.sym} 660 1400 0 1 {name=l246 lab=vss}
T {always on, matches the inverter delay} 620 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1600 0 0 {name=M60 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l247 lab=p2_pass}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l248 lab=vss}
C {devices/lab_pin.sym} 660 1630 0 1 {name=l249 lab=p2_n}
C {devices/lab_pin.sym} 660 1600 0 1 {name=l250 lab=vdd}
T {always on, matches the inverter delay} 620 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1400 0 0 {name=M61 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l252 lab=p2_n}
C {devices/lab_pin.sym} 980 1430 0 1 {name=l253 lab=p2_mid}
C {devices/lab_pin.sym} 980 1400 0 1 {name=l254 lab=vdd}
T {predriver} 940 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1600 0 0 {name=M62 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1570 0 1 {name=l255 lab=p2_mid}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l256 lab=p2_n}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l257 lab=vss}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l258 lab=vss}
T {predriver} 940 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1400 0 0 {name=M63 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1370 0 1 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l260 lab=p2_pass}
C {devices/lab_pin.sym} 1300 1430 0 1 {name=l261 lab=p2}
C {devices/lab_pin.sym} 1300 1400 0 1 {name=l262 lab=vdd}
T {0.3 pF in 5 ns at ss_cold} 1260 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1600 0 0 {name=M64 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1570 0 1 {name=l263 lab=p2}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l264 lab=p2_pass}
C {devices/lab_pin.sym} 1300 1630 0 1 {name=l265 lab=vss}
C {devices/lab_pin.sym} 1300 1600 0 1 {name=l266 lab=vss}
T {0.3 pF in 5 ns at ss_cold} 1260 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=M65 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l267 lab=vdd}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l268 lab=p2_mid}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l269 lab=p2b}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l270 lab=vdd}
T {0.3 pF in 5 ns at ss_cold} 1580 1445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=M66 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 1 {name=l271 lab=p2b}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l272 lab=p2_mid}
C {devices/lab_pin.sym} 1620 1630 0 1 {name=l273 lab=vss}
C {devices/lab_pin.sym} 1620 1600 0 1 {name=l274 lab=vss}
T {0.3 pF in 5 ns at ss_cold} 1580 1645 0 0 0.15 0.15 {}
C {devices/capa.sym} 1920 1400 0 0 {name=Cwire_p1 m=1 value=40f}
C {devices/lab_pin.sym} 1920 1370 0 1 {name=l275 lab=p1}
C {devices/lab_pin.sym} 1920 1430 0 1 {name=l276 lab=vss}
T {wire estimate to the switches} 1900 1445 0 0 0.15 0.15 {}
C {devices/capa.sym} 2240 1400 0 0 {name=Cwire_p1b m=1 value=40f}
C {devices/lab_pin.sym} 2240 1370 0 1 {name=l277 lab=p1b}
C {devices/lab_pin.sym} 2240 1430 0 1 {name=l278 lab=vss}
T {wire estimate to the switches} 2220 1445 0 0 0.15 0.15 {}
C {devices/capa.sym} 2560 1400 0 0 {name=Cwire_p2 m=1 value=40f}
C {devices/lab_pin.sym} 2560 1370 0 1 {name=l279 lab=p2}
C {devices/lab_pin.sym} 2560 1430 0 1 {name=l280 lab=vss}
T {wire estimate to the switches} 2540 1445 0 0 0.15 0.15 {}
C {devices/capa.sym} 2880 1400 0 0 {name=Cwire_p2b m=1 value=40f}
C {devices/lab_pin.sym} 2880 1370 0 1 {name=l281 lab=p2b}
C {devices/lab_pin.sym} 2880 1430 0 1 {name=l282 lab=vss}
T {wire estimate to the switches} 2860 1445 0 0 0.15 0.15 {}
