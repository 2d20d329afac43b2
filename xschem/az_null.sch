v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -400 50 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 100 0 0 {name=p3 lab=nip}
C {devices/ipin.sym} -400 150 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=cn}
C {devices/ipin.sym} -400 250 0 0 {name=p6 lab=cnr}
C {devices/ipin.sym} -400 300 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} -400 350 0 0 {name=p8 lab=vbpc}
C {devices/ipin.sym} -400 400 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -400 450 0 0 {name=p10 lab=vbnc}
C {devices/opin.sym} -400 500 0 0 {name=p11 lab=nout}
T {vbnc is left open: at its level the output cascode would sit in triode with nout near vhold,} -400 600 0 0 0.2 0.2 {}
T {so both nmos cascodes take a local gate bias from mdiode} -400 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Msource1_1 L=2 W=3.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=source1_1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {series stack of vbp units, about 1.1 uA} 150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=Msource1_2 L=2 W=3.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 20 180 0 1 {name=l6 lab=source1_2}
C {devices/lab_pin.sym} 20 120 0 1 {name=l7 lab=source1_1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vdd}
T {stack segment} 150 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Msource1_3 L=2 W=3.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 20 330 0 1 {name=l10 lab=source1_3}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 lab=source1_2}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=vdd}
T {stack segment} 150 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=Msource1_4 L=2 W=3.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 450 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 20 480 0 1 {name=l14 lab=fold1}
C {devices/lab_pin.sym} 20 420 0 1 {name=l15 lab=source1_3}
C {devices/lab_pin.sym} 20 450 0 1 {name=l16 lab=vdd}
T {stack segment} 150 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Msource2_1 L=2 W=3.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 620 30 0 1 {name=l18 lab=source2_1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 lab=vdd}
T {series stack of vbp units, about 1.1 uA} 750 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=Msource2_2 L=2 W=3.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 150 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 620 180 0 1 {name=l22 lab=source2_2}
C {devices/lab_pin.sym} 620 120 0 1 {name=l23 lab=source2_1}
C {devices/lab_pin.sym} 620 150 0 1 {name=l24 lab=vdd}
T {stack segment} 750 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=Msource2_3 L=2 W=3.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 300 0 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 620 330 0 1 {name=l26 lab=source2_3}
C {devices/lab_pin.sym} 620 270 0 1 {name=l27 lab=source2_2}
C {devices/lab_pin.sym} 620 300 0 1 {name=l28 lab=vdd}
T {stack segment} 750 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=Msource2_4 L=2 W=3.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 450 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 620 480 0 1 {name=l30 lab=fold2}
C {devices/lab_pin.sym} 620 420 0 1 {name=l31 lab=source2_3}
C {devices/lab_pin.sym} 620 450 0 1 {name=l32 lab=vdd}
T {stack segment} 750 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=Mcascode_p1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=l33 lab=vbpc}
C {devices/lab_pin.sym} 20 730 0 1 {name=l34 lab=mirror}
C {devices/lab_pin.sym} 20 670 0 1 {name=l35 lab=fold1}
C {devices/lab_pin.sym} 20 700 0 1 {name=l36 lab=vdd}
T {minimum width, low density at 0.25 uA} 150 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=Mcascode_p2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 700 0 0 {name=l37 lab=vbpc}
C {devices/lab_pin.sym} 620 730 0 1 {name=l38 lab=nout}
C {devices/lab_pin.sym} 620 670 0 1 {name=l39 lab=fold2}
C {devices/lab_pin.sym} 620 700 0 1 {name=l40 lab=vdd}
T {minimum width, low density at 0.25 uA} 750 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mpair1 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 900 0 0 {name=l41 lab=nip}
C {devices/lab_pin.sym} 20 870 0 1 {name=l42 lab=fold1}
C {devices/lab_pin.sym} 20 930 0 1 {name=l43 lab=common}
C {devices/lab_pin.sym} 20 900 0 1 {name=l44 lab=vss}
T {weak inversion, gm about 21 uS, area for offset} 150 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=Mpair2 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 900 0 0 {name=l45 lab=inn}
C {devices/lab_pin.sym} 620 870 0 1 {name=l46 lab=fold2}
C {devices/lab_pin.sym} 620 930 0 1 {name=l47 lab=common}
C {devices/lab_pin.sym} 620 900 0 1 {name=l48 lab=vss}
T {weak inversion, gm about 21 uS, area for offset} 750 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Mcascode_n1 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l49 lab=cascode_bias}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l50 lab=mirror}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l51 lab=sum1}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l52 lab=vss}
T {wide, saturates with 0.15 V across it} 150 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=Mcascode_n2 L=2 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l53 lab=cascode_bias}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l54 lab=nout}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l55 lab=sum2}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l56 lab=vss}
T {wide, saturates with 0.15 V across it} 750 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Mmirror1 L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l57 lab=mirror}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l58 lab=sum1}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l60 lab=vss}
T {long, for output resistance at 0.12 V} 150 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=Mmirror2 L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l61 lab=mirror}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l62 lab=sum2}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l64 lab=vss}
T {long, for output resistance at 0.12 V} 750 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=Mtail1 L=2 W=2.49 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l65 lab=vbn}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l66 lab=common}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l67 lab=tail1}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l68 lab=vss}
T {series stack of vbn units, 1.8 uA} 150 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1650 0 0 {name=Mtail2 L=2 W=2.49 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l69 lab=vbn}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l70 lab=tail1}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l71 lab=tail2}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l72 lab=vss}
T {stack segment} 150 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=Mtail3 L=2 W=2.49 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l73 lab=vbn}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l74 lab=tail2}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l76 lab=vss}
T {stack segment} 150 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Mauxtail1 L=2 W=0.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l77 lab=vbp}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l78 lab=aux_tail1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l80 lab=vdd}
T {series stack of vbp units, about 0.3 uA} 1550 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 150 0 0 {name=Mauxtail2 L=2 W=0.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l81 lab=vbp}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l82 lab=aux_tail2}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l83 lab=aux_tail1}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l84 lab=vdd}
T {stack segment} 1550 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=Mauxtail3 L=2 W=0.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l85 lab=vbp}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l86 lab=aux_tail3}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l87 lab=aux_tail2}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l88 lab=vdd}
T {stack segment} 1550 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 450 0 0 {name=Mauxtail4 L=2 W=0.72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l89 lab=vbp}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l90 lab=aux_common}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l91 lab=aux_tail3}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l92 lab=vdd}
T {stack segment} 1550 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=Maux1 L=1 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l93 lab=cn}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l94 lab=sum2}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l95 lab=aux_common}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l96 lab=aux_common}
T {wide, weak inversion, well on source for headroom} 1550 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=Maux2 L=1 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l97 lab=cnr}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l98 lab=sum1}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l99 lab=aux_common}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l100 lab=aux_common}
T {wide, weak inversion, well on source for headroom} 2150 690 0 0 0.2 0.2 {}
T {cn drives the output side, so a rise of cn lowers nout as inn does} 1400 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=Mbias1 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l101 lab=vbp}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l102 lab=bias1}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l104 lab=vdd}
T {series stack of vbp units, about 0.25 uA} 2750 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 150 0 0 {name=Mbias2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 150 0 0 {name=l105 lab=vbp}
C {devices/lab_pin.sym} 2620 180 0 1 {name=l106 lab=bias2}
C {devices/lab_pin.sym} 2620 120 0 1 {name=l107 lab=bias1}
C {devices/lab_pin.sym} 2620 150 0 1 {name=l108 lab=vdd}
T {stack segment} 2750 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 300 0 0 {name=Mbias3 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l109 lab=vbp}
C {devices/lab_pin.sym} 2620 330 0 1 {name=l110 lab=bias3}
C {devices/lab_pin.sym} 2620 270 0 1 {name=l111 lab=bias2}
C {devices/lab_pin.sym} 2620 300 0 1 {name=l112 lab=vdd}
T {stack segment} 2750 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 450 0 0 {name=Mbias4 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 450 0 0 {name=l113 lab=vbp}
C {devices/lab_pin.sym} 2620 480 0 1 {name=l114 lab=cascode_bias}
C {devices/lab_pin.sym} 2620 420 0 1 {name=l115 lab=bias3}
C {devices/lab_pin.sym} 2620 450 0 1 {name=l116 lab=vdd}
T {stack segment} 2750 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 700 0 0 {name=Mdiode L=2 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l117 lab=cascode_bias}
C {devices/lab_pin.sym} 2620 670 0 1 {name=l118 lab=cascode_bias}
C {devices/lab_pin.sym} 2620 730 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2620 700 0 1 {name=l120 lab=vss}
T {dense diode, sets sum1 and sum2 near 0.12 V} 2750 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1100 0 0 {name=Cwire m=1 value=20f}
C {devices/lab_pin.sym} 2000 1070 0 1 {name=l121 lab=nout}
C {devices/lab_pin.sym} 2000 1130 0 1 {name=l122 lab=vss}
T {wire estimate of nout} 2060 1090 0 0 0.2 0.2 {}
