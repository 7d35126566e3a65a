"""Short tests of scripts/device_area.py: a known netlist, and a missing or garbled one, which
must fail."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import device_area  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "area")


def test_known_netlist():
    totals = {"mos": 0.0, "res": 0.0, "mim": 0.0}
    for kind, values in device_area.devices(os.path.join(CASES, "known.spice")):
        totals[kind] += device_area.footprint(kind, values)
    # 3 x (10/2 um wide, 2 x 1 um gates + 3 x 0.29 um diffusion); 2 x 0.69 x 100; 4 x 10 x 20
    assert totals["mos"] == pytest.approx(3 * 5 * (2 + 3 * 0.29))
    assert totals["res"] == pytest.approx(138.0)
    assert totals["mim"] == pytest.approx(800.0)


def test_missing_netlist():
    with pytest.raises(device_area.AreaError):
        device_area.devices(os.path.join(CASES, "absent.spice"))


def test_device_without_width():
    with pytest.raises(device_area.AreaError, match="no W or L"):
        device_area.devices(os.path.join(CASES, "no_width.spice"))
