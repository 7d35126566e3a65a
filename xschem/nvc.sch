v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=BP}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=BN}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=VNVC}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VSS}
T {nvc: negative-voltage converter, cross-coupled 5 V pairs; each pair is driven by the whole differential beam swing} -600 -760 0 0 0.3 0.3 {}
T {Only 5 V devices touch BP and BN (+-3 V open circuit)} -600 -730 0 0 0.3 0.3 {}
T {MN1: 5 V nfet W 60 L 0.5 (6 fingers): clamps BP to VSS while BN is high; drop 16-20 mV at 240 uA (tt, ss -40 C, ff 85 C; eff bench), within the 25 mV a device} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1 L=0.5 W=60 nf=6 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=BP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=BN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MN2: 5 V nfet, mirror image of MN1 for the other half cycle} 440 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MN2 L=0.5 W=60 nf=6 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=BN}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=BP}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {MP1: 5 V pfet W 200 L 0.5 (20 fingers), n-well at VNVC: connects BP to VNVC while BN is low; sized for |Vth| 1.15 V at ss -40 C against 1.6 V of drive: drop 20-21 mV at 240 uA at every corner} 840 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MP1 L=0.5 W=200 nf=20 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=BP}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=BN}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=VNVC}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VNVC}
T {MP2: 5 V pfet, mirror image of MP1} 1240 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MP2 L=0.5 W=200 nf=20 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=BN}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=BP}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=VNVC}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VNVC}
T {cw_bp, cw_bn: estimated wire loads, each beam terminal's run from its pad across the wide pairs (about 300 um of met3, 10 um wide)} -40 310 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=cw_bp m=1 value=60f}
C {lab_pin.sym} 0 370 0 1 {name=l17 lab=BP}
C {lab_pin.sym} 0 430 0 1 {name=l18 lab=VSS}
C {capa.sym} 400 400 0 0 {name=cw_bn m=1 value=60f}
C {lab_pin.sym} 400 370 0 1 {name=l19 lab=BN}
C {lab_pin.sym} 400 430 0 1 {name=l20 lab=VSS}
