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


def _exp_settling(tau, amplitude, start=100e-6, stop=400e-6, points=3001, offset=0.0):
    times = [start * i / 100 for i in range(100)]
    values = [0.0] * 100
    for i in range(points):
        t = start + (stop - start) * i / (points - 1)
        times.append(t)
        values.append(0.6 + offset + amplitude * math.exp(-(t - start) / tau))
    return times, values


def test_settle_time_of_an_exponential():
    # 50 mV decaying with 10 us into a 10 mV band: 10 us * ln(5) = 16.09 us.
    times, values = _exp_settling(10e-6, 0.05)
    assert f.settle_time(times, values, 100e-6, 0.01, 0.6) == pytest.approx(16.09e-6, rel=0.01)
    # the same from below (an undershoot) settles at the same time
    times, values = _exp_settling(10e-6, -0.05)
    assert f.settle_time(times, values, 100e-6, 0.01, 0.6) == pytest.approx(16.09e-6, rel=0.01)
    # twice the time constant, twice the time
    times, values = _exp_settling(20e-6, 0.05)
    assert f.settle_time(times, values, 100e-6, 0.01, 0.6) == pytest.approx(32.19e-6, rel=0.01)


def test_settle_time_counts_from_the_settled_value_not_the_last_point():
    # 30 mV decaying with 20 us onto 0.607 V, settled value 0.600 V: inside 10 mV once the
    # tail is below 3 mV, 20 us * ln(10) = 46.05 us (from the last point it would be 21.97 us)
    times, values = _exp_settling(20e-6, 0.03, offset=0.007)
    assert f.settle_time(times, values, 100e-6, 0.01, 0.6) == pytest.approx(46.05e-6, rel=0.01)
    assert f.overshoot(values, 0.6) == pytest.approx(0.037, rel=1e-3)


def test_settle_time_zero_when_inside_and_refuses_a_start_outside():
    times, values = _exp_settling(1e-6, 0.001)
    assert f.settle_time(times, values, 100e-6, 0.01, 0.6) == 0.0
    with pytest.raises(f.FigureError):
        f.settle_time(times, values, 1.0, 0.01, 0.6)


def test_settle_time_refuses_a_waveform_that_never_settles():
    # 30 mV above the settled value, decaying at 4.6 mV/ms: still 28.6 mV out at the end
    times = [1e-6 * i for i in range(401)]
    values = [0.63 - 4.6 * t for t in times]
    with pytest.raises(f.FigureError):
        f.settle_time(times, values, 100e-6, 0.01, 0.6)
    # a VOUT that never starts
    with pytest.raises(f.FigureError):
        f.settle_time(times, [0.0] * len(times), 100e-6, 0.01, 0.6)


def test_overshoot_known_answer_both_orders():
    assert f.overshoot([0.0, 0.62, 0.61, 0.6], 0.6) == pytest.approx(0.02)
    assert f.overshoot([0.0, 0.61, 0.62, 0.6], 0.6) == pytest.approx(0.02)
    assert f.overshoot([0.0, 0.3, 0.6], 0.6) == 0.0
    # measured from the settled value, not from the last point
    assert f.overshoot([0.0, 0.62, 0.61], 0.6) == pytest.approx(0.02)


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


@pytest.mark.parametrize("quantity", ["vout", "vout_mid_before", "eao_headroom", "md_vds"])
@pytest.mark.parametrize("change", ["one less", "one more"])
def test_reg_refuses_a_wrong_count_of_each_quantity(tmp_path, quantity, change):
    with open(os.path.join(CASES, "reg_run", "run_log.txt")) as handle:
        lines = handle.read().splitlines()
    mine = [i for i, line in enumerate(lines) if line.split()[:2] == ["case", quantity]]
    if change == "one less":
        del lines[mine[-1]]
    else:
        lines.append(lines[mine[0]])
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    with pytest.raises(f.FigureError):
        f.figures("reg", str(tmp_path))


def test_startup_figures_from_a_written_waveform(tmp_path):
    result = f.figures("startup", run_folder(tmp_path, "startup_run"))
    # first power-up: 20 mV over its settled value until 30 us after the ramp; second: 5 mV,
    # inside the 10 mV band; the 0.9 V spike between the windows must not count
    assert result["overshoot_mv"] == pytest.approx(20.0)
    assert result["settle_us"] == pytest.approx(30.0)
    assert result["ibias_ua"] == pytest.approx(0.45)


def test_startup_worst_in_the_other_order(tmp_path):
    import shutil
    shutil.copy(os.path.join(CASES, "startup_run", "vout_startup_swapped"), tmp_path / "w")
    (tmp_path / "run.log").write_text(
        "case wave 0 wave=w load=none start=0 ramp_end=100e-6 stop=400e-6\n"
        "case wave 0 wave=w load=5mA start=1000e-6 ramp_end=1100e-6 stop=1400e-6\n"
        "case ibias 4.5e-7 load=5mA\ncase ibias 5.2e-7 load=none\n"
        "case settled 0.6 load=5mA\ncase settled 0.6 load=none\n")
    result = f.figures("startup", str(tmp_path))
    assert result["overshoot_mv"] == pytest.approx(20.0)
    assert result["settle_us"] == pytest.approx(30.0)
    assert result["ibias_ua"] == pytest.approx(0.45)


def _write_wave(path, times, values):
    path.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(times, values)))


def _startup_log(first, second):
    return ("case wave 0 wave=a load=none start=0 ramp_end=100e-6 stop=400e-6\n"
            "case wave 0 wave=b load=5mA start=0 ramp_end=100e-6 stop=400e-6\n"
            f"case settled {first} load=none\ncase settled {second} load=5mA\n"
            "case ibias 5e-7 load=none\ncase ibias 5e-7 load=5mA\n")


def test_startup_band_known_answer_off_the_band_edges(tmp_path):
    # 30 mV decaying with 20 us onto 0.607 V, settled value 0.600 V: 46.05 us in the 10 mV
    # band; a 5 mV band is never entered and a 20 mV band gives 16.7 us
    _write_wave(tmp_path / "a", *_exp_settling(20e-6, 0.03, offset=0.007))
    _write_wave(tmp_path / "b", *_exp_settling(5e-6, 0.002))
    (tmp_path / "run.log").write_text(_startup_log(0.6, 0.6))
    result = f.figures("startup", str(tmp_path))
    assert result["settle_us"] == pytest.approx(46.05, rel=0.01)
    assert result["overshoot_mv"] == pytest.approx(37.0, rel=1e-3)


def test_startup_worst_by_load_in_both_orders(tmp_path):
    slow = _exp_settling(20e-6, 0.03)
    fast = _exp_settling(5e-6, 0.05)
    for first, second in ((slow, fast), (fast, slow)):
        _write_wave(tmp_path / "a", *first)
        _write_wave(tmp_path / "b", *second)
        (tmp_path / "run.log").write_text(_startup_log(0.6, 0.6))
        result = f.figures("startup", str(tmp_path))
        # slow: 20 us * ln(3) = 21.97 us; fast: 5 us * ln(5) = 8.05 us, with 50 mV over
        assert result["settle_us"] == pytest.approx(21.97, rel=0.01)
        assert result["overshoot_mv"] == pytest.approx(50.0, rel=1e-3)


def test_startup_settled_values_are_matched_by_load(tmp_path):
    # the no-load wave settles onto 0.610 V and the 5 mA one onto 0.590 V: swapping the two
    # settled values leaves both outside the band, and the run must fail
    _write_wave(tmp_path / "a", *_exp_settling(5e-6, 0.02, offset=0.01))
    _write_wave(tmp_path / "b", *_exp_settling(5e-6, 0.02, offset=-0.01))
    (tmp_path / "run.log").write_text(_startup_log(0.61, 0.59))
    assert f.figures("startup", str(tmp_path))["overshoot_mv"] == pytest.approx(20.0, rel=1e-3)
    (tmp_path / "run.log").write_text(_startup_log(0.59, 0.61))
    with pytest.raises(f.FigureError):
        f.figures("startup", str(tmp_path))


def test_startup_void_when_a_power_up_never_enters_the_band(tmp_path):
    times = [1e-6 * i for i in range(401)]
    _write_wave(tmp_path / "a", times, [0.0] * len(times))
    _write_wave(tmp_path / "b", *_exp_settling(5e-6, 0.002))
    (tmp_path / "run.log").write_text(_startup_log(0.6, 0.6))
    with pytest.raises(f.FigureError):
        f.figures("startup", str(tmp_path))


SETTLED = "case settled 0.6 load=none\ncase settled 0.6 load=5mA\n"


@pytest.mark.parametrize("cases", [
    "case wave 0 wave=absent load=none start=0 ramp_end=100e-6 stop=400e-6\n"
    "case wave 0 wave=absent load=5mA start=0 ramp_end=100e-6 stop=400e-6\n" + SETTLED,
    "case wave 0 wave=vout_startup load=none start=0 ramp_end=100e-6\n"
    "case wave 0 wave=vout_startup load=5mA start=0 ramp_end=100e-6\n" + SETTLED,
    "case wave 0 wave=vout_startup load=none start=0 ramp_end=100e-6 stop=9\n"
    "case wave 0 wave=vout_startup load=5mA start=0 ramp_end=100e-6 stop=9\n" + SETTLED,
    "case wave 0 wave=vout_startup load=none start=0 ramp_end=100e-6 stop=400e-6\n" + SETTLED,
    "case wave 0 wave=vout_startup load=none start=0 ramp_end=100e-6 stop=400e-6\n"
    "case wave 0 wave=vout_startup load=5mA start=1000e-6 ramp_end=1100e-6 stop=1400e-6\n"
    "case settled 0.6 load=none\n",
    "case wave 0 wave=vout_startup load=none start=0 ramp_end=100e-6 stop=400e-6\n"
    "case wave 0 wave=vout_startup load=5mA start=1000e-6 ramp_end=1100e-6 stop=1400e-6\n"
    "case settled 0.6 load=none\ncase settled 0.6 load=none\n",
    "case wave 0 wave=vout_startup load=none start=0 ramp_end=100e-6 stop=400e-6\n"
    "case wave 0 wave=vout_startup start=1000e-6 ramp_end=1100e-6 stop=1400e-6\n" + SETTLED,
])
def test_startup_refuses_missing_or_garbled_waves(tmp_path, cases):
    import shutil
    shutil.copy(os.path.join(CASES, "startup_run", "vout_startup"), tmp_path / "vout_startup")
    (tmp_path / "run.log").write_text(cases + "case ibias 5e-7\ncase ibias 5e-7\n")
    with pytest.raises(f.FigureError):
        f.figures("startup", str(tmp_path))


def test_startup_refuses_a_wrong_count_of_bias_cases(tmp_path):
    source = run_folder(tmp_path, "startup_run")
    text = (tmp_path / "run.log").read_text()
    for changed in (text.replace("case ibias 4.5e-7 load=5mA\n", ""),
                    text + "case ibias 5e-7 load=5mA\n"):
        (tmp_path / "run.log").write_text(changed)
        with pytest.raises(f.FigureError):
            f.figures("startup", source)


def _iq_log(isupply=22.9e-6, vout=0.6022, bias=0.5e-6):
    return f"case isupply {isupply}\ncase vout_end {vout}\ncase adiode_bias {bias}\n"


def test_iq_known_answer(tmp_path):
    (tmp_path / "run.log").write_text(_iq_log())
    result = f.figures("iq", str(tmp_path))
    assert result["iq_ua"] == pytest.approx(22.9)
    assert result["vout_end_v"] == pytest.approx(0.6022)
    assert result["adiode_bias_ua"] == pytest.approx(0.5)
    # inside the band, though nearer its edges than its middle
    for log in (_iq_log(vout=0.575), _iq_log(vout=0.625), _iq_log(bias=0.3e-6), _iq_log(bias=0.9e-6)):
        (tmp_path / "run.log").write_text(log)
        assert f.figures("iq", str(tmp_path))["iq_ua"] == pytest.approx(22.9)


@pytest.mark.parametrize("log", [
    _iq_log(vout=0.55), _iq_log(vout=0.65), _iq_log(vout=0.0),
    _iq_log(bias=0.2e-6), _iq_log(bias=1.2e-6), _iq_log(bias=0.0),
])
def test_iq_void_outside_its_conditions(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(f.FigureError):
        f.figures("iq", str(tmp_path))


@pytest.mark.parametrize("log", [
    "case vout_end 0.6\ncase adiode_bias 5e-7\n",
    _iq_log() + "case isupply 2e-5\n",
    _iq_log().replace("case vout_end 0.6022\n", ""),
    _iq_log().replace("case adiode_bias 5e-07\n", ""),
    "case isupply twenty\n",
])
def test_iq_refuses_missing_or_garbled_cases(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(f.FigureError):
        f.figures("iq", str(tmp_path))


def test_missing_log_unknown_bench_and_cli(tmp_path, capsys):
    with pytest.raises(f.FigureError):
        f.figures("reg", str(tmp_path))
    (tmp_path / "reg").mkdir()
    reg = run_folder(tmp_path / "reg", "reg_run")
    with pytest.raises(f.FigureError):
        f.figures("nobench", reg)
    assert f.main(["figures.py", "chain", reg]) == 1
    assert f.main(["figures.py", "iq", str(tmp_path)]) == 1
    assert f.main(["figures.py"]) == 2
    assert f.main(["figures.py", "reg", reg]) == 0
    assert "vout_err_mv = 3.8" in capsys.readouterr().out


def _stab_log(pms, ugfs, gms):
    lines = []
    for i, (ugf, gm) in enumerate(zip(ugfs, gms)):
        tags = f"code=c{i % 3} temp=t{i % 9} rload=r{i} esr=e"
        lines.append(f"case pm {pms[2 * i]} {tags} crossing=first")
        lines.append(f"case pm {pms[2 * i + 1]} {tags} crossing=last")
        lines.append(f"case ugf_khz {ugf} {tags}")
        lines.append(f"case gm_db {gm} {tags}")
    return "\n".join(lines) + "\n"


def _stab_sweep():
    """54 cases, each worst placed away from both ends of the log."""
    pms = [60.0 + (i % 7) for i in range(108)]
    ugfs = [100.0 + i for i in range(54)]
    gms = [20.0 + (i % 5) for i in range(54)]
    pms[37] = 47.5
    ugfs[20] = 442.0
    gms[33] = 11.6
    return pms, ugfs, gms


def test_stab_worst_of_54_cases_in_both_orders(tmp_path):
    pms, ugfs, gms = _stab_sweep()
    for order in (1, -1):
        (tmp_path / "run.log").write_text(_stab_log(pms[::order], ugfs[::order], gms[::order]))
        result = f.figures("stab", str(tmp_path))
        assert result["pm_deg"] == pytest.approx(47.5)
        assert result["ugf_khz"] == pytest.approx(442.0)
        assert result["gm_db"] == pytest.approx(11.6)


def test_stab_refuses_a_missing_case(tmp_path):
    pms, ugfs, gms = _stab_sweep()
    text = _stab_log(pms, ugfs, gms)
    # drop the last case: 53 cases measured, no figure
    (tmp_path / "run.log").write_text("\n".join(text.splitlines()[:-4]) + "\n")
    with pytest.raises(f.FigureError):
        f.figures("stab", str(tmp_path))


def test_stab_refuses_a_garbled_margin_and_a_six_case_log(tmp_path):
    pms, ugfs, gms = _stab_sweep()
    text = _stab_log(pms, ugfs, gms).replace("case pm 47.5 ", "case pm 47,5 ")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(f.FigureError):
        f.figures("stab", str(tmp_path))
    # one code at one temperature only (the sweep's first six cases)
    (tmp_path / "run.log").write_text(_stab_log(pms[:12], ugfs[:6], gms[:6]))
    with pytest.raises(f.FigureError):
        f.figures("stab", str(tmp_path))


def test_emit_prints_figures_or_fails(capsys):
    assert f.emit("x", lambda: {"gain_db": 45.26, "pole_mhz": 0.51}) == 0
    assert capsys.readouterr().out == "gain_db = 45.26\npole_mhz = 0.51\n"

    def broken():
        raise f.FigureError("no case of 'vout' in the log")
    assert f.emit("codemap", broken) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "codemap: no case of 'vout'" in captured.err
