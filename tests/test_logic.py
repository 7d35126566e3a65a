import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402
from figures import FigureError  # noqa: E402
from spicerun import RunError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "logic")
BENCH = ("failures", "checks")
RESET = ("unknown_outputs", "samples")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_summary_known_answer():
    # the failure lines above the summary are not counts
    assert logic.summary(read("bench.txt"), BENCH) == {"failures": 2, "checks": 2042}
    assert logic.summary(read("reset.txt"), RESET) == {"unknown_outputs": 1, "samples": 132}


@pytest.mark.parametrize("case, names", [
    ("bench_missing.txt", BENCH),
    ("bench_duplicated.txt", BENCH),
    ("bench_garbled.txt", BENCH),
    ("bench_negative.txt", BENCH),
    ("bench_empty.txt", BENCH),
    ("reset_garbled.txt", RESET),
    ("reset_missing.txt", RESET),
    ("reset.txt", BENCH),
])
def test_summary_refuses_missing_duplicated_and_garbled_lines(case, names):
    with pytest.raises(FigureError):
        logic.summary(read(case), names)


def _simulated(logs):
    """A stand-in for simulate() that parses the given logs instead of running Icarus."""
    def simulate(run_dir, top):
        return logic.summary(read(logs[top]), logic.TESTBENCHES[top][1])
    return simulate


def test_figures_take_each_count_from_its_own_testbench(monkeypatch):
    logs = {"trim_sar_tb": "bench.txt", "trim_sar_reset": "reset.txt"}
    monkeypatch.setattr(logic, "simulate", _simulated(logs))
    assert logic.figures("unused") == {"failures": 2, "checks": 2042, "unknown_outputs": 1}


@pytest.mark.parametrize("bench, reset", [
    ("bench_missing.txt", "reset.txt"),
    ("bench.txt", "reset_garbled.txt"),
    ("bench_duplicated.txt", "reset.txt"),
])
def test_main_prints_no_figure_on_a_bad_log(monkeypatch, tmp_path, capsys, bench, reset):
    logs = {"trim_sar_tb": bench, "trim_sar_reset": reset}
    monkeypatch.setattr(logic, "simulate", _simulated(logs))
    assert logic.main(["logic.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("bench, reset", [
    ("failures = 0\nchecks = 0\n", "unknown_outputs = 0\nsamples = 132\n"),
    ("failures = 0\nchecks = 2042\n", "unknown_outputs = 0\nsamples = 0\n"),
])
def test_figures_refuse_a_run_without_checks_or_samples(monkeypatch, bench, reset):
    logs = {"trim_sar_tb": bench, "trim_sar_reset": reset}
    monkeypatch.setattr(logic, "simulate",
                        lambda run_dir, top: logic.summary(logs[top], logic.TESTBENCHES[top][1]))
    with pytest.raises(FigureError):
        logic.figures("unused")


def test_run_refuses_a_failing_or_missing_program(tmp_path):
    with pytest.raises(RunError):
        logic.run([sys.executable, "-c", "import sys; sys.exit(3)"], str(tmp_path / "exit.txt"),
                  str(tmp_path))
    with pytest.raises(RunError):
        logic.run([str(tmp_path / "missing")], str(tmp_path / "missing.txt"), str(tmp_path))
