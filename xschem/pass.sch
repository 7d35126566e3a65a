v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass: pfet_01v8_lvt pass device, 30 x W 100 L 1 = 3 mm, a 200:1 mirror of the gdrv diode (W 15)} -40 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VSTORE}
C {ipin.sym} -400 -400 0 0 {name=p2 lab=PG}
C {iopin.sym} -400 -300 0 0 {name=p3 lab=VOUT}
T {MP1: W 100 L 1 nf 10 (block 1 of 30) - 3 mm in all, so that at ss -40 C, 1.4 V the array has current to spare to charge the 1 uF on a 5 mA start-up (2 mm gave 6.5 mA at the driver limit PG = I/G_MAX + Vds,sat and settled in 112 us); L 1 not 0.35: an L 0.35 array leaks 256 uA at ff 85 C with Vsg 0, L 1 about 2 uA; W <= 100 per instance (model bins)} -60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VSTORE}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSTORE}
T {MP2: as MP1 (block 2 of 30)} 340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP2 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VSTORE}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VOUT}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSTORE}
T {MP3: as MP1 (block 3 of 30)} 740 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MP3 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VSTORE}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VOUT}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSTORE}
T {MP4: as MP1 (block 4 of 30)} 1140 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP4 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=VSTORE}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VOUT}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSTORE}
T {MP5: as MP1 (block 5 of 30)} 1540 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MP5 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VSTORE}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VOUT}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSTORE}
T {MP6: as MP1 (block 6 of 30)} -60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MP6 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=VSTORE}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 20 430 0 1 {name=l23 lab=VOUT}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=VSTORE}
T {MP7: as MP1 (block 7 of 30)} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MP7 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l25 lab=VSTORE}
C {lab_pin.sym} 380 400 0 0 {name=l26 lab=PG}
C {lab_pin.sym} 420 430 0 1 {name=l27 lab=VOUT}
C {lab_pin.sym} 420 400 0 1 {name=l28 lab=VSTORE}
T {MP8: as MP1 (block 8 of 30)} 740 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MP8 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l29 lab=VSTORE}
C {lab_pin.sym} 780 400 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 820 430 0 1 {name=l31 lab=VOUT}
C {lab_pin.sym} 820 400 0 1 {name=l32 lab=VSTORE}
T {MP9: as MP1 (block 9 of 30)} 1140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MP9 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l33 lab=VSTORE}
C {lab_pin.sym} 1180 400 0 0 {name=l34 lab=PG}
C {lab_pin.sym} 1220 430 0 1 {name=l35 lab=VOUT}
C {lab_pin.sym} 1220 400 0 1 {name=l36 lab=VSTORE}
T {MP10: as MP1 (block 10 of 30)} 1540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=MP10 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l37 lab=VSTORE}
C {lab_pin.sym} 1580 400 0 0 {name=l38 lab=PG}
C {lab_pin.sym} 1620 430 0 1 {name=l39 lab=VOUT}
C {lab_pin.sym} 1620 400 0 1 {name=l40 lab=VSTORE}
T {MP11: as MP1 (block 11 of 30)} -60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MP11 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l41 lab=VSTORE}
C {lab_pin.sym} -20 800 0 0 {name=l42 lab=PG}
C {lab_pin.sym} 20 830 0 1 {name=l43 lab=VOUT}
C {lab_pin.sym} 20 800 0 1 {name=l44 lab=VSTORE}
T {MP12: as MP1 (block 12 of 30)} 340 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MP12 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l45 lab=VSTORE}
C {lab_pin.sym} 380 800 0 0 {name=l46 lab=PG}
C {lab_pin.sym} 420 830 0 1 {name=l47 lab=VOUT}
C {lab_pin.sym} 420 800 0 1 {name=l48 lab=VSTORE}
T {MP13: as MP1 (block 13 of 30)} 740 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MP13 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l49 lab=VSTORE}
C {lab_pin.sym} 780 800 0 0 {name=l50 lab=PG}
C {lab_pin.sym} 820 830 0 1 {name=l51 lab=VOUT}
C {lab_pin.sym} 820 800 0 1 {name=l52 lab=VSTORE}
T {MP14: as MP1 (block 14 of 30)} 1140 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MP14 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l53 lab=VSTORE}
C {lab_pin.sym} 1180 800 0 0 {name=l54 lab=PG}
C {lab_pin.sym} 1220 830 0 1 {name=l55 lab=VOUT}
C {lab_pin.sym} 1220 800 0 1 {name=l56 lab=VSTORE}
T {MP15: as MP1 (block 15 of 30)} 1540 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=MP15 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l57 lab=VSTORE}
C {lab_pin.sym} 1580 800 0 0 {name=l58 lab=PG}
C {lab_pin.sym} 1620 830 0 1 {name=l59 lab=VOUT}
C {lab_pin.sym} 1620 800 0 1 {name=l60 lab=VSTORE}
T {MP16: as MP1 (block 16 of 30)} -60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MP16 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l61 lab=VSTORE}
C {lab_pin.sym} -20 1200 0 0 {name=l62 lab=PG}
C {lab_pin.sym} 20 1230 0 1 {name=l63 lab=VOUT}
C {lab_pin.sym} 20 1200 0 1 {name=l64 lab=VSTORE}
T {MP17: as MP1 (block 17 of 30)} 340 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=MP17 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l65 lab=VSTORE}
C {lab_pin.sym} 380 1200 0 0 {name=l66 lab=PG}
C {lab_pin.sym} 420 1230 0 1 {name=l67 lab=VOUT}
C {lab_pin.sym} 420 1200 0 1 {name=l68 lab=VSTORE}
T {MP18: as MP1 (block 18 of 30)} 740 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=MP18 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l69 lab=VSTORE}
C {lab_pin.sym} 780 1200 0 0 {name=l70 lab=PG}
C {lab_pin.sym} 820 1230 0 1 {name=l71 lab=VOUT}
C {lab_pin.sym} 820 1200 0 1 {name=l72 lab=VSTORE}
T {MP19: as MP1 (block 19 of 30)} 1140 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MP19 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l73 lab=VSTORE}
C {lab_pin.sym} 1180 1200 0 0 {name=l74 lab=PG}
C {lab_pin.sym} 1220 1230 0 1 {name=l75 lab=VOUT}
C {lab_pin.sym} 1220 1200 0 1 {name=l76 lab=VSTORE}
T {MP20: as MP1 (block 20 of 30)} 1540 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=MP20 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l77 lab=VSTORE}
C {lab_pin.sym} 1580 1200 0 0 {name=l78 lab=PG}
C {lab_pin.sym} 1620 1230 0 1 {name=l79 lab=VOUT}
C {lab_pin.sym} 1620 1200 0 1 {name=l80 lab=VSTORE}
T {MP21: as MP1 (block 21 of 30)} -60 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MP21 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l83 lab=VSTORE}
C {lab_pin.sym} -20 1600 0 0 {name=l84 lab=PG}
C {lab_pin.sym} 20 1630 0 1 {name=l85 lab=VOUT}
C {lab_pin.sym} 20 1600 0 1 {name=l86 lab=VSTORE}
T {MP22: as MP1 (block 22 of 30)} 340 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1600 0 0 {name=MP22 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l87 lab=VSTORE}
C {lab_pin.sym} 380 1600 0 0 {name=l88 lab=PG}
C {lab_pin.sym} 420 1630 0 1 {name=l89 lab=VOUT}
C {lab_pin.sym} 420 1600 0 1 {name=l90 lab=VSTORE}
T {MP23: as MP1 (block 23 of 30)} 740 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1600 0 0 {name=MP23 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l91 lab=VSTORE}
C {lab_pin.sym} 780 1600 0 0 {name=l92 lab=PG}
C {lab_pin.sym} 820 1630 0 1 {name=l93 lab=VOUT}
C {lab_pin.sym} 820 1600 0 1 {name=l94 lab=VSTORE}
T {MP24: as MP1 (block 24 of 30)} 1140 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1600 0 0 {name=MP24 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l95 lab=VSTORE}
C {lab_pin.sym} 1180 1600 0 0 {name=l96 lab=PG}
C {lab_pin.sym} 1220 1630 0 1 {name=l97 lab=VOUT}
C {lab_pin.sym} 1220 1600 0 1 {name=l98 lab=VSTORE}
T {MP25: as MP1 (block 25 of 30)} 1540 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1600 0 0 {name=MP25 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l99 lab=VSTORE}
C {lab_pin.sym} 1580 1600 0 0 {name=l100 lab=PG}
C {lab_pin.sym} 1620 1630 0 1 {name=l101 lab=VOUT}
C {lab_pin.sym} 1620 1600 0 1 {name=l102 lab=VSTORE}
T {MP26: as MP1 (block 26 of 30)} -60 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=MP26 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l103 lab=VSTORE}
C {lab_pin.sym} -20 2000 0 0 {name=l104 lab=PG}
C {lab_pin.sym} 20 2030 0 1 {name=l105 lab=VOUT}
C {lab_pin.sym} 20 2000 0 1 {name=l106 lab=VSTORE}
T {MP27: as MP1 (block 27 of 30)} 340 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2000 0 0 {name=MP27 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l107 lab=VSTORE}
C {lab_pin.sym} 380 2000 0 0 {name=l108 lab=PG}
C {lab_pin.sym} 420 2030 0 1 {name=l109 lab=VOUT}
C {lab_pin.sym} 420 2000 0 1 {name=l110 lab=VSTORE}
T {MP28: as MP1 (block 28 of 30)} 740 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2000 0 0 {name=MP28 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l111 lab=VSTORE}
C {lab_pin.sym} 780 2000 0 0 {name=l112 lab=PG}
C {lab_pin.sym} 820 2030 0 1 {name=l113 lab=VOUT}
C {lab_pin.sym} 820 2000 0 1 {name=l114 lab=VSTORE}
T {MP29: as MP1 (block 29 of 30)} 1140 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2000 0 0 {name=MP29 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l115 lab=VSTORE}
C {lab_pin.sym} 1180 2000 0 0 {name=l116 lab=PG}
C {lab_pin.sym} 1220 2030 0 1 {name=l117 lab=VOUT}
C {lab_pin.sym} 1220 2000 0 1 {name=l118 lab=VSTORE}
T {MP30: as MP1 (block 30 of 30)} 1540 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2000 0 0 {name=MP30 L=1 W=100 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l119 lab=VSTORE}
C {lab_pin.sym} 1580 2000 0 0 {name=l120 lab=PG}
C {lab_pin.sym} 1620 2030 0 1 {name=l121 lab=VOUT}
C {lab_pin.sym} 1620 2000 0 1 {name=l122 lab=VSTORE}
