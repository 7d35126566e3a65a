v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ea: symmetrical (current-mirror) OTA. FB inverting, VREF non-inverting; EAO swings to VSTORE - 0.15 V} -40 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VSTORE}
C {iopin.sym} -400 -400 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -300 0 0 {name=p3 lab=IB}
C {ipin.sym} -400 -200 0 0 {name=p4 lab=VREF}
C {ipin.sym} -400 -100 0 0 {name=p5 lab=FB}
C {opin.sym} -400 0 0 0 {name=p6 lab=EAO}
T {MPB: W 2 L 1 - diode for IB_EA (1 uA sunk by bmr), the unit of the tail mirror} -60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VSTORE}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSTORE}
T {MPT: 7 x MPB (mult 7, equal units: W 14 nf 7 would not match the diode) - 7 uA tail: the EAO pole grows with it while A1 does not (phase margin at ff, 85 C, 5 mA), Vsd,sat 0.1 V} 340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPT L=1 W=2 nf=1 mult=7 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VSTORE}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSTORE}
T {MP1: W 30 L 1 - pair, 3 uA, gm/Id 16 (W/L 30); 30 um2 for sigma(Vos) 2 mV; bulk at TAIL for headroom at CM 0.5 V} 740 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MP1 L=1 W=30 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=D1}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=TAIL}
T {MP2: as MP1 (FB side); L 1 not 2: gm/Id and gate capacitance on FB, the pair's ro does not set A1} 1140 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP2 L=1 W=30 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=FB}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=D2}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=TAIL}
T {MN1: W 8 L 4 - VREF-side mirror diode; W/L 2 keeps Vgs 0.66 V so MP1 stays saturated} -60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=D1}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=D1}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=VSS}
T {MN1O: as MN1, ratio 1 - pulls EAO down; L 4 with MP4 sets A1 near 47 dB (more A1 costs phase margin)} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN1O L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l21 lab=EAO}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=D1}
C {lab_pin.sym} 420 430 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l24 lab=VSS}
T {MN2: W 16 L 8 - FB-side mirror diode; W/L 2 as MN1, so D2 sits at D1 and MP1, MP2 see one Vsd (at ff, 85 C a lower D1 than D2 pushed MP2 toward triode: 5 mV of offset drift)} 740 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN2 L=8 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l25 lab=D2}
C {lab_pin.sym} 780 400 0 0 {name=l26 lab=D2}
C {lab_pin.sym} 820 430 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l28 lab=VSS}
T {MN2O: as MN2, ratio 1 - L 8: its output conductance makes EAO follow VSTORE (PSRR); it is off the EAO node} 1140 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN2O L=8 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l29 lab=X}
C {lab_pin.sym} 1180 400 0 0 {name=l30 lab=D2}
C {lab_pin.sym} 1220 430 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l32 lab=VSS}
T {MP3: W 16 L 8 - output mirror diode to VSTORE; lvt: Vsg 0.86 V at ss -40 C} 1540 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MP3 L=8 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 lab=VSTORE}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=X}
C {lab_pin.sym} 1620 30 0 1 {name=l35 lab=X}
C {lab_pin.sym} 1620 0 0 1 {name=l36 lab=VSTORE}
T {MP4: as MP3, ratio 1 - pulls EAO up; L 8 for output resistance, needs Vsd >= 0.4 V} 1940 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MP4 L=8 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l37 lab=VSTORE}
C {lab_pin.sym} 1980 0 0 0 {name=l38 lab=X}
C {lab_pin.sym} 2020 30 0 1 {name=l39 lab=EAO}
C {lab_pin.sym} 2020 0 0 1 {name=l40 lab=VSTORE}
T {cw_tail: estimated wire load, pair sources to tail (about 50 um met1)} 1540 290 0 0 0.2 0.2 {}
C {capa.sym} 1600 400 0 0 {name=cw_tail m=1 value=5f}
C {lab_pin.sym} 1600 370 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 1600 430 0 1 {name=l42 lab=VSS}
T {cw_x: estimated wire load, MN2O to the MP3/MP4 gates (about 50 um met1)} 1940 290 0 0 0.2 0.2 {}
C {capa.sym} 2000 400 0 0 {name=cw_x m=1 value=5f}
C {lab_pin.sym} 2000 370 0 1 {name=l43 lab=X}
C {lab_pin.sym} 2000 430 0 1 {name=l44 lab=VSS}
T {cw_d1: estimated wire load, MP1 drain to MN1/MN1O (about 30 um met1)} 2340 290 0 0 0.2 0.2 {}
C {capa.sym} 2400 400 0 0 {name=cw_d1 m=1 value=3f}
C {lab_pin.sym} 2400 370 0 1 {name=l45 lab=D1}
C {lab_pin.sym} 2400 430 0 1 {name=l46 lab=VSS}
T {cw_d2: estimated wire load, MP2 drain to MN2/MN2O (about 30 um met1)} 2740 290 0 0 0.2 0.2 {}
C {capa.sym} 2800 400 0 0 {name=cw_d2 m=1 value=3f}
C {lab_pin.sym} 2800 370 0 1 {name=l47 lab=D2}
C {lab_pin.sym} 2800 430 0 1 {name=l48 lab=VSS}
