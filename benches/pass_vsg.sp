POCAL pass_vsg: source-to-gate voltage at which the pass array alone carries 5 mA into VOUT at 0.600 V

* store: bench supply through 0.1 ohm
vsup vsrc 0 {vdd}
rsup vsrc VSTORE 0.1

* VOUT held at 0.600 V through 0.1 ohm; the drain current is i(vout)
vout vouts 0 0.6
rvout VOUT vouts 0.1

* PG through 2 kohm, about 1/gm of the gate driver's diode at 25 uA
vpg pgs 0 {vdd}
rpg pgs PG 2k

xpass VSTORE PG VOUT pass

.control
set num_threads=1
save v(VSTORE) v(PG) i(vout) v(vsrc)
op
let rail = v(vsrc)
let start = rail - 1.2
dc vpg $&start $&rail 2m
let idrain = i(vout)
let vsg = v(VSTORE) - v(PG)
meas dc vsg_at_5ma find vsg when idrain=5e-3 cross=1
echo "vsg_v = $&vsg_at_5ma"
.endc
.end
