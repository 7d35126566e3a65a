POCAL ladder_span: trim reach of the ladder, from its tap ratio at codes 0 and 31, and its ends against the designed taps

* store: bench supply through 0.1 ohm
vsup vsrc 0 {vdd}
rsup vsrc VSTORE 0.1

* VOUT: 0.600 V through 0.5 ohm (the regulator's output resistance at DC) with the 1 uF output
vout vouts 0 0.6
rvout vouts VOUT 0.5
cout VOUT vesr 1u
resr vesr 0 0.05

* code bits, VSTORE-level, each through 1 kohm (the logic's output resistance)
vc4 c4s 0 0
rc4 c4s C4 1k
vc3 c3s 0 0
rc3 c3s C3 1k
vc2 c2s 0 0
rc2 c2s C2 1k
vc1 c1s 0 0
rc1 c1s C1 1k
vc0 c0s 0 0
rc0 c0s C0 1k

xlad VSTORE 0 VOUT FB C4 C3 C2 C1 C0 ladder

* next stage: the error amplifier itself, FB on its input, VREF 0.5 V, 1 uA of bias out of IB
vref VREF 0 {vref}
iib IB 0 1u
rib IB 0 50meg
xea VSTORE 0 IB VREF FB EAO SU ea

.control
set num_threads=1
save v(VOUT) v(FB) v(vsrc)
let k0 = 0
let k31 = 0
op
let const.k0 = v(FB)/v(VOUT)
let rail = v(vsrc)
alter vc4 dc = $&rail
alter vc3 dc = $&rail
alter vc2 dc = $&rail
alter vc1 dc = $&rail
alter vc0 dc = $&rail
op
let k31 = v(FB)/v(VOUT)
let low = 0.6 - 0.5/k0
let high = 0.5/k31 - 0.6
let span = 100*high/0.6
if low < high
  let span = 100*low/0.6
end
echo "span_pct = $&span"
echo "k0 = $&k0"
echo "k31 = $&k31"

* ends against the designed taps, k(c) = (259 - c)/291, in units of the string
let err0 = abs(k0 - 259/291)*291
let err31 = abs(k31 - 228/291)*291
let end_err = err0
if err31 > err0
  let end_err = err31
end
echo "end_error_units = $&end_err"
.endc
.end
