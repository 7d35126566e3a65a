"""Short tests of the real-number model and of benches/model.py: the model on made-up block
tables against the same equations solved here, the worst error in both orders, and missing,
doubled or garbled input, which must fail."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import figures  # noqa: E402
import model  # noqa: E402
from figures import FigureError  # noqa: E402
from spicerun import RunError  # noqa: E402

# made-up blocks: amplifier input 1 mV - (EAO - 0.6 V)/100, pass current 1 mA at EAO 0.7 V
# rising e-fold every 50 mV through a 200:1 mirror, bleeder 4 uA, ladder 1 Mohm
OFFSET, GAIN, VREF, RATIO = 1e-3, 100.0, 0.5, 0.8


def made_up_tables():
    amplifier = [[(0.01 * i, OFFSET - (0.01 * i - 0.6) / GAIN) for i in range(121)]] * 3
    eao = [0.3 + 0.001 * i for i in range(700)]
    passed = [1e-3 * math.exp((e - 0.7) / 0.05) for e in eao]
    drive = [model.drive_table(eao, [p / 200 for p in passed], passed, 1e-6, 6e-3)] * 3
    return amplifier, drive


def solved_here(rload, bleed=4e-6, r_ladder=1e6):
    v = VREF / RATIO
    for _ in range(50):
        eao = 0.7 + 0.05 * math.log((v / rload + v / r_ladder + bleed) / 1e-3)
        v = (VREF + OFFSET - (eao - 0.6) / GAIN) / RATIO
    return v


def test_model_against_its_equations(tmp_path):
    amplifier, drive = made_up_tables()
    (tmp_path / "measured.svh").write_text(
        model.measured_task(VREF, [RATIO] * 32, 1e6, [4e-6] * 3, amplifier, drive))
    cases = figures.parse_cases(model.run_model(str(tmp_path)))
    result = model.grid(cases, "vout")
    for (rail, load), value in result.items():
        assert value == pytest.approx(solved_here(load), abs=1e-6), (rail, load)
    # 5 mA costs 0.05 ln(5) / 100 / 0.8 = 1.0 mV more than 1 mA
    assert result[(1.6, 600.0)] - result[(1.6, 120.0)] == pytest.approx(1.0e-3, abs=0.05e-3)
    assert figures.values_of(cases, "offset_mv", 1)[0] == pytest.approx(
        1e3 * (OFFSET - 0.05 * math.log((1e-3 + 0.6e-6 + 4e-6) / 1e-3) / GAIN - 0.1 / GAIN),
        abs=1e-3)
    assert figures.values_of(cases, "gain_db", 1)[0] == pytest.approx(40.0, abs=0.01)
    assert figures.values_of(cases, "mirror_ratio", 1)[0] == pytest.approx(200.0, abs=0.01)


def grid_cases(values):
    keys = [(rail, load) for rail in model.RAILS for load in model.LOADS]
    return {"vout": [(value, {"rail": str(rail), "load": f"{load:g}"})
                     for (rail, load), value in zip(keys, values)]}


def test_worst_error_in_both_orders():
    transistors = model.grid(grid_cases([0.6] * 12), "vout")
    for position in (0, 11):
        values = [0.6] * 12
        values[position] = 0.6015
        values[11 - position] = 0.5995
        found = model.worst_error(model.grid(grid_cases(values), "vout"), transistors)
        assert found == pytest.approx(1.5, abs=1e-6)


def test_grid_point_missing():
    cases = grid_cases([0.6] * 12)
    cases["vout"].pop(5)
    with pytest.raises(FigureError, match="missing"):
        model.grid(cases, "vout")


def test_grid_point_twice():
    cases = grid_cases([0.6] * 12)
    cases["vout"].append(cases["vout"][0])
    with pytest.raises(FigureError, match="twice"):
        model.grid(cases, "vout")


def test_grid_point_without_rail():
    cases = grid_cases([0.6] * 12)
    cases["vout"][3] = (0.6, {"load": "600"})
    with pytest.raises(FigureError):
        model.grid(cases, "vout")


def test_amplifier_that_barely_moves():
    fb = [0.49, 0.495, 0.499, 0.5, 0.501, 0.505, 0.51] + [0.511 + 0.001 * i for i in range(10)]
    eao = [1.3, 1.3, 1.1, 0.6, 0.1, 0.05, 0.05] + [0.05] * 10
    with pytest.raises(FigureError, match="only"):
        model.amplifier_table(eao, fb, 0.5)


def test_drive_table_must_span_the_grid():
    eao = [0.5 + 0.001 * i for i in range(100)]
    passed = [1e-5 * (1 + i) for i in range(100)]
    with pytest.raises(FigureError, match="spans"):
        model.drive_table(eao, [p / 200 for p in passed], passed, 1e-6, 6e-3)


def test_table_longer_than_the_model_holds():
    amplifier, drive = made_up_tables()
    long = [(0.001 * i, 0.0) for i in range(model.MODEL_POINTS + 1)]
    with pytest.raises(FigureError, match="exceeds"):
        model.measured_task(VREF, [RATIO] * 32, 1e6, [4e-6] * 3, [long] * 3, drive)


def test_model_without_parameters(tmp_path):
    with pytest.raises(RunError):
        model.run_model(str(tmp_path))
