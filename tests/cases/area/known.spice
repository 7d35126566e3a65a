.subckt known A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad='0' as='0'
+ pd='0' ps='0' mult=3 m=3
XR1 A B VSS sky130_fd_pr__res_high_po W=0.69 L=100 mult=2 m=2
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=20 MF=4 m=4
.ends
