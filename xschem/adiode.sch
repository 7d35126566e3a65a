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
T {adiode: 5 V PMOS switch VNVC to VSTORE, gated by a gate-coupled common-gate comparator (MPA-MPB) of 1.8 V devices only} -600 -760 0 0 0.3 0.3 {}
T {Turns on at +9.0..+12.2 mV (MNH added), off at -0.1..0 mV, delay 0.9-1.8 us, total bias 0.59-1.34 uA (tt, ss -40 C, ff 85 C; 1.4-1.8 V). Only MSW is a 5 V part: VNVC exceeds VSTORE by up to 1.04 V only while VSTORE is below 0.8 V (VNVC at most 1.57 V then), and once the comparator runs VNVC stays within 0.12 V of VSTORE, so no 1.8 V device here sees more than 1.85 V in a cold start from an empty store or 1.91 V held at 1.8 V (the gate-edge overshoot of the inverters)} -600 -730 0 0 0.3 0.3 {}
T {MNB: 13 units of W 2 L 8 (mult): diode for the 0.5 uA from bmr (38 nA a unit); every NMOS mirror here uses this unit; 16 um2 a unit, sized with the input pair for offset; 13 units keep the total bias at 1.34 uA at ff, 85 C, 1.8 V, where bmr gives 0.69 uA} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB L=8 W=2 nf=1 mult=13 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MNA: 5 units: bias of the reference side MPA} 440 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNA L=8 W=2 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=NG1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {MNS: 5 units, equal to MNA: with the switch on the pair trips near 0 mV (turn-off -0.1 to 0 mV over the corners and 1.4-1.8 V)} 840 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNS L=8 W=2 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=YC}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {MNH: 1 unit added while the switch is off: sink 6/5 of MPA, turn-on threshold n UT ln(6/5): +9.0 to +12.2 mV over the corners and 1.4-1.8 V (5/4 with 4-unit sinks gave up to +14.8 mV at ff, 85 C)} 1240 -90 0 0 0.2 0.2 {}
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
T {MPA: pfet_01v8, 2 units of W 20 L 4 (160 um2 a side for offset: thresholds within 2.3 mV of nominal in 10 mismatch samples at tt; a 10 um2 pair left the switch stuck on in 2 of 7 samples), common-gate reference diode at VSTORE; Vsg at most 1.13 V} 2040 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPA L=4 W=20 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=NG1}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=NG1}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=VSTORE}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSTORE}
T {MPB: pfet_01v8, 2 units as MPA, common-gate input, source and own n-well at VNVC: gate-coupled pair with MPA; OUT1 swings to VNVC; Vsd at most 1.76 V} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPB L=4 W=20 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=OUT1}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=NG1}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=VNVC}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VNVC}
T {MNC: nfet_01v8 W 2 L 1 cascode, gate at VSTORE: keeps YC below VSTORE - Vth, so the sinks stay in saturation and OUT1 swings to VNVC} 440 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNC L=1 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=OUT1}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=VSTORE}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=YC}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=VSS}
T {MPD: pfet_01v8 W 4 L 1, the W/L per unit of current of MPA (MPA: W/L 10 on 5 units, MPD: 4 on 2): trips when OUT1 = NG1, so MPB sits at the Vsd of MPA at the decision (no supply-dependent offset); OUT1 at most VNVC, within 0.12 V of VSTORE once the comparator runs; small, as OUT1 slews on tens of nA} 840 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPD L=1 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=OUT2}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=OUT1}
C {lab_pin.sym} 820 270 0 1 {name=l35 lab=VSTORE}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VSTORE}
T {MND: 2 units (77 nA, 2/5 of MNA, as MPD is 2/5 of MPA): pulls OUT2 low while VNVC wins} 1240 210 0 0 0.2 0.2 {}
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
T {MPI2: W 1 L 0.15: OFF, high while the switch is off (drives MNHS and the gate buffer)} 840 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MPI2 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l57 lab=OFF}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=OUTB}
C {lab_pin.sym} 820 570 0 1 {name=l59 lab=VSTORE}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=VSTORE}
T {MNI2: W 0.5 L 0.15} 1240 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNI2 L=0.15 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=OFF}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=OUTB}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=VSS}
T {MPI3: W 6 L 0.15 gate buffer from OFF, taper about 5} 1640 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPI3 L=0.15 W=6 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l65 lab=ON}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=OFF}
C {lab_pin.sym} 1620 570 0 1 {name=l67 lab=VSTORE}
C {lab_pin.sym} 1620 600 0 1 {name=l68 lab=VSTORE}
T {MNI3: W 3 L 0.15 buffer} 2040 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MNI3 L=0.15 W=3 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l69 lab=ON}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=OFF}
C {lab_pin.sym} 2020 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l72 lab=VSS}
T {MPI4: pfet_01v8_hvt W 3 L 0.15 gate driver: turns the switch off over tens of ns; at W 30 the gate rose in about 1 ns and its kick through the switch's Cgd lifted VNVC 114 mV above a 1.8 V store (1.914 V on the 1.8 V comparator inputs, tt), against 30 mV at W 3; hvt, as a pfet_01v8 leaked 0.93 uA at ff, 85 C, 1.8 V while the switch was on} 40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 900 0 0 {name=MPI4 L=0.15 W=3 nf=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l73 lab=GSW}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=ON}
C {lab_pin.sym} 20 870 0 1 {name=l75 lab=VSTORE}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=VSTORE}
T {MNI4: W 15 L 0.15 gate driver: pulls GSW to VSS, switch on with Vsg = VNVC} 440 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MNI4 L=0.15 W=15 nf=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l77 lab=GSW}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=ON}
C {lab_pin.sym} 420 930 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l80 lab=VSS}
T {MSW: 5 V pfet W 400 L 0.5 (20 fingers), n-well at VSTORE: the switch; its body diode rectifies while the store is empty; drop 10-11 mV at 240 uA} 840 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 900 0 0 {name=MSW L=0.5 W=400 nf=20 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l81 lab=VNVC}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=GSW}
C {lab_pin.sym} 820 870 0 1 {name=l83 lab=VSTORE}
C {lab_pin.sym} 820 900 0 1 {name=l84 lab=VSTORE}
T {cw_out1: estimated wire load, comparator output (about 30 um)} 1240 810 0 0 0.2 0.2 {}
C {capa.sym} 1200 900 0 0 {name=cw_out1 m=1 value=5f}
C {lab_pin.sym} 1200 870 0 1 {name=l85 lab=OUT1}
C {lab_pin.sym} 1200 930 0 1 {name=l86 lab=VSS}
T {cw_gsw: estimated wire load of the switch gate route (about 200 um)} 1640 810 0 0 0.2 0.2 {}
C {capa.sym} 1600 900 0 0 {name=cw_gsw m=1 value=30f}
C {lab_pin.sym} 1600 870 0 1 {name=l87 lab=GSW}
C {lab_pin.sym} 1600 930 0 1 {name=l88 lab=VSS}
