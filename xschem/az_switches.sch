v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 50 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 100 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 150 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=vhold}
C {devices/ipin.sym} -400 250 0 0 {name=p6 lab=nout}
C {devices/opin.sym} -400 300 0 0 {name=p7 lab=nip}
C {devices/opin.sym} -400 350 0 0 {name=p8 lab=cn}
C {devices/opin.sym} -400 400 0 0 {name=p9 lab=cnr}
C {devices/ipin.sym} -400 450 0 0 {name=p10 lab=p1}
C {devices/ipin.sym} -400 500 0 0 {name=p11 lab=p1b}
C {devices/ipin.sym} -400 550 0 0 {name=p12 lab=p2}
C {devices/ipin.sym} -400 600 0 0 {name=p13 lab=p2b}
C {devices/ipin.sym} -400 650 0 0 {name=p14 lab=preset}
T {vdd and p1b are unused because every switch is a single nmos} -400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Ms1p L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=p2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=nip}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {wide, weak inversion at 0.9 V on ss cold} 150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Ms1n L=0.15 W=36 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 lab=p2b}
C {devices/lab_pin.sym} 20 170 0 1 {name=l6 lab=inn}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=nip}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {wide, weak inversion at 0.9 V on ss cold} 150 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Ms2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l9 lab=p1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l10 lab=nout}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 lab=cn}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {same as s3 in the core: each leaves on nout the charge that the other takes back} 150 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Ms2r L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l13 lab=p1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l14 lab=vhold}
C {devices/lab_pin.sym} 20 630 0 1 {name=l15 lab=cnr}
C {devices/lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {copy of ms2, so injection cancels} 150 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=Ms1p_dummy L=0.15 W=18 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l201 lab=p2b}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l202 lab=inp}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l203 lab=inp}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l204 lab=vss}
T {half of ms1p on the opposite gate, so inp sees no net charge at a p2 edge} 150 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Ms1n_dummy L=0.15 W=18 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l205 lab=p2}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l206 lab=inn}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l207 lab=inn}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l208 lab=vss}
T {half of ms1n on the opposite gate, so inn sees no net charge at a p2b edge} 150 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mpreset L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l209 lab=preset}
C {devices/lab_pin.sym} 20 770 0 1 {name=l210 lab=vhold}
C {devices/lab_pin.sym} 20 830 0 1 {name=l211 lab=cn}
C {devices/lab_pin.sym} 20 800 0 1 {name=l212 lab=vss}
T {ties cn to vhold from power-up until the loops start} 150 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Mpreset_r L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l213 lab=preset}
C {devices/lab_pin.sym} 20 970 0 1 {name=l214 lab=vhold}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l215 lab=cnr}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l216 lab=vss}
T {identical to mpreset, so their injection is common} 150 990 0 0 0.2 0.2 {}
T {38 square hold units near the largest drawn size, top plate on the hold node} 700 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=Chold1 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l17 lab=cn}
C {devices/lab_pin.sym} 700 30 0 1 {name=l18 lab=vss}
T {unit of cn} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=Chold2 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l19 lab=cn}
C {devices/lab_pin.sym} 900 30 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=Chold3 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l21 lab=cn}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=Chold4 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l23 lab=cn}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=Chold5 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l25 lab=cn}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=Chold6 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l27 lab=cn}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=Chold7 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l29 lab=cn}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=Chold8 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l31 lab=cn}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 0 0 0 {name=Chold9 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l33 lab=cn}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=Chold10 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -30 0 1 {name=l35 lab=cn}
C {devices/lab_pin.sym} 2500 30 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=Chold11 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 70 0 1 {name=l37 lab=cn}
C {devices/lab_pin.sym} 700 130 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=Chold12 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 1 {name=l39 lab=cn}
C {devices/lab_pin.sym} 900 130 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 100 0 0 {name=Chold13 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l41 lab=cn}
C {devices/lab_pin.sym} 1100 130 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 100 0 0 {name=Chold14 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 70 0 1 {name=l43 lab=cn}
C {devices/lab_pin.sym} 1300 130 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 100 0 0 {name=Chold15 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 70 0 1 {name=l45 lab=cn}
C {devices/lab_pin.sym} 1500 130 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 100 0 0 {name=Chold16 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l47 lab=cn}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 100 0 0 {name=Chold17 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 70 0 1 {name=l49 lab=cn}
C {devices/lab_pin.sym} 1900 130 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 100 0 0 {name=Chold18 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 70 0 1 {name=l51 lab=cn}
C {devices/lab_pin.sym} 2100 130 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 100 0 0 {name=Chold19 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 70 0 1 {name=l53 lab=cn}
C {devices/lab_pin.sym} 2300 130 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 100 0 0 {name=Chold20 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 70 0 1 {name=l55 lab=cn}
C {devices/lab_pin.sym} 2500 130 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=Chold21 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 1 {name=l57 lab=cn}
C {devices/lab_pin.sym} 700 230 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=Chold22 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 170 0 1 {name=l59 lab=cn}
C {devices/lab_pin.sym} 900 230 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=Chold23 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l61 lab=cn}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 200 0 0 {name=Chold24 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l63 lab=cn}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=Chold25 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l65 lab=cn}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 200 0 0 {name=Chold26 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l67 lab=cn}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 200 0 0 {name=Chold27 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 170 0 1 {name=l69 lab=cn}
C {devices/lab_pin.sym} 1900 230 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 200 0 0 {name=Chold28 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l71 lab=cn}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 200 0 0 {name=Chold29 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 170 0 1 {name=l73 lab=cn}
C {devices/lab_pin.sym} 2300 230 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 200 0 0 {name=Chold30 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 170 0 1 {name=l75 lab=cn}
C {devices/lab_pin.sym} 2500 230 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=Chold31 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 1 {name=l77 lab=cn}
C {devices/lab_pin.sym} 700 330 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=Chold32 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 1 {name=l79 lab=cn}
C {devices/lab_pin.sym} 900 330 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 300 0 0 {name=Chold33 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 270 0 1 {name=l81 lab=cn}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=Chold34 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l83 lab=cn}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=Chold35 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l85 lab=cn}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=Chold36 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l87 lab=cn}
C {devices/lab_pin.sym} 1700 330 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 300 0 0 {name=Chold37 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 270 0 1 {name=l89 lab=cn}
C {devices/lab_pin.sym} 1900 330 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=Chold38 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l91 lab=cn}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 500 0 0 {name=Cdummy1 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 470 0 1 {name=l93 lab=cnr}
C {devices/lab_pin.sym} 700 530 0 1 {name=l94 lab=vss}
T {unit of cnr} 760 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 500 0 0 {name=Cdummy2 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 1 {name=l95 lab=cnr}
C {devices/lab_pin.sym} 900 530 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 500 0 0 {name=Cdummy3 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l97 lab=cnr}
C {devices/lab_pin.sym} 1100 530 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 500 0 0 {name=Cdummy4 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l99 lab=cnr}
C {devices/lab_pin.sym} 1300 530 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 500 0 0 {name=Cdummy5 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l101 lab=cnr}
C {devices/lab_pin.sym} 1500 530 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 500 0 0 {name=Cdummy6 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l103 lab=cnr}
C {devices/lab_pin.sym} 1700 530 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 500 0 0 {name=Cdummy7 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 470 0 1 {name=l105 lab=cnr}
C {devices/lab_pin.sym} 1900 530 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 500 0 0 {name=Cdummy8 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 470 0 1 {name=l107 lab=cnr}
C {devices/lab_pin.sym} 2100 530 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 500 0 0 {name=Cdummy9 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 470 0 1 {name=l109 lab=cnr}
C {devices/lab_pin.sym} 2300 530 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 500 0 0 {name=Cdummy10 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 470 0 1 {name=l111 lab=cnr}
C {devices/lab_pin.sym} 2500 530 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=Cdummy11 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 1 {name=l113 lab=cnr}
C {devices/lab_pin.sym} 700 630 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=Cdummy12 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 1 {name=l115 lab=cnr}
C {devices/lab_pin.sym} 900 630 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=Cdummy13 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l117 lab=cnr}
C {devices/lab_pin.sym} 1100 630 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 600 0 0 {name=Cdummy14 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l119 lab=cnr}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=Cdummy15 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l121 lab=cnr}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 600 0 0 {name=Cdummy16 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l123 lab=cnr}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 600 0 0 {name=Cdummy17 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 570 0 1 {name=l125 lab=cnr}
C {devices/lab_pin.sym} 1900 630 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 600 0 0 {name=Cdummy18 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l127 lab=cnr}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 600 0 0 {name=Cdummy19 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 570 0 1 {name=l129 lab=cnr}
C {devices/lab_pin.sym} 2300 630 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 600 0 0 {name=Cdummy20 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 570 0 1 {name=l131 lab=cnr}
C {devices/lab_pin.sym} 2500 630 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 700 0 0 {name=Cdummy21 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 670 0 1 {name=l133 lab=cnr}
C {devices/lab_pin.sym} 700 730 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 700 0 0 {name=Cdummy22 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 670 0 1 {name=l135 lab=cnr}
C {devices/lab_pin.sym} 900 730 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 700 0 0 {name=Cdummy23 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l137 lab=cnr}
C {devices/lab_pin.sym} 1100 730 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 700 0 0 {name=Cdummy24 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 670 0 1 {name=l139 lab=cnr}
C {devices/lab_pin.sym} 1300 730 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 700 0 0 {name=Cdummy25 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 670 0 1 {name=l141 lab=cnr}
C {devices/lab_pin.sym} 1500 730 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 700 0 0 {name=Cdummy26 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 670 0 1 {name=l143 lab=cnr}
C {devices/lab_pin.sym} 1700 730 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 700 0 0 {name=Cdummy27 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 670 0 1 {name=l145 lab=cnr}
C {devices/lab_pin.sym} 1900 730 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 700 0 0 {name=Cdummy28 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 670 0 1 {name=l147 lab=cnr}
C {devices/lab_pin.sym} 2100 730 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 700 0 0 {name=Cdummy29 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 670 0 1 {name=l149 lab=cnr}
C {devices/lab_pin.sym} 2300 730 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 700 0 0 {name=Cdummy30 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 670 0 1 {name=l151 lab=cnr}
C {devices/lab_pin.sym} 2500 730 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 800 0 0 {name=Cdummy31 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 770 0 1 {name=l153 lab=cnr}
C {devices/lab_pin.sym} 700 830 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=Cdummy32 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 1 {name=l155 lab=cnr}
C {devices/lab_pin.sym} 900 830 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 800 0 0 {name=Cdummy33 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 770 0 1 {name=l157 lab=cnr}
C {devices/lab_pin.sym} 1100 830 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 800 0 0 {name=Cdummy34 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l159 lab=cnr}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=Cdummy35 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l161 lab=cnr}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 800 0 0 {name=Cdummy36 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 770 0 1 {name=l163 lab=cnr}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 800 0 0 {name=Cdummy37 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 770 0 1 {name=l165 lab=cnr}
C {devices/lab_pin.sym} 1900 830 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 800 0 0 {name=Cdummy38 model=cap_mim_m3_1 W=29.6 L=29.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 770 0 1 {name=l167 lab=cnr}
C {devices/lab_pin.sym} 2100 830 0 1 {name=l168 lab=vss}
C {devices/capa.sym} 0 1200 0 0 {name=Cwire_nip m=1 value=20f}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l169 lab=nip}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l170 lab=vss}
T {wire estimate of nip} 60 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1200 0 0 {name=Cwire_cn m=1 value=20f}
C {devices/lab_pin.sym} 300 1170 0 1 {name=l171 lab=cn}
C {devices/lab_pin.sym} 300 1230 0 1 {name=l172 lab=vss}
T {wire estimate of cn} 360 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1200 0 0 {name=Cwire_cnr m=1 value=20f}
C {devices/lab_pin.sym} 600 1170 0 1 {name=l173 lab=cnr}
C {devices/lab_pin.sym} 600 1230 0 1 {name=l174 lab=vss}
T {wire estimate of cnr} 660 1190 0 0 0.2 0.2 {}
