v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VSTORE}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -720 0 0 {name=p3 lab=IB}
C {ipin.sym} -600 -680 0 0 {name=p4 lab=VOUT}
C {ipin.sym} -600 -640 0 0 {name=p5 lab=VTRIM}
C {ipin.sym} -600 -600 0 0 {name=p6 lab=CLK}
C {ipin.sym} -600 -560 0 0 {name=p7 lab=EN}
C {opin.sym} -600 -520 0 0 {name=p8 lab=CMP}
T {tcomp: trim comparator. Preamplifier (pfet_01v8_lvt pair, resistor loads, gain about 9) then a clocked latch
(PMOS-input StrongARM, since the preamplifier outputs sit near 0.6 V) and a NOR set-reset stage. CLK rising: decide;
CMP = 1 when VOUT < VTRIM + 1.16 mV (designed +1/2 LSB by the load ratio). EN low: bias off, latch in reset, CMP = 0.} -600 -1100 0 0 0.4 0.4 {}
T {MPD: diode for the 1 uA that bmr sinks; lvt: Vsg 0.5-0.66 V leaves bmr's sink 0.9 V} -60 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPD L=2 W=4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VSTORE}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSTORE}
T {MPU: pulls the bias gate to the rail while EN is low: tail off} 240 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPU L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=IB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=VSTORE}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSTORE}
T {MTA: preamp tail: 4 fingers of the diode = 4 uA (2 uA a side); Vsd 0.5 V} 540 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MTA L=2 W=16 nf=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=TP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=VSTORE}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSTORE}
T {MA: W 400 L 2 (800 um2 >= 660 um2): sigma Vth 10.89 mV um/sqrt(800) = 0.39 mV each, 0.54 mV the pair;
W/L 200 keeps Id/gm near 49 mV at 2 uA; bulk at the tail node (own n-well)} 840 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MA L=2 W=400 nf=20 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=OA}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=VOUT}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=TP}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=TP}
T {MB: same as MA} 1140 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MB L=2 W=400 nf=20 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=OB}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=VTRIM}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=TP}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=TP}
T {RLA1: 4 units W 1 L 234.8: 4 x 76.8 kohm; gain 8.8 measured at tt, 27 C (about 1.6 uA a side);
2.37% above RLB: +1.16 mV input threshold (0.0237 x Id/gm), so CMP = 1 up to VOUT = VTRIM + 1.16 mV} 1440 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RLA1 W=1 L=234.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l21 lab=OA}
C {lab_pin.sym} 1500 30 0 0 {name=l22 lab=ra1}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=VSS}
T {RLA2: as RLA1, unit 2 of the 4 in series (equal units match the two loads)} 1740 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RLA2 W=1 L=234.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l24 lab=ra1}
C {lab_pin.sym} 1800 30 0 0 {name=l25 lab=ra2}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=VSS}
T {RLA3: as RLA1, unit 3 of the 4 in series (equal units match the two loads)} 2040 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=RLA3 W=1 L=234.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l27 lab=ra2}
C {lab_pin.sym} 2100 30 0 0 {name=l28 lab=ra3}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=VSS}
T {RLA4: as RLA1, unit 4 of the 4 in series (equal units match the two loads)} 2340 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RLA4 W=1 L=234.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l30 lab=ra3}
C {lab_pin.sym} 2400 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2380 0 0 0 {name=l32 lab=VSS}
T {RLB1: 4 units W 1 L 229.4: 4 x 75 kohm} 2640 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2700 0 0 0 {name=RLB1 W=1 L=229.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -30 0 0 {name=l33 lab=OB}
C {lab_pin.sym} 2700 30 0 0 {name=l34 lab=rb1}
C {lab_pin.sym} 2680 0 0 0 {name=l35 lab=VSS}
T {RLB2: as RLB1, unit 2 of the 4 in series} -60 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RLB2 W=1 L=229.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l36 lab=rb1}
C {lab_pin.sym} 0 330 0 0 {name=l37 lab=rb2}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=VSS}
T {RLB3: as RLB1, unit 3 of the 4 in series} 240 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 300 0 0 {name=RLB3 W=1 L=229.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 0 {name=l39 lab=rb2}
C {lab_pin.sym} 300 330 0 0 {name=l40 lab=rb3}
C {lab_pin.sym} 280 300 0 0 {name=l41 lab=VSS}
T {RLB4: as RLB1, unit 4 of the 4 in series} 540 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=RLB4 W=1 L=229.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 0 {name=l42 lab=rb3}
C {lab_pin.sym} 600 330 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=l44 lab=VSS}
T {MLT: latch tail switch: on while CKN is low (CLK and EN high)} 840 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MLT L=0.15 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l45 lab=TL}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=CKN}
C {lab_pin.sym} 920 270 0 0 {name=l47 lab=VSTORE}
C {lab_pin.sym} 920 300 0 0 {name=l48 lab=VSTORE}
T {MLA: latch input pair W 8 L 2 (16 um2): its offset (about 2.5 mV) / 8.8 = 0.3 mV at the input} 1140 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MLA L=2 W=8 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l49 lab=XA}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=OA}
C {lab_pin.sym} 1220 270 0 0 {name=l51 lab=TL}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=VSTORE}
T {MLB: as MLA} 1440 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MLB L=2 W=8 nf=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l53 lab=XB}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=OB}
C {lab_pin.sym} 1520 270 0 0 {name=l55 lab=TL}
C {lab_pin.sym} 1520 300 0 0 {name=l56 lab=VSTORE}
T {MCPA: cross-coupled pfets W 2 L 2 (4 um2, twice the latch floor)} 1740 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MCPA L=2 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l57 lab=QA}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=QB}
C {lab_pin.sym} 1820 270 0 0 {name=l59 lab=XA}
C {lab_pin.sym} 1820 300 0 0 {name=l60 lab=VSTORE}
T {MCPB: as MCPA, its cross-coupled mate (equal, for the latch offset)} 2040 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=MCPB L=2 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l61 lab=QB}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=QA}
C {lab_pin.sym} 2120 270 0 0 {name=l63 lab=XB}
C {lab_pin.sym} 2120 300 0 0 {name=l64 lab=VSTORE}
T {MCNA: cross-coupled nfets W 2 L 2 (4 um2)} 2340 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MCNA L=2 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l65 lab=QA}
C {lab_pin.sym} 2380 300 0 0 {name=l66 lab=QB}
C {lab_pin.sym} 2420 330 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2420 300 0 0 {name=l68 lab=VSS}
T {MCNB: as MCNA, its cross-coupled mate} 2640 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=MCNB L=2 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 270 0 0 {name=l69 lab=QB}
C {lab_pin.sym} 2680 300 0 0 {name=l70 lab=QA}
C {lab_pin.sym} 2720 330 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2720 300 0 0 {name=l72 lab=VSS}
T {MRQA: reset switches: QA, QB, XA, XB to VSS while CKN is high} -60 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MRQA L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=QA}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=CKN}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=VSS}
T {MRQB: as MRQA, minimum-size reset switch (only discharges a latch node between decisions)} 240 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MRQB L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l77 lab=QB}
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=CKN}
C {lab_pin.sym} 320 630 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l80 lab=VSS}
T {MRXA: as MRQA, minimum-size reset switch (only discharges a latch node between decisions)} 540 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MRXA L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l81 lab=XA}
C {lab_pin.sym} 580 600 0 0 {name=l82 lab=CKN}
C {lab_pin.sym} 620 630 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l84 lab=VSS}
T {MRXB: as MRQA, minimum-size reset switch (only discharges a latch node between decisions)} 840 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MRXB L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l85 lab=XB}
C {lab_pin.sym} 880 600 0 0 {name=l86 lab=CKN}
C {lab_pin.sym} 920 630 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l88 lab=VSS}
T {MKP1: NAND(CLK, EN) = CKN: drives the tail switch and 4 resets} 1140 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MKP1 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l89 lab=CKN}
C {lab_pin.sym} 1180 600 0 0 {name=l90 lab=CLK}
C {lab_pin.sym} 1220 570 0 0 {name=l91 lab=VSTORE}
C {lab_pin.sym} 1220 600 0 0 {name=l92 lab=VSTORE}
T {MKP2: NAND(CLK, EN) with MKP1, W 1 L 0.15: drives the tail switch and four resets in a few ns} 1440 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MKP2 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l93 lab=CKN}
C {lab_pin.sym} 1480 600 0 0 {name=l94 lab=EN}
C {lab_pin.sym} 1520 570 0 0 {name=l95 lab=VSTORE}
C {lab_pin.sym} 1520 600 0 0 {name=l96 lab=VSTORE}
T {MKN1: NAND(CLK, EN) lower stack, W 1 L 0.15 as MKP1} 1740 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MKN1 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l97 lab=CKN}
C {lab_pin.sym} 1780 600 0 0 {name=l98 lab=CLK}
C {lab_pin.sym} 1820 630 0 0 {name=l99 lab=nk}
C {lab_pin.sym} 1820 600 0 0 {name=l100 lab=VSS}
T {MKN2: NAND(CLK, EN) lower stack, W 1 L 0.15 as MKP1} 2040 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MKN2 L=0.15 W=1 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l101 lab=nk}
C {lab_pin.sym} 2080 600 0 0 {name=l102 lab=EN}
C {lab_pin.sym} 2120 630 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2120 600 0 0 {name=l104 lab=VSS}
T {MEP: EN inverter} 2340 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MEP L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 630 0 0 {name=l105 lab=ENB}
C {lab_pin.sym} 2380 600 0 0 {name=l106 lab=EN}
C {lab_pin.sym} 2420 570 0 0 {name=l107 lab=VSTORE}
C {lab_pin.sym} 2420 600 0 0 {name=l108 lab=VSTORE}
T {MEN: EN inverter nfet, minimum size; MEP twice as wide for equal edges} 2640 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=MEN L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 570 0 0 {name=l109 lab=ENB}
C {lab_pin.sym} 2680 600 0 0 {name=l110 lab=EN}
C {lab_pin.sym} 2720 630 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2720 600 0 0 {name=l112 lab=VSS}
T {MSA1: set-reset stage of two NOR3: QB sets CMP, QA or ENB clears it; equal loads on QA and QB} -60 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MSA1 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l113 lab=sa1}
C {lab_pin.sym} -20 900 0 0 {name=l114 lab=QA}
C {lab_pin.sym} 20 870 0 0 {name=l115 lab=VSTORE}
C {lab_pin.sym} 20 900 0 0 {name=l116 lab=VSTORE}
T {MSA2: NOR3 of the set-reset stage (as MSA1): pfet W 1 L 0.15, three in series} 240 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=MSA2 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=l117 lab=sa2}
C {lab_pin.sym} 280 900 0 0 {name=l118 lab=ENB}
C {lab_pin.sym} 320 870 0 0 {name=l119 lab=sa1}
C {lab_pin.sym} 320 900 0 0 {name=l120 lab=VSTORE}
T {MSA3: NOR3 of the set-reset stage (as MSA1): pfet W 1 L 0.15, three in series} 540 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MSA3 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l121 lab=CMP}
C {lab_pin.sym} 580 900 0 0 {name=l122 lab=CMPB}
C {lab_pin.sym} 620 870 0 0 {name=l123 lab=sa2}
C {lab_pin.sym} 620 900 0 0 {name=l124 lab=VSTORE}
T {MSA4: NOR3 of the set-reset stage (as MSA1): nfet at minimum size, W 0.42 L 0.15} 840 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MSA4 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l125 lab=CMP}
C {lab_pin.sym} 880 900 0 0 {name=l126 lab=QA}
C {lab_pin.sym} 920 930 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 920 900 0 0 {name=l128 lab=VSS}
T {MSA5: NOR3 of the set-reset stage (as MSA1): nfet at minimum size, W 0.42 L 0.15} 1140 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MSA5 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l129 lab=CMP}
C {lab_pin.sym} 1180 900 0 0 {name=l130 lab=ENB}
C {lab_pin.sym} 1220 930 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l132 lab=VSS}
T {MSA6: NOR3 of the set-reset stage (as MSA1): nfet at minimum size, W 0.42 L 0.15} 1440 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MSA6 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l133 lab=CMP}
C {lab_pin.sym} 1480 900 0 0 {name=l134 lab=CMPB}
C {lab_pin.sym} 1520 930 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1520 900 0 0 {name=l136 lab=VSS}
T {MSB1: the other NOR3 (as MSA1): pfet W 1 L 0.15, three in series} 1740 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MSB1 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l137 lab=sb1}
C {lab_pin.sym} 1780 900 0 0 {name=l138 lab=QB}
C {lab_pin.sym} 1820 870 0 0 {name=l139 lab=VSTORE}
C {lab_pin.sym} 1820 900 0 0 {name=l140 lab=VSTORE}
T {MSB2: the other NOR3 (as MSA1): its unused third input held at VSS, so the two NOR3s load QA and QB equally} 2040 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 900 0 0 {name=MSB2 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 930 0 0 {name=l141 lab=sb2}
C {lab_pin.sym} 2080 900 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 2120 870 0 0 {name=l143 lab=sb1}
C {lab_pin.sym} 2120 900 0 0 {name=l144 lab=VSTORE}
T {MSB3: the other NOR3 (as MSA1): pfet W 1 L 0.15, three in series} 2340 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MSB3 L=0.15 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l145 lab=CMPB}
C {lab_pin.sym} 2380 900 0 0 {name=l146 lab=CMP}
C {lab_pin.sym} 2420 870 0 0 {name=l147 lab=sb2}
C {lab_pin.sym} 2420 900 0 0 {name=l148 lab=VSTORE}
T {MSB4: the other NOR3 (as MSA1): nfet at minimum size, W 0.42 L 0.15} 2640 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 900 0 0 {name=MSB4 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 870 0 0 {name=l149 lab=CMPB}
C {lab_pin.sym} 2680 900 0 0 {name=l150 lab=QB}
C {lab_pin.sym} 2720 930 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2720 900 0 0 {name=l152 lab=VSS}
T {MSB5: the other NOR3 (as MSA1): its unused third input held at VSS (equal loads), minimum size} -60 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MSB5 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l153 lab=CMPB}
C {lab_pin.sym} -20 1200 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 20 1230 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l156 lab=VSS}
T {MSB6: the other NOR3 (as MSA1): nfet at minimum size, W 0.42 L 0.15} 240 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MSB6 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l157 lab=CMPB}
C {lab_pin.sym} 280 1200 0 0 {name=l158 lab=CMP}
C {lab_pin.sym} 320 1230 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 320 1200 0 0 {name=l160 lab=VSS}
T {cw_oa: estimated wire loads: preamp outputs to the latch (about 60 um each), CMP to the logic} 540 1110 0 0 0.15 0.15 {}
C {capa.sym} 600 1200 0 0 {name=cw_oa m=1 value=10f}
C {lab_pin.sym} 600 1170 0 0 {name=l161 lab=OA}
C {lab_pin.sym} 600 1230 0 0 {name=l162 lab=VSS}
T {cw_ob: as cw_oa} 840 1110 0 0 0.15 0.15 {}
C {capa.sym} 900 1200 0 0 {name=cw_ob m=1 value=10f}
C {lab_pin.sym} 900 1170 0 0 {name=l163 lab=OB}
C {lab_pin.sym} 900 1230 0 0 {name=l164 lab=VSS}
T {cw_cmp: as cw_oa} 1140 1110 0 0 0.15 0.15 {}
C {capa.sym} 1200 1200 0 0 {name=cw_cmp m=1 value=15f}
C {lab_pin.sym} 1200 1170 0 0 {name=l165 lab=CMP}
C {lab_pin.sym} 1200 1230 0 0 {name=l166 lab=VSS}
