POCAL stab: regulator loop gain at FB by Tian's method, loads 0.1/1/5 mA x ESR 10/100 mohm
* The loop is broken between the ladder tap (FBL) and the amplifier input (FBE) by a 0 V
* source vinj (FBE - FBL) and a current source iinj into FBE; both hold the operating point.
* Run 1 injects a unit voltage (Tv = -v(FBL)/v(FBE)), run 2 a unit current into FBE
* (Ti = i(vinj)/(1 - i(vinj)), the current into the ladder side over that into the amplifier);
* the loop gain is T = (Tv*Ti - 1)/(Tv + Ti + 2), positive at DC for negative feedback.
* Phase margin is 180 deg + phase(T) at |T| = 1, at the first and at the last crossing;
* gain margin is -|T|dB where phase(T) first reaches -180 deg.
* The deck prints each case as "case QUANTITY VALUE tags"; benches/figures.py reduces them,
* and fails unless all six cases measured. Figures: pm_deg (worst of the six cases, first
* and last crossing), ugf_khz (the highest crossover: the last 0 dB crossing, highest of the
* six cases), gm_db (worst gain margin of the six cases).

.include $ROOT/spice/pocal.spice

* store: bench supply through 1 ohm, with the 22 uF off-chip store
vsup vsrc 0 {vdd}
rsup vsrc VSTORE 1
cstore VSTORE 0 22u
* reference and tester target, each through a source impedance
vref vrefs 0 {vref}
rvref vrefs VREF 1k
vtrim vtrims 0 0.6
rvtrim vtrims VTRIM 100
* trim off: enable and clock low through 1 kohm
vten tens 0 0
rten tens TRIM_EN 1k
vclk clks 0 0
rclk clks TRIM_CLK 1k
* code 10000 (mid scale), VSTORE-level bits, each through 1 kohm (the logic's output)
vc4 c4s 0 {vdd}
rc4 c4s C4 1k
vc3 c3s 0 0
rc3 c3s C3 1k
vc2 c2s 0 0
rc2 c2s C2 1k
vc1 c1s 0 0
rc1 c1s C1 1k
vc0 c0s 0 0
rc0 c0s C0 1k
* the comparator output drives the logic's input
ccmp CMP 0 5f
* the rectifier, with the beam at rest, loads the reference's IB_AD output as in the chain
xrect BP BN VSTORE 0 IB_AD rect
cbeam BP BN 26.5n

xreg VSTORE 0 VOUT VREF VTRIM TRIM_EN TRIM_CLK C4 C3 C2 C1 C0 CMP IB_AD FBL FBE regulator

* loop probe
vinj FBE FBL dc 0 ac 1
iinj 0 FBE dc 0 ac 0

* output: 1 uF with ESR off-chip, resistive load (a radio is resistor-like: 0.6 V / I)
cout VOUT vesr 1u
resr vesr 0 0.01
rload VOUT 0 120

.control
set num_threads=1
foreach rl 6000 600 120
  foreach re 0.01 0.1
    alter rload $rl
    alter resr $re
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 20 10 1e9
    let tv_run = -v(FBL)/v(FBE)
    set vplot = $curplot
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 20 10 1e9
    let tv = {$vplot}.tv_run
    let ti = i(vinj)/(1 - i(vinj))
    let tl = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(tl)
    let tph = 180/pi*cph(tl)
    * sentinels in this analysis' plot: a measure that finds nothing leaves them in place
    let fc_first = -1
    let fc_last = -1
    let ph_first = 1000
    let ph_last = 1000
    let g180 = 1000
    meas ac fc_first when tdb=0 cross=1
    meas ac fc_last when tdb=0 cross=last
    meas ac ph_first find tph when tdb=0 cross=1
    meas ac ph_last find tph when tdb=0 cross=last
    meas ac g180 find tdb when tph=-180 cross=1
    let ok = 1
    if fc_first <= 0
      let ok = 0
    end
    if fc_last <= 0
      let ok = 0
    end
    if ph_first > 999
      let ok = 0
    end
    if ph_last > 999
      let ok = 0
    end
    if g180 > 999
      let ok = 0
    end
    let tdc = tdb[0]
    if tdc <= 0
      let ok = 0
    end
    if ok > 0
      let pm_a = 180 + ph_first
      let pm_b = 180 + ph_last
      let fck = fc_last/1000
      let gmc = -g180
      echo "case pm $&pm_a rload=$rl esr=$re crossing=first t0_db=$&tdc"
      echo "case pm $&pm_b rload=$rl esr=$re crossing=last"
      echo "case ugf_khz $&fck rload=$rl esr=$re"
      echo "case gm_db $&gmc rload=$rl esr=$re"
    else
      echo "stab: rload=$rl esr=$re has no crossover or no -180 deg point (t0_db=$&tdc)"
    end
  end
end
.endc
.end
