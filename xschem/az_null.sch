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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mpair1 L=2 W=300 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=nip}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=fold1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=common}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {short for little input capacitance on inp in phase B, wide for weak inversion at every corner} 150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mpair2 L=2 W=300 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l5 lab=inn}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l6 lab=fold2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=common}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {short for little input capacitance on inp in phase B, wide for weak inversion at every corner} 750 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mtail L=2.35 W=64.4 nf=34 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 20 170 0 1 {name=l10 lab=common}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {about 35 uA, longer than the vbn reference so that it carries more at ss cold, where gm,null is short} 150 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Msource1 L=8 W=44 nf=44 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l13 lab=pgate}
C {devices/lab_pin.sym} 20 430 0 1 {name=l14 lab=fold1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l16 lab=vdd}
T {forty-four fingers, strong inversion, low gm} 150 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=Msource2 L=8 W=44 nf=44 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 400 0 0 {name=l17 lab=pgate}
C {devices/lab_pin.sym} 620 430 0 1 {name=l18 lab=fold2}
C {devices/lab_pin.sym} 620 370 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 620 400 0 1 {name=l20 lab=vdd}
T {forty-four fingers, strong inversion, low gm} 750 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=Mdiode_p L=8 W=40 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l21 lab=pgate}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l22 lab=pgate}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l24 lab=vdd}
T {forty fingers, carries the replica current} 1350 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mreplica L=2.35 W=32.2 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l26 lab=pgate}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l28 lab=vss}
T {half of the tail at its length} 1350 190 0 0 0.2 0.2 {}
T {each fold node carries a tenth more than its pair device, and the cascode's share of the rest must cover the auxiliary pair's swing over the hold span} 0 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=Mcascode_p1 L=4 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=l29 lab=vbpc}
C {devices/lab_pin.sym} 20 730 0 1 {name=l30 lab=mirror}
C {devices/lab_pin.sym} 20 670 0 1 {name=l31 lab=fold1}
C {devices/lab_pin.sym} 20 700 0 1 {name=l32 lab=vdd}
T {two fingers, long for output resistance} 150 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=Mcascode_p2 L=4 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 700 0 0 {name=l33 lab=vbpc}
C {devices/lab_pin.sym} 620 730 0 1 {name=l34 lab=nout}
C {devices/lab_pin.sym} 620 670 0 1 {name=l35 lab=fold2}
C {devices/lab_pin.sym} 620 700 0 1 {name=l36 lab=vdd}
T {two fingers, long for output resistance} 750 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=Mdump1 L=4 W=36 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l37 lab=vbpc}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l38 lab=dump}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l39 lab=fold1}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l40 lab=vdd}
T {nine times the cascode fingers} 1350 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=Mdump2 L=4 W=36 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l41 lab=vbpc}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l42 lab=dump}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l43 lab=fold2}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l44 lab=vdd}
T {nine times the cascode fingers} 1950 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=Mreturn L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l45 lab=dump}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l46 lab=dump}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l48 lab=vss}
T {diode, holds the dumps near the cascode drains} 1950 890 0 0 0.2 0.2 {}
T {the dumps take nine tenths of the signal current, so gm,null is a tenth of the pair gm while the input noise is that of the full pair gm} 0 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Mcascode_n1 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l49 lab=ncascode}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l50 lab=mirror}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l51 lab=sum1}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l52 lab=vss}
T {wide, saturates near 0.1 V} 150 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=Mcascode_n2 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l53 lab=ncascode}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l54 lab=nout}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l55 lab=sum2}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l56 lab=vss}
T {wide, saturates near 0.1 V} 750 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Mmirror1 L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l57 lab=mirror}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l58 lab=sum1}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l60 lab=vss}
T {long, large area for 1/f} 150 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=Mmirror2 L=8 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l61 lab=mirror}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l62 lab=sum2}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l64 lab=vss}
T {long, large area for 1/f} 750 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=Msource_n L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l65 lab=vbp}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l66 lab=ncascode}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l68 lab=vdd}
T {narrow and long, about 0.17 uA with the narrow-width effect} 1350 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=Mdiode_n L=20 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l69 lab=ncascode}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l70 lab=ncascode}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l72 lab=vss}
T {long: its vgs puts the summing nodes where mirror and output cascode keep equal margins} 1350 1290 0 0 0.2 0.2 {}
T {vbnc is left open because at its level the output cascode would sit in triode with nout near vhold} 0 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=Mauxtail_1 L=2 W=3.44 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l73 lab=vbp}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l74 lab=aux_tail1}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l76 lab=vdd}
T {stack of vbp units, about 0.5 uA, wide enough for the range at ss cold} 150 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=Mauxtail_2 L=2 W=3.44 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l77 lab=vbp}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l78 lab=aux_tail2}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l79 lab=aux_tail1}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l80 lab=vdd}
T {stack segment} 150 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=Mauxtail_3 L=2 W=3.44 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l81 lab=vbp}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l82 lab=aux_tail3}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l83 lab=aux_tail2}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l84 lab=vdd}
T {stack segment} 150 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2050 0 0 {name=Mauxtail_4 L=2 W=3.44 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2050 0 0 {name=l85 lab=vbp}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l86 lab=aux_common}
C {devices/lab_pin.sym} 20 2020 0 1 {name=l87 lab=aux_tail3}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l88 lab=vdd}
T {stack segment} 150 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1750 0 0 {name=Maux1 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l89 lab=cn}
C {devices/lab_pin.sym} 620 1780 0 1 {name=l90 lab=sum2}
C {devices/lab_pin.sym} 620 1720 0 1 {name=l91 lab=aux_common}
C {devices/lab_pin.sym} 620 1750 0 1 {name=l92 lab=aux_common}
T {wide, weak inversion, well on source for headroom} 750 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1750 0 0 {name=Maux2 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l93 lab=cnr}
C {devices/lab_pin.sym} 1220 1780 0 1 {name=l94 lab=sum1}
C {devices/lab_pin.sym} 1220 1720 0 1 {name=l95 lab=aux_common}
C {devices/lab_pin.sym} 1220 1750 0 1 {name=l96 lab=aux_common}
T {wide, weak inversion, well on source for headroom} 1350 1740 0 0 0.2 0.2 {}
T {cn drives the output side, so a rise of cn lowers nout as inn does} 600 1850 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 1100 0 0 {name=Cwire m=1 value=20f}
C {devices/lab_pin.sym} 2400 1070 0 1 {name=l97 lab=nout}
C {devices/lab_pin.sym} 2400 1130 0 1 {name=l98 lab=vss}
T {wire estimate of nout} 2460 1090 0 0 0.2 0.2 {}
