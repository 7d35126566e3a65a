POCAL ea_gain: DC gain of the error amplifier alone, loaded by the gate driver input, at the EAO levels of 0.1 mA and 5 mA loads
* The gate driver is copied from kit devices (MD, Rs and the PG diode of gdrv), so that the
* amplifier sees its real load. In the macro MD carries the pass current over 200, and the
* pass carries the load, the 4 uA bleeder and the 0.6 uA ladder. A DC sweep of FB finds the
* FB, and so the EAO level, at which MD carries that share; a 1 Hz AC run at that point gives
* dEAO/dFB. gain_db is the worse of the two loads.

vsup VSTORE 0 {vdd}
vref VREF 0 {vref}
vfb FB 0 dc {vref} ac 1

* bias: bmr sinks 1 uA out of IB through the output resistance of its NMOS mirror
iib IB 0 1u
rib IB 0 50meg

xea VSTORE 0 IB VREF FB EAO ea

* gate driver copy: MD with its 9 kohm Rs, and the PG diode that sets its drain
xmd PG EAO NS 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 mult=1 m=1
xrs 0 NS 0 sky130_fd_pr__res_high_po W=0.69 L=18 mult=1 m=1
vmd VSTORE PGS 0
xmpd PG PG PGS VSTORE sky130_fd_pr__pfet_01v8_lvt L=1 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 mult=1 m=1
* estimated wire loads of EAO and NS, as in the regulator and gdrv
cw_eao EAO 0 20f
cw_ns NS 0 5f

.control
set num_threads=1

* MD current for the 0.1 mA and 5 mA loads: (load + 4.6 uA) / 200
foreach iload 0.1e-3 5e-3
  dc vfb 0.47 0.53 20u
  let imd = i(vmd)
  let target = ($iload + 4.6e-6)/200
  meas dc fbq when imd=target cross=1
  meas dc eaoq find v(EAO) when imd=target cross=1
  echo "ea_gain: load=$iload fb=$&fbq eao=$&eaoq"
  alter vfb dc = fbq
  ac lin 1 1 1
  let gain = db(v(EAO)/v(FB))
  echo "ea_gain: load=$iload gain_db=$&gain"
  set gain_$iload = "$&gain"
  alter vfb dc = {vref}
end

let light = $gain_0.1e-3
let heavy = $gain_5e-3
let worst = light
if heavy < light
  let worst = heavy
end
echo "gain_db = $&worst"
.endc
.end
