v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gdrv: load-tracking current-mirror drive. PG sits at the diode MPD; the pass is a 200:1 mirror of I(MMD)} -40 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VSTORE}
C {iopin.sym} -400 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=EAO}
C {opin.sym} -400 -200 0 0 {name=p4 lab=PG}
T {MMD: W 10 L 0.15 - 0.02-40 uA; W/L 67 keeps it in weak-moderate inversion (loop gm follows load) and carries the 40 uA of a 5 mA start-up at ss -40 C; L 0.15: 1.5 um2 of gate on EAO (the EAO pole, which the drawn ea's wiring lowers); W 8 gains 0.5 deg more at 1 mA but its higher Vgs at 5 mA costs start-up time at ss, 1.4 V, where EAO sits 0.35 V below VSTORE and the ea gain is set by MP4} -60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MMD L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=PG}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EAO}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=NS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {RS: W 0.69 L 21, about 10.5 kohm - caps G at N/Rs = 19 mS; drop I_L/G_MAX = 0.26 V at 5 mA; each um of L more adds about 1 deg of phase margin at 1 mA (less loop gm there) and 6 us of start-up settling at ss -40 C, so L 21 keeps the 100 us with margin} 340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RS W=0.69 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=NS}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=VSS}
T {MPD: W 15 L 1 - PG diode, 1/200 of the 3 mm pass (same L); no standing current (it would be copied x200 into VOUT)} 740 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MPD L=1 W=15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l8 lab=VSTORE}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=PG}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=PG}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=VSTORE}
T {cw_ns: estimated wire load, MMD source to RS (about 50 um met1)} 340 290 0 0 0.2 0.2 {}
C {capa.sym} 400 400 0 0 {name=cw_ns m=1 value=5f}
C {lab_pin.sym} 400 370 0 1 {name=l12 lab=NS}
C {lab_pin.sym} 400 430 0 1 {name=l13 lab=VSS}
T {CS: 20 x MIM 32 x 32 um (about 44 pF) across RS - a lead in the driver gm above 1/(2 pi Rs Cs), 0.35 MHz, where MMD is degenerated (loads above 1 mA); it adds 10-15 deg of phase margin at the 5 mA crossover (0.5-0.8 MHz); 8 or 32 units gave 5-7 deg less at 5 mA; at light load gm Rs << 1 and it does nothing; bottom plate on VSS} 740 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CS W=32 L=32 MF=20 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l14 lab=NS}
C {lab_pin.sym} 800 430 0 1 {name=l15 lab=VSS}
