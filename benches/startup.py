#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402
import spicerun  # noqa: E402
from figures import FigureError, emit  # noqa: E402
from spicerun import RunError  # noqa: E402

CIRCUIT = """
* store supply through 0.1 ohm into the 22 uF off-chip store
vsup vsrc 0 {supply}
rsup vsrc VSTORE 0.1
cstore VSTORE 0 22u

* reset from the chip, with 5 ns edges, through 1 kohm
vrst rsts 0 {reset}
rrst rsts RST_N 1k
""" + spicerun.IDLE_TESTER_PINS + """
* the beam at rest across its terminals
cbeam BP BN 26.5n

{dut}

* output capacitor off-chip, and the 5 mA load (120 ohm, a radio is resistor-like) through
* a bench relay
cout VOUT vesr 1u
resr vesr 0 0.05
vld ldc 0 {load}
sload VOUT lr ldc 0 loadrelay
.model loadrelay sw(vt=0.5 vh=0.1 ron=0.01 roff=1e12)
rload lr 0 120
"""

MACRO = """xdut BP BN VSTORE 0 VOUT VREF VTRIM TRIM_EN TRIM_CLK RST_N TRIM_DONE TRIM_CODE4 TRIM_CODE3
+ TRIM_CODE2 TRIM_CODE1 TRIM_CODE0 pocal"""

# The logic's outputs stay at 0 through a DC analysis (the co-simulation starts 10 ns into a
# transient), so the settled run drives the code 10000, as after the reset, onto the
# macro's rect and regulator itself, in the macro's order of instances.
LEVELS_BELOW = """xrect BP BN VSTORE 0 IB_AD rect
xreg VSTORE 0 VOUT VREF VTRIM TRIM_EN TRIM_CLK C4 C3 C2 C1 C0 CMP IB_AD FB FB regulator
vc4 C4 0 {vdd}
vc3 C3 0 0
vc2 C2 0 0
vc1 C1 0 0
vc0 C0 0 0"""

# The reference's current is read where it leaves the cell: IB_AD (a 1:1 copy of the core's
# branch) into the active diode's bias diode, a schematic device that keeps its name.
# The logic cannot be restarted within one ngspice run, so both power-ups share one
# transient. RST_N is released 10 us after each ramp. The 5 mA load joins while the rail is
# down, and VOUT discharges through it before the second ramp.
POWER_UP = CIRCUIT.format(
    dut=MACRO, supply="pwl(0 0 100u {vdd} 400u {vdd} 410u 0 1000u 0 1100u {vdd} 1400u {vdd})",
    reset="pwl(0 0 110u 0 110.005u {vdd} 400u {vdd} 400.005u 0 1110u 0 1110.005u {vdd})",
    load="pwl(0 0 400u 0 400.1u 1)") + """
.control
save v(VOUT) v(VSTORE) @m.xdut.xrect.xad.xmnb.msky130_fd_pr__nfet_01v8[id]
tran 50n 1400u 0 0.5u
wrdata vout_startup v(VOUT)
echo "case wave 0 wave=vout_startup load=none start=0 ramp_end=100e-6 stop=400e-6"
echo "case wave 0 wave=vout_startup load=5mA start=1000e-6 ramp_end=1100e-6 stop=1400e-6"
meas tran ib1 find @m.xdut.xrect.xad.xmnb.msky130_fd_pr__nfet_01v8[id] at=100u
meas tran ib2 find @m.xdut.xrect.xad.xmnb.msky130_fd_pr__nfet_01v8[id] at=1100u
echo "case ibias $&ib1 load=none"
echo "case ibias $&ib2 load=5mA"
.endc
"""

# the settled values: the final rail, both loads in one sweep of the relay
SETTLED = CIRCUIT.format(dut=LEVELS_BELOW, supply="{vdd}", reset="{vdd}", load="0") + """
.control
save v(VOUT)
dc vld 0 1 1
let none = v(VOUT)[0]
let heavy = v(VOUT)[1]
echo "case settled $&none load=none"
echo "case settled $&heavy load=5mA"
.endc
"""


def main():
    env = spicerun.environment()
    run_dir = env["SIGNOFF_DIR"]
    macro = spicerun.macro_copy(run_dir, "pocal.spice")
    text = ""
    for name, body in (("power_up", POWER_UP), ("settled", SETTLED)):
        deck = spicerun.write_deck(os.path.join(run_dir, name + ".sp"), f"POCAL startup: {name}",
                                   env, macro, body)
        text += spicerun.run_ngspice(deck, run_dir)
    return figures.BENCHES["startup"](figures.parse_cases(text), run_dir)


if __name__ == "__main__":
    sys.exit(emit("startup", main, (FigureError, RunError)))
