"""Short tests of benches/codemap.py: a known map, a map that turns back, the worst step in
both orders, and missing or garbled input, which must fail."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import codemap  # noqa: E402
from figures import FigureError  # noqa: E402


def log_of(vout, codes=None):
    codes = range(len(vout)) if codes is None else codes
    return "".join(f"case vout {value:.6f} code={code}\n" for code, value in zip(codes, vout))


def run(tmp_path, text):
    (tmp_path / "run.log").write_text("ngspice noise\n" + text)
    return codemap.figures(str(tmp_path))


def test_known_uniform_map(tmp_path):
    # 0.560 V + 2.5 mV a code: every step is 2.5 mV, the ends 560 mV and 637.5 mV
    vout = [0.560 + 0.0025 * code for code in range(32)]
    result = run(tmp_path, log_of(vout))
    assert result["least_step_mv"] == pytest.approx(2.5, abs=1e-3)
    assert result["largest_step_mv"] == pytest.approx(2.5, abs=1e-3)
    assert result["vout_code0_mv"] == pytest.approx(560.0, abs=1e-3)
    assert result["vout_code31_mv"] == pytest.approx(637.5, abs=1e-3)


def test_codes_in_any_order_of_lines(tmp_path):
    vout = [0.560 + 0.0025 * code for code in range(32)]
    order = list(reversed(range(32)))
    result = run(tmp_path, log_of([vout[code] for code in order], order))
    assert result["least_step_mv"] == pytest.approx(2.5, abs=1e-3)
    assert result["vout_code0_mv"] == pytest.approx(560.0, abs=1e-3)


def test_map_that_turns_back_gives_a_negative_least_step(tmp_path):
    # codes 1 and 2 exchanged, as with C0 and C1 swapped: code 2 lies 2.1 mV below code 1
    vout = [0.560 + 0.0025 * code for code in range(32)]
    vout[1], vout[2] = 0.5695, 0.5674
    result = run(tmp_path, log_of(vout))
    assert result["least_step_mv"] == pytest.approx(-2.1, abs=1e-3)
    assert result["largest_step_mv"] == pytest.approx(9.5, abs=1e-3)


@pytest.mark.parametrize("where", [3, 27])
def test_worst_steps_in_both_orders(tmp_path, where):
    # one step of 4 mV and one of 1 mV, placed either way round
    vout, level = [], 0.560
    for code in range(32):
        vout.append(level)
        level += 0.004 if code == where else 0.001 if code == 30 - where else 0.0025
    result = run(tmp_path, log_of(vout))
    assert result["largest_step_mv"] == pytest.approx(4.0, abs=1e-3)
    assert result["least_step_mv"] == pytest.approx(1.0, abs=1e-3)


def test_missing_code_fails(tmp_path):
    vout = [0.560 + 0.0025 * code for code in range(32)]
    text = log_of(vout).replace("code=17\n", "code=18\n", 1)
    with pytest.raises(FigureError):
        run(tmp_path, text)
    with pytest.raises(FigureError):
        run(tmp_path, log_of(vout[:31]))


@pytest.mark.parametrize("bad", ["case vout 0.6 code=x\n", "case vout 0.6\n", "case vout 0.6 code=32\n",
                                 "case vout abc code=5\n"])
def test_garbled_line_fails(tmp_path, bad):
    vout = [0.560 + 0.0025 * code for code in range(31)]
    with pytest.raises(FigureError):
        run(tmp_path, log_of(vout) + bad)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FigureError):
        codemap.figures(str(tmp_path))


def test_command_line_prints_figures_and_fails_on_a_short_log(tmp_path):
    import subprocess
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "codemap.py")
    (tmp_path / "run.log").write_text(log_of([0.560 + 0.0025 * code for code in range(32)]))
    done = subprocess.run([sys.executable, script, str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0
    assert "largest_step_mv = 2.5" in done.stdout
    (tmp_path / "run.log").write_text(log_of([0.560] * 20))
    done = subprocess.run([sys.executable, script, str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
