"""Short tests of benches/figures.py: known answers, both orders where a worst is picked,
and missing or garbled input, which must fail."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import figures as f  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run_folder(tmp_path, case):
    """A run folder as a bench leaves it: the case's log as run.log, with its waveforms."""
    import shutil
    source = os.path.join(CASES, case)
    for name in os.listdir(source):
        target = "run.log" if name == "run_log.txt" else name
        shutil.copy(os.path.join(source, name), tmp_path / target)
    return str(tmp_path)


def test_parse_cases_reads_values_and_tags():
    cases = f.parse_cases("noise\ncase vout 0.601 temp=-40 rail=1.4\ncase vout 5.9e-1\n")
    assert [v for v, _ in cases["vout"]] == [0.601, 0.59]
    assert cases["vout"][0][1] == {"temp": "-40", "rail": "1.4"}


@pytest.mark.parametrize("line", ["case vout", "case vout abc", "case vout nan", "case vout 0.6 temp"])
def test_parse_cases_refuses_garbled_lines(line):
    with pytest.raises(f.FigureError):
        f.parse_cases(line)


def test_worst_deviation_known_answer_both_orders_and_sign():
    # +5 mV and -8 mV about 0.600 V: the worst is 8 mV, whichever comes first; a signed
    # maximum (a swapped sign) would give 5 mV.
    assert f.worst_deviation([0.605, 0.592], 0.600) == pytest.approx(0.008)
    assert f.worst_deviation([0.592, 0.605], 0.600) == pytest.approx(0.008)
    assert f.worst_deviation([0.595, 0.612], 0.600) == pytest.approx(0.012)
    with pytest.raises(f.FigureError):
        f.worst_deviation([], 0.6)


def _exp_settling(tau, amplitude, start=100e-6, stop=400e-6, points=3001):
    times = [start * i / 100 for i in range(100)]
    values = [0.0] * 100
    for i in range(points):
        t = start + (stop - start) * i / (points - 1)
        times.append(t)
        values.append(0.6 + amplitude * math.exp(-(t - start) / tau))
    return times, values


def test_settle_time_of_an_exponential():
    # 50 mV decaying with 10 us into a 10 mV band: 10 us * ln(5) = 16.09 us.
    times, values = _exp_settling(10e-6, 0.05)
    assert f.settle_time(times, values, 100e-6, 0.01) == pytest.approx(16.09e-6, rel=0.01)
    # the same from below (an undershoot) settles at the same time
    times, values = _exp_settling(10e-6, -0.05)
    assert f.settle_time(times, values, 100e-6, 0.01) == pytest.approx(16.09e-6, rel=0.01)
    # twice the time constant, twice the time
    times, values = _exp_settling(20e-6, 0.05)
    assert f.settle_time(times, values, 100e-6, 0.01) == pytest.approx(32.19e-6, rel=0.01)


def test_settle_time_zero_when_inside_and_refuses_a_start_outside():
    times, values = _exp_settling(1e-6, 0.001)
    assert f.settle_time(times, values, 100e-6, 0.01) == 0.0
    with pytest.raises(f.FigureError):
        f.settle_time(times, values, 1.0, 0.01)


def test_overshoot_known_answer_both_orders():
    assert f.overshoot([0.0, 0.62, 0.61, 0.6]) == pytest.approx(0.02)
    assert f.overshoot([0.0, 0.61, 0.62, 0.6]) == pytest.approx(0.02)
    assert f.overshoot([0.0, 0.3, 0.6]) == 0.0


def test_read_wrdata_known_file_and_bad_files(tmp_path):
    times, values = f.read_wrdata(os.path.join(CASES, "wave_step.txt"))
    assert times[0] == 0.0 and values[-1] == pytest.approx(0.6)
    with pytest.raises(f.FigureError):
        f.read_wrdata(str(tmp_path / "absent.txt"))
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0.1\n1e-6 x\n")
    with pytest.raises(f.FigureError):
        f.read_wrdata(str(bad))
    one = tmp_path / "one.txt"
    one.write_text("0 0.1\n")
    with pytest.raises(f.FigureError):
        f.read_wrdata(str(one))
    back = tmp_path / "back.txt"
    back.write_text("0 0.1\n2e-6 0.2\n1e-6 0.3\n")
    with pytest.raises(f.FigureError):
        f.read_wrdata(str(back))


def test_reg_figures_from_a_written_log(tmp_path):
    result = f.figures("reg", run_folder(tmp_path, "reg_run"))
    # the log holds VOUT between 0.5962 (at -40 C, 1.4 V, 5 mA) and 0.6031 V
    assert result["vout_err_mv"] == pytest.approx(3.8)
    assert result["vout_untrimmed_err_mv"] == pytest.approx(6.5)
    assert result["eao_headroom_mv"] == pytest.approx(210.0)
    assert result["md_vds_mv"] == pytest.approx(95.0)


def test_reg_refuses_a_short_sweep(tmp_path):
    (tmp_path / "run.log").write_text("case vout 0.6\ncase vout_mid_before 0.6\n")
    with pytest.raises(f.FigureError):
        f.figures("reg", str(tmp_path))


def test_chain_worst_of_max_and_min_in_both_orders(tmp_path):
    (tmp_path / "run.log").write_text("case vout_max 0.6030\ncase vout_min 0.5940\n")
    assert f.figures("chain", str(tmp_path))["vout_err_mv"] == pytest.approx(6.0)
    (tmp_path / "run.log").write_text("case vout_min 0.5990\ncase vout_max 0.6070\n")
    assert f.figures("chain", str(tmp_path))["vout_err_mv"] == pytest.approx(7.0)


def test_startup_figures_from_a_written_waveform(tmp_path):
    result = f.figures("startup", run_folder(tmp_path, "startup_run"))
    # first power-up: 20 mV over its final value until 30 us after the ramp; second: 5 mV,
    # inside the 10 mV band; the 0.9 V spike between the windows must not count
    assert result["overshoot_mv"] == pytest.approx(20.0)
    assert result["settle_us"] == pytest.approx(30.0)
    assert result["ibias_ua"] == pytest.approx(0.45)


def test_startup_worst_in_the_other_order(tmp_path):
    import shutil
    shutil.copy(os.path.join(CASES, "startup_run", "vout_startup_swapped"), tmp_path / "w")
    (tmp_path / "run.log").write_text(
        "case wave 0 wave=w start=0 ramp_end=100e-6 stop=400e-6\n"
        "case wave 0 wave=w start=1000e-6 ramp_end=1100e-6 stop=1400e-6\n"
        "case ibias 4.5e-7 load=5mA\ncase ibias 5.2e-7 load=none\n")
    result = f.figures("startup", str(tmp_path))
    assert result["overshoot_mv"] == pytest.approx(20.0)
    assert result["settle_us"] == pytest.approx(30.0)
    assert result["ibias_ua"] == pytest.approx(0.45)


@pytest.mark.parametrize("cases", [
    "case wave 0 wave=absent start=0 ramp_end=100e-6 stop=400e-6\n" * 2,
    "case wave 0 wave=vout_startup start=0 ramp_end=100e-6\n" * 2,
    "case wave 0 wave=vout_startup start=0 ramp_end=100e-6 stop=9\n" * 2,
    "case wave 0 wave=vout_startup start=0 ramp_end=100e-6 stop=400e-6\n",
])
def test_startup_refuses_missing_or_garbled_waves(tmp_path, cases):
    import shutil
    shutil.copy(os.path.join(CASES, "startup_run", "vout_startup"), tmp_path / "vout_startup")
    (tmp_path / "run.log").write_text(cases + "case ibias 5e-7\ncase ibias 5e-7\n")
    with pytest.raises(f.FigureError):
        f.figures("startup", str(tmp_path))


def test_missing_log_unknown_bench_and_cli(tmp_path, capsys):
    with pytest.raises(f.FigureError):
        f.figures("reg", str(tmp_path))
    (tmp_path / "reg").mkdir()
    reg = run_folder(tmp_path / "reg", "reg_run")
    with pytest.raises(f.FigureError):
        f.figures("nobench", reg)
    assert f.main(["figures.py", "chain", str(tmp_path)]) == 1
    assert f.main(["figures.py"]) == 2
    assert f.main(["figures.py", "reg", reg]) == 0
    assert "vout_err_mv = 3.8" in capsys.readouterr().out


def _stab_log(pms, ugfs, gms):
    lines = []
    for i, (ugf, gm) in enumerate(zip(ugfs, gms)):
        lines.append(f"case pm {pms[2 * i]} rload=r{i} esr=e crossing=first")
        lines.append(f"case pm {pms[2 * i + 1]} rload=r{i} esr=e crossing=last")
        lines.append(f"case ugf_khz {ugf} rload=r{i} esr=e")
        lines.append(f"case gm_db {gm} rload=r{i} esr=e")
    return "\n".join(lines) + "\n"


def test_stab_worst_of_six_cases_in_both_orders(tmp_path):
    pms = [72.0, 73.0, 54.0, 61.0, 47.5, 57.0, 70.0, 71.0, 60.0, 60.5, 58.0, 58.5]
    ugfs = [39.7, 39.7, 248.0, 251.0, 430.0, 442.0]
    gms = [27.3, 33.5, 13.8, 21.6, 11.6, 21.9]
    for order in (1, -1):
        (tmp_path / "run.log").write_text(_stab_log(pms[::order], ugfs[::order], gms[::order]))
        result = f.figures("stab", str(tmp_path))
        assert result["pm_deg"] == pytest.approx(47.5)
        assert result["ugf_khz"] == pytest.approx(442.0)
        assert result["gm_db"] == pytest.approx(11.6)


def test_stab_refuses_a_missing_case(tmp_path):
    text = _stab_log([60.0] * 12, [100.0] * 6, [20.0] * 6)
    # drop the last case: five loads measured, no figure
    (tmp_path / "run.log").write_text("\n".join(text.splitlines()[:-4]) + "\n")
    with pytest.raises(f.FigureError):
        f.figures("stab", str(tmp_path))
