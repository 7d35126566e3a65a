POCAL bmr_startup: core current of the reference 100 us after a 100 us ramp of the store, each output loaded by its own next stage
* The core's branches sit inside the cell, so the current is read at IB_AD, where MPAD gives
* a 1:1 copy of the MP2 branch. The active diode and the trim comparator are not drawn yet, so
* their bias inputs are copied here from kit devices as sized in xschem/adiode.sch and
* xschem/tcomp.sch; the amplifier is the ea cell itself.

* store: ramp from 0 to the rail in 100 us, through 0.1 ohm
vsup vsrc 0 pwl(0 0 100u {vdd})
rsup vsrc VSTORE 0.1

* VOUT: 0.600 V through 0.5 ohm with the 1 uF output
vout vouts 0 0.6
rvout vouts VOUT 0.5
cout VOUT vesr 1u
resr vesr 0 0.05

* trim off: enable low through 1 kohm
vten tens 0 0
rten tens TRIM_EN 1k

xdut VSTORE 0 TRIM_EN IB_AD IB_EA IB_TC VOUT bmr

* active diode bias: the MNB diode, and the 13 units of its mirrors (MNA, MNS, MNH, MND),
* drains at the store
vad IB_AD IBAD 0
xmnb IBAD IBAD 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=13 m=13
xmnm VSTORE IBAD 0 0 sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=13 m=13

* error amplifier: reference through 1 kohm, FB at the ladder tap's 140 kohm, EAO on the
* gate of the driver's MD and its wire
xea VSTORE 0 IB_EA VREF FB EAO SU ea
vref vrefs 0 {vref}
rvref vrefs VREF 1k
vfb fbs 0 {vref}
rfb fbs FB 140k
ceao EAO 0 40f

* trim comparator bias: the MPD diode, the MPU pull-up that holds it off while TRIM_EN is
* low, and the MTA tail, its drain on VOUT in place of the pair's common source
xmpd IB_TC IB_TC VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xmpu IB_TC TRIM_EN VSTORE VSTORE sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xmta VOUT IB_TC VSTORE VSTORE sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save i(vad) v(VSTORE)
tran 0.1u 200u 0 0.5u
meas tran iad find i(vad) at=200u
let ibias = iad*1e6
echo "ibias_ua = $&ibias"
.endc
.end
