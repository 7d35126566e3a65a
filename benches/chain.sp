POCAL chain: beam model -> rectifier -> 22 uF store -> regulator -> 1 uF + ESR, 20 uA load
* First the trim, as in the product test: 27 C, store held at 1.6 V, 1 mA load, the
* successive-approximation search in this deck's control loop with the transistor
* comparator deciding on a TRIM_CLK edge. Then the store is released (precharged to the corner's rail),
* the beam drives the rectifier, the load is 20 uA, and the run lasts 22 ms (10.6 beam
* cycles) at the corner's temperature, from the corner's rail.
* Figures: vout_err_mv (worst |VOUT - 0.600 V| over the whole beam run, reduced from the
* "case" lines by benches/figures.py), vstore_end_v.

.include $ROOT/spice/pocal.spice

.param rl=600 ten=0 ibeam=0 chainrun=0
.param b4=1 b3=0 b2=0 b1=0 b0=0

* beam: 241 uA peak at 483.5 Hz across its own 26.5 nF
ibm BN BP sin(0 {ibeam} 483.5)
cbeam BP BN 26.5n
* store: 22 uF off-chip with 20 mohm ESR and a shunt limiter at 1.8 V (off-chip). A tester
* supply holds it through a relay and 0.1 ohm: at 1.6 V during the trim; for the beam run
* it precharges the store to the corner's rail {vdd} (1.6 V at typical) and the relay
* opens 1 us into the run.
cstore VSTORE vsesr 22u
rsesr vsesr 0 0.02
dshunt 0 VSTORE dlim
.model dlim d(is=1e-15 bv=1.8 ibv=100u n=1)
vhold hs 0 {chainrun*vdd + (1-chainrun)*1.6}
vrel relc 0 pwl(0 1 {1 - chainrun*(1 - 1u)} 1 {1 - chainrun*(1 - 1u) + 1n} 0)
shold hs hr relc 0 relay
.model relay sw(vt=0.5 vh=0.1 ron=0.05 roff=1e12)
rhold hr VSTORE 0.05
* reference and tester target through source impedances
vref vrefs 0 {vref}
rvref vrefs VREF 1k
vtrim vtrims 0 0.6
rvtrim vtrims VTRIM 100
* trim enable and 100 kHz trim clock with 5 ns edges, through 1 kohm; the tester's clock
* stops (low) for the beam run
vten tens 0 {ten}
rten tens TRIM_EN 1k
vclk clks 0 pulse(0 {1.6*(1-chainrun)} 5u 5n 5n 5u 10u)
rclk clks TRIM_CLK 1k
* code bits b4..b0 through 1 kohm (the logic's output resistance), high at the held rail:
* 1.6 V during the trim, the corner's rail {vdd} for the beam run
vc4 c4s 0 {b4*(chainrun*vdd + (1-chainrun)*1.6)}
rc4 c4s C4 1k
vc3 c3s 0 {b3*(chainrun*vdd + (1-chainrun)*1.6)}
rc3 c3s C3 1k
vc2 c2s 0 {b2*(chainrun*vdd + (1-chainrun)*1.6)}
rc2 c2s C2 1k
vc1 c1s 0 {b1*(chainrun*vdd + (1-chainrun)*1.6)}
rc1 c1s C1 1k
vc0 c0s 0 {b0*(chainrun*vdd + (1-chainrun)*1.6)}
rc0 c0s C0 1k
ccmp CMP 0 5f

xrect BP BN VSTORE 0 IB_AD rect
xreg VSTORE 0 VOUT VREF VTRIM TRIM_EN TRIM_CLK C4 C3 C2 C1 C0 CMP IB_AD FB FB regulator

* output: 1 uF with 50 mohm ESR off-chip, resistive load
cout VOUT vesr 1u
resr vesr 0 0.05
rload VOUT 0 {rl}

.control
set num_threads=1
save v(VOUT) v(VSTORE) v(CMP)
* control variables live in the constants plot, so that they outlive each analysis
let bits = vector(5)*0
let k = 4
let code = 0

* --- trim: successive approximation, MSB first ---
while k >= 0
  let bits[k] = 1
  let l4 = bits[4]
  let l3 = bits[3]
  let l2 = bits[2]
  let l1 = bits[1]
  let l0 = bits[0]
  alterparam b4 = $&l4
  alterparam b3 = $&l3
  alterparam b2 = $&l2
  alterparam b1 = $&l1
  alterparam b0 = $&l0
  alterparam ten = 1.6
  reset
  option temp=27
  tran 20n 20u
  let np = length(v(CMP))
  let cmpv = v(CMP)[np-1]
  if cmpv < 0.8
    let bits[k] = 0
  end
  let k = k - 1
end
let code = bits[4]*16 + bits[3]*8 + bits[2]*4 + bits[1]*2 + bits[0]
echo "chain trim code: $&code"

* --- the chain: store released, beam on, 20 uA load, corner temperature (reset restores it) ---
alterparam ten = 0
alterparam chainrun = 1
alterparam rl = 30k
alterparam ibeam = 241u
reset
tran 1u 22m 0 2u
meas tran vmax max v(VOUT)
meas tran vmin min v(VOUT)
meas tran vse find v(VSTORE) at=22m
echo "case vout_max $&vmax"
echo "case vout_min $&vmin"
echo "vstore_end_v = $&vse"
wrdata chain_vout.txt v(VOUT)
wrdata chain_vstore.txt v(VSTORE)
.endc
.end
