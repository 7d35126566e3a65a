v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VNVC}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSTORE}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=VSS}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=IB}
T {adiode: 5 V PMOS switch VNVC to VSTORE, gated by a gate-coupled common-gate comparator (MPA-MPB)} -600 -760 0 0 0.3 0.3 {}
T {Turns on at +9..+13 mV (MNH added), off at -0.3..-1.4 mV; 5 V parts wherever a node can reach VNVC (up to VSTORE + 0.9 V while the store is empty)} -600 -730 0 0 0.3 0.3 {}
T {MNB: 8 units of W 2 L 8 (mult): diode for the 0.5 uA from bmr (62 nA a unit); every NMOS mirror here uses this unit, 16 um2 a unit so the sinks add about 1.2 mV sigma of offset} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB L=8 W=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MNA: 4 units: bias of the reference side MPA} 440 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNA L=8 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=NG1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {MNS: 4 units, equal to MNA: with the switch on the pair trips near 0 mV (turn-off -0.3 to -1.4 mV over the corners and 1.4-1.8 V)} 840 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNS L=8 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=YC}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {MNH: 1 unit(s) added while the switch is off: sink 5/4 of MPA, turn-on threshold n UT ln(5/4): +9 to +13 mV over the corners and 1.4-1.8 V} 1240 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNH L=8 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=YH}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {MNHS: W 1 L 0.5 switch: adds MNH while OFF is high (hysteresis on the rising side only)} 1640 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNHS L=0.5 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=YC}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=OFF}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=YH}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {MPA: 5 V pfet, 2 units of W 20 L 4 (160 um2: offset sigma about 1 mV), common-gate reference diode at VSTORE; 5 V part: its pair mate sees VNVC up to VSTORE + 0.9 V} 2040 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MPA L=4 W=20 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=NG1}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=NG1}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=VSTORE}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSTORE}
T {MPB: 5 V pfet, 2 units as MPA, common-gate input, source and own n-well at VNVC: gate-coupled pair with MPA; OUT1 swings to VNVC} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MPB L=4 W=20 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=OUT1}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=NG1}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=VNVC}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VNVC}
T {MNC: 5 V nfet W 2 L 1 cascode, gate at VSTORE: keeps YC below VSTORE - Vth so the 1.8 V sinks never see VNVC} 440 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=MNC L=1 W=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=OUT1}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=VSTORE}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=YC}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VSS}
T {MPD: 5 V pfet W 5 L 1, the W/L of one MPA unit at half its current, same density: trips when OUT1 = NG1, so MPB sits at the Vsd of MPA at the decision (no supply-dependent offset); thick gate takes OUT1 up to VNVC; small, as OUT1 slews on tens of nA} 840 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 300 0 0 {name=MPD L=1 W=5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=OUT2}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=OUT1}
C {lab_pin.sym} 820 270 0 1 {name=l35 lab=VSTORE}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VSTORE}
T {MND: 2 units (0.12 uA, half of MNA, as MPD is half of MPA): pulls OUT2 low while VNVC wins} 1240 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MND L=8 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=OUT2}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=VSS}
T {MPT1: W 0.42 L 2 pull-up of the input stage on OUT2 (slow edges, us at small overdrive): small and long to limit the crowbar current} 1640 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MPT1 L=2 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l41 lab=OUTB}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=OUT2}
C {lab_pin.sym} 1620 270 0 1 {name=l43 lab=VSTORE}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=VSTORE}
T {MNT1: W 0.42 L 1 lower stack of a half Schmitt trigger (falling output only)} 2040 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MNT1 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=SN}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=OUT2}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=VSS}
T {MNT2: W 0.42 L 1 Schmitt trigger, lower stack} 40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNT2 L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=OUTB}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=OUT2}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=SN}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {MNT3: W 1 L 0.5 feedback: with OUTB high (switch on) it raises the trip for OUT2 rising, so the gate kick and the slow resolve of OUT2 cannot toggle the switch; no PMOS feedback half, whose midpoint would float below VSS} 440 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNT3 L=0.5 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=VSTORE}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=OUTB}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=SN}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=VSS}
T {MPR1: 5 V pfet, one MPA unit: re-arm detector on the gate-coupled bias, half the current of MPA against one sink unit (a quarter), so OUTR falls once VNVC < VSTORE - n UT ln 2 (about -25 mV)} 840 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 600 0 0 {name=MPR1 L=4 W=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l57 lab=OUTR}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=NG1}
C {lab_pin.sym} 820 570 0 1 {name=l59 lab=VNVC}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=VNVC}
T {MNRC: 5 V nfet W 2 L 1 cascode, gate at VSTORE: keeps VNVC off the 1.8 V sink} 1240 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=MNRC L=1 W=2 nf=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=OUTR}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=VSTORE}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=YR}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=VSS}
T {MNR1: one unit (62 nA), sink of the re-arm detector} 1640 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MNR1 L=8 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l65 lab=YR}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=IB}
C {lab_pin.sym} 1620 630 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l68 lab=VSS}
T {MPR2: 5 V pfet W 5 L 1 (thick gate takes OUTR up to VNVC): ARM high while VNVC sits below VSTORE, between conduction intervals} 2040 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 600 0 0 {name=MPR2 L=1 W=5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l69 lab=ARM}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=OUTR}
C {lab_pin.sym} 2020 570 0 1 {name=l71 lab=VSTORE}
C {lab_pin.sym} 2020 600 0 1 {name=l72 lab=VSTORE}
T {MNR2: one unit (62 nA), pulls ARM low while VNVC is near or above VSTORE} 40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNR2 L=8 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=ARM}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=IB}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=VSS}
T {MPC1: W 0.42 L 0.15, first of three inverters that sharpen the slow OUTB edge before the latches (a slow CB leaves the NOR latches in a race)} 440 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MPC1 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l77 lab=CB1}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=OUTB}
C {lab_pin.sym} 420 870 0 1 {name=l79 lab=VSTORE}
C {lab_pin.sym} 420 900 0 1 {name=l80 lab=VSTORE}
T {MNC1: W 0.42 L 0.15} 840 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l81 lab=CB1}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=OUTB}
C {lab_pin.sym} 820 930 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 820 900 0 1 {name=l84 lab=VSS}
T {MPC2: W 0.42 L 0.15} 1240 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MPC2 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l85 lab=C2}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=CB1}
C {lab_pin.sym} 1220 870 0 1 {name=l87 lab=VSTORE}
C {lab_pin.sym} 1220 900 0 1 {name=l88 lab=VSTORE}
T {MNC2: W 0.42 L 0.15} 1640 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l89 lab=C2}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=CB1}
C {lab_pin.sym} 1620 930 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1620 900 0 1 {name=l92 lab=VSS}
T {MPC3: W 0.42 L 0.15: CB, high while the comparator says off} 2040 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MPC3 L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l93 lab=CB}
C {lab_pin.sym} 1980 900 0 0 {name=l94 lab=C2}
C {lab_pin.sym} 2020 870 0 1 {name=l95 lab=VSTORE}
C {lab_pin.sym} 2020 900 0 1 {name=l96 lab=VSTORE}
T {MNC3: W 0.42 L 0.15} 40 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNC3 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=CB}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=C2}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=VSS}
T {MPSA: W 1 L 0.15 set gate: SQ = comparator on AND enabled (EN)} 440 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MPSA L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l101 lab=N1S}
C {lab_pin.sym} 380 1200 0 0 {name=l102 lab=CB}
C {lab_pin.sym} 420 1170 0 1 {name=l103 lab=VSTORE}
C {lab_pin.sym} 420 1200 0 1 {name=l104 lab=VSTORE}
T {MPSB: W 1 L 0.15 series PMOS of the NOR} 840 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MPSB L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=l105 lab=SQ}
C {lab_pin.sym} 780 1200 0 0 {name=l106 lab=ENB}
C {lab_pin.sym} 820 1170 0 1 {name=l107 lab=N1S}
C {lab_pin.sym} 820 1200 0 1 {name=l108 lab=VSTORE}
T {MNSA: W 0.5 L 0.15 NOR pull-down} 1240 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNSA L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l109 lab=SQ}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 lab=CB}
C {lab_pin.sym} 1220 1230 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l112 lab=VSS}
T {MNSB: W 0.5 L 0.15 NOR pull-down} 1640 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MNSB L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l113 lab=SQ}
C {lab_pin.sym} 1580 1200 0 0 {name=l114 lab=ENB}
C {lab_pin.sym} 1620 1230 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1620 1200 0 1 {name=l116 lab=VSS}
T {MPQA: W 1 L 0.15 switch latch (NOR pair with MPB*/MNB*): Q set by SQ, reset as soon as the comparator says off (CB)} 2040 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MPQA L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l117 lab=N1Q}
C {lab_pin.sym} 1980 1200 0 0 {name=l118 lab=CB}
C {lab_pin.sym} 2020 1170 0 1 {name=l119 lab=VSTORE}
C {lab_pin.sym} 2020 1200 0 1 {name=l120 lab=VSTORE}
T {MPQB: W 1 L 0.15 series PMOS of the NOR} 40 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPQB L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l121 lab=Q}
C {lab_pin.sym} -20 1500 0 0 {name=l122 lab=OFF}
C {lab_pin.sym} 20 1470 0 1 {name=l123 lab=N1Q}
C {lab_pin.sym} 20 1500 0 1 {name=l124 lab=VSTORE}
T {MNQA: W 0.5 L 0.15 NOR pull-down} 440 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MNQA L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l125 lab=Q}
C {lab_pin.sym} 380 1500 0 0 {name=l126 lab=CB}
C {lab_pin.sym} 420 1530 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 420 1500 0 1 {name=l128 lab=VSS}
T {MNQB: W 0.5 L 0.15 NOR pull-down} 840 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MNQB L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l129 lab=Q}
C {lab_pin.sym} 780 1500 0 0 {name=l130 lab=OFF}
C {lab_pin.sym} 820 1530 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 820 1500 0 1 {name=l132 lab=VSS}
T {MPBA: W 1 L 0.15 switch latch, second NOR: OFF = not Q drives the gate buffer and the hysteresis switch MNHS} 1240 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPBA L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l133 lab=N1B}
C {lab_pin.sym} 1180 1500 0 0 {name=l134 lab=SQ}
C {lab_pin.sym} 1220 1470 0 1 {name=l135 lab=VSTORE}
C {lab_pin.sym} 1220 1500 0 1 {name=l136 lab=VSTORE}
T {MPBB: W 1 L 0.15 series PMOS of the NOR} 1640 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MPBB L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l137 lab=OFF}
C {lab_pin.sym} 1580 1500 0 0 {name=l138 lab=Q}
C {lab_pin.sym} 1620 1470 0 1 {name=l139 lab=N1B}
C {lab_pin.sym} 1620 1500 0 1 {name=l140 lab=VSTORE}
T {MNBA: W 0.5 L 0.15 NOR pull-down} 2040 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MNBA L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l141 lab=OFF}
C {lab_pin.sym} 1980 1500 0 0 {name=l142 lab=SQ}
C {lab_pin.sym} 2020 1530 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2020 1500 0 1 {name=l144 lab=VSS}
T {MNBB: W 0.5 L 0.15 NOR pull-down} 40 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNBB L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l145 lab=OFF}
C {lab_pin.sym} -20 1800 0 0 {name=l146 lab=Q}
C {lab_pin.sym} 20 1830 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l148 lab=VSS}
T {MPEA: W 1 L 0.15 enable latch: EN cleared once the switch is on (ON: after the latch and one buffer, so the set has finished), so after a turn-off the comparator cannot turn it on again in the same half cycle (no chatter, whatever the offset sign)} 440 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MPEA L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1830 0 1 {name=l149 lab=N1E}
C {lab_pin.sym} 380 1800 0 0 {name=l150 lab=ON}
C {lab_pin.sym} 420 1770 0 1 {name=l151 lab=VSTORE}
C {lab_pin.sym} 420 1800 0 1 {name=l152 lab=VSTORE}
T {MPEB: W 1 L 0.15 series PMOS of the NOR} 840 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MPEB L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1830 0 1 {name=l153 lab=EN}
C {lab_pin.sym} 780 1800 0 0 {name=l154 lab=ENB}
C {lab_pin.sym} 820 1770 0 1 {name=l155 lab=N1E}
C {lab_pin.sym} 820 1800 0 1 {name=l156 lab=VSTORE}
T {MNEA: W 0.5 L 0.15 NOR pull-down} 1240 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MNEA L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l157 lab=EN}
C {lab_pin.sym} 1180 1800 0 0 {name=l158 lab=ON}
C {lab_pin.sym} 1220 1830 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1220 1800 0 1 {name=l160 lab=VSS}
T {MNEB: W 0.5 L 0.15 NOR pull-down} 1640 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MNEB L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l161 lab=EN}
C {lab_pin.sym} 1580 1800 0 0 {name=l162 lab=ENB}
C {lab_pin.sym} 1620 1830 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1620 1800 0 1 {name=l164 lab=VSS}
T {MPFA: W 1 L 0.15 enable latch, second NOR: EN set again by ARM (VNVC below VSTORE, between half cycles)} 2040 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=MPFA L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l165 lab=N1F}
C {lab_pin.sym} 1980 1800 0 0 {name=l166 lab=ARM}
C {lab_pin.sym} 2020 1770 0 1 {name=l167 lab=VSTORE}
C {lab_pin.sym} 2020 1800 0 1 {name=l168 lab=VSTORE}
T {MPFB: W 1 L 0.15 series PMOS of the NOR} 40 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MPFB L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l169 lab=ENB}
C {lab_pin.sym} -20 2100 0 0 {name=l170 lab=EN}
C {lab_pin.sym} 20 2070 0 1 {name=l171 lab=N1F}
C {lab_pin.sym} 20 2100 0 1 {name=l172 lab=VSTORE}
T {MNFA: W 0.5 L 0.15 NOR pull-down} 440 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MNFA L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l173 lab=ENB}
C {lab_pin.sym} 380 2100 0 0 {name=l174 lab=ARM}
C {lab_pin.sym} 420 2130 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 420 2100 0 1 {name=l176 lab=VSS}
T {MNFB: W 0.5 L 0.15 NOR pull-down} 840 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=MNFB L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l177 lab=ENB}
C {lab_pin.sym} 780 2100 0 0 {name=l178 lab=EN}
C {lab_pin.sym} 820 2130 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 820 2100 0 1 {name=l180 lab=VSS}
T {MPI3: W 6 L 0.15 gate buffer from OFF, taper about 5} 1240 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=MPI3 L=0.15 W=6 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 1 {name=l181 lab=ON}
C {lab_pin.sym} 1180 2100 0 0 {name=l182 lab=OFF}
C {lab_pin.sym} 1220 2070 0 1 {name=l183 lab=VSTORE}
C {lab_pin.sym} 1220 2100 0 1 {name=l184 lab=VSTORE}
T {MNI3: W 3 L 0.15 buffer} 1640 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=MNI3 L=0.15 W=3 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l185 lab=ON}
C {lab_pin.sym} 1580 2100 0 0 {name=l186 lab=OFF}
C {lab_pin.sym} 1620 2130 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1620 2100 0 1 {name=l188 lab=VSS}
T {MPI4: W 30 L 0.15 gate driver: charges the switch gate (about 1 pF) in a few ns} 2040 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2100 0 0 {name=MPI4 L=0.15 W=30 nf=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2130 0 1 {name=l189 lab=GSW}
C {lab_pin.sym} 1980 2100 0 0 {name=l190 lab=ON}
C {lab_pin.sym} 2020 2070 0 1 {name=l191 lab=VSTORE}
C {lab_pin.sym} 2020 2100 0 1 {name=l192 lab=VSTORE}
T {MNI4: W 15 L 0.15 gate driver: pulls GSW to VSS, switch on with Vsg = VNVC} 40 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNI4 L=0.15 W=15 nf=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l193 lab=GSW}
C {lab_pin.sym} -20 2400 0 0 {name=l194 lab=ON}
C {lab_pin.sym} 20 2430 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l196 lab=VSS}
T {MSW: 5 V pfet W 400 L 0.5 (20 fingers), n-well at VSTORE: the switch; its body diode rectifies while the store is empty; drop 10-11 mV at 240 uA} 440 2310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2400 0 0 {name=MSW L=0.5 W=400 nf=20 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2430 0 1 {name=l197 lab=VNVC}
C {lab_pin.sym} 380 2400 0 0 {name=l198 lab=GSW}
C {lab_pin.sym} 420 2370 0 1 {name=l199 lab=VSTORE}
C {lab_pin.sym} 420 2400 0 1 {name=l200 lab=VSTORE}
T {cw_out1: estimated wire load, comparator output (about 30 um)} 840 2310 0 0 0.2 0.2 {}
C {capa.sym} 800 2400 0 0 {name=cw_out1 m=1 value=5f}
C {lab_pin.sym} 800 2370 0 1 {name=l201 lab=OUT1}
C {lab_pin.sym} 800 2430 0 1 {name=l202 lab=VSS}
T {cw_gsw: estimated wire load of the switch gate route (about 200 um)} 1240 2310 0 0 0.2 0.2 {}
C {capa.sym} 1200 2400 0 0 {name=cw_gsw m=1 value=30f}
C {lab_pin.sym} 1200 2370 0 1 {name=l203 lab=GSW}
C {lab_pin.sym} 1200 2430 0 1 {name=l204 lab=VSS}
