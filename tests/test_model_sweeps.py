"""Short tests of scripts/model_sweeps.py and model/model_sweeps.sv: the code map, trim code,
trim errors and held VOUT on made-up tables against the model's own grid, and a header
without a single temperature, which must fail."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
sys.path.insert(0, os.path.dirname(__file__))
import figures  # noqa: E402
import model  # noqa: E402
import model_sweeps  # noqa: E402
from figures import FigureError  # noqa: E402
from test_model import VREF, made_up_tables  # noqa: E402

# the design's tap ratios, so that VOUT rises about 2.2 to 2.8 mV a code
RATIOS = [(259 - code) / 291 for code in range(32)]


@pytest.fixture
def folder(tmp_path):
    amplifier, drive = made_up_tables()
    (tmp_path / "measured.svh").write_text(
        model.measured_task(VREF, RATIOS, 1e6, [4e-6] * 3, amplifier, drive))
    return str(tmp_path)


def test_sweeps_agree_with_the_models_grid(folder):
    grid = figures.parse_cases(model.run_model(folder))
    grid_code = int(figures.values_of(grid, "trim_code", 1)[0])
    cases = model_sweeps.run_temperature(folder, grid_code, draws=200)
    code_map = {int(tags["code"]): value for value, tags in cases["code_vout"]}
    assert len(code_map) == 32
    assert all(code_map[c + 1] - code_map[c] > 2e-3 for c in range(31))

    # the search without offset ends where the grid's does, and holds its VOUT at 1 mA
    code = int(figures.values_of(cases, "trim_code", 1)[0])
    assert code == grid_code
    assert code_map[code] == pytest.approx(model.grid(grid, "vout")[(1.6, 600.0)], abs=1e-9)
    assert code_map[code] < 0.6 + 1.16e-3 <= code_map[code + 1]

    # each trim error is |VOUT(code) - 0.600 V| of the code it ended on, and the misses count
    # those above 4 mV
    errors = cases["trim_error_mv"]
    assert len(errors) == 200
    for value, tags in errors:
        assert value == pytest.approx(abs(code_map[int(tags["code"])] - 0.6) * 1e3, abs=1e-3)
    misses = figures.values_of(cases, "trim_misses", 1)[0]
    assert misses == sum(1 for value, _ in errors if value > 4.0)
    assert {int(tags["code"]) for _, tags in errors} != {code}

    # the held code over rail and load is the grid at the trimmed code
    held = model.grid({"vout": cases["held_vout"]}, "vout")
    for key, value in model.grid(grid, "vout").items():
        assert held[key] == pytest.approx(value, abs=1e-9)


def test_temperature_from_the_header(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.6\n.temp -40\n")
    assert model_sweeps.temperature_of(str(tmp_path)) == -40.0


@pytest.mark.parametrize("text", [".param vdd=1.6\n", ".temp 27\n.temp 85\n"])
def test_header_without_one_temperature(tmp_path, text):
    (tmp_path / "header.spice").write_text(text)
    with pytest.raises(FigureError):
        model_sweeps.temperature_of(str(tmp_path))
