import json
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import flow  # noqa: E402
from figures import FigureError  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "flow")
ROUTE = ("logs", "5_2_route.json")
FINAL = ("logs", "6_report.json")
DRC = ("reports", "6_drc_count.rpt")


def place(tmp_path, where):
    return tmp_path / where[0] / flow.RUN / where[1]


def work_folder(tmp_path):
    """The case's reports where a finished ORFS run leaves them."""
    for where in (ROUTE, FINAL, DRC):
        target = place(tmp_path, where)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(CASE, where[1]), target)
    return tmp_path


def edit_final(work, change):
    path = place(work, FINAL)
    metrics = json.loads(path.read_text())
    change(metrics)
    path.write_text(json.dumps(metrics))


def test_known_answer(tmp_path):
    # drc 1, antenna nets 2, slew 4, cap 8, fanout 16, KLayout 32: each term shows in the sum
    notes = []
    result = flow.figures(str(work_folder(tmp_path)), notes)
    assert result["violations"] == 63
    assert result["setup_slack_ns"] == pytest.approx(-0.5)
    assert result["hold_slack_ns"] == pytest.approx(0.3)
    assert result["area_um2"] == pytest.approx(812.5)
    assert result["cells"] == 97
    assert notes == ["worst setup slack at the slow corner, worst hold slack at the fast corner"]


@pytest.mark.parametrize("setup, hold, expected", [
    ({"slow": -0.5, "fast": 2.0}, {"slow": 0.8, "fast": 0.3}, (-0.5, 0.3)),
    ({"slow": 2.0, "fast": -0.5}, {"slow": 0.3, "fast": 0.8}, (-0.5, 0.3)),
    ({"slow": 1.5, "fast": 0.7}, {"slow": -0.2, "fast": -0.05}, (0.7, -0.2)),
])
def test_worst_of_both_corners_in_either_order(tmp_path, setup, hold, expected):
    work = work_folder(tmp_path)

    def change(metrics):
        for corner in flow.CORNERS:
            metrics[f"finish__timing__setup__ws__corner:{corner}"] = setup[corner]
            metrics[f"finish__timing__hold__ws__corner:{corner}"] = hold[corner]
    edit_final(work, change)
    result = flow.figures(str(work))
    assert (result["setup_slack_ns"], result["hold_slack_ns"]) == pytest.approx(expected)


@pytest.mark.parametrize("where", [ROUTE, FINAL, DRC])
def test_missing_report_fails(tmp_path, where):
    work = work_folder(tmp_path)
    place(work, where).unlink()
    with pytest.raises(FigureError):
        flow.figures(str(work))


@pytest.mark.parametrize("key", [
    "finish__timing__setup__ws__corner:slow",
    "finish__timing__setup__ws__corner:fast",
    "finish__timing__hold__ws__corner:slow",
    "finish__timing__hold__ws__corner:fast",
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
    "finish__design__instance__area__stdcell",
    "finish__design__instance__count__stdcell",
])
def test_missing_key_fails(tmp_path, key):
    work = work_folder(tmp_path)
    edit_final(work, lambda metrics: metrics.pop(key))
    with pytest.raises(FigureError):
        flow.figures(str(work))


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
def test_missing_route_key_fails(tmp_path, key):
    work = work_folder(tmp_path)
    path = place(work, ROUTE)
    metrics = json.loads(path.read_text())
    del metrics[key]
    path.write_text(json.dumps(metrics))
    with pytest.raises(FigureError):
        flow.figures(str(work))


@pytest.mark.parametrize("key, value", [
    ("finish__timing__setup__ws__corner:slow", "N/A"),
    ("finish__timing__setup__ws__corner:slow", "-0.5"),
    ("finish__timing__hold__ws__corner:fast", None),
    ("finish__timing__hold__ws__corner:fast", 1e30),
    ("finish__timing__drv__max_cap", 1.5),
    ("finish__timing__drv__max_slew", -1),
    ("finish__design__instance__count__stdcell", True),
])
def test_garbled_value_fails(tmp_path, key, value):
    work = work_folder(tmp_path)
    edit_final(work, lambda metrics: metrics.update({key: value}))
    with pytest.raises(FigureError):
        flow.figures(str(work))


def test_nan_fails(tmp_path):
    work = work_folder(tmp_path)
    path = place(work, FINAL)
    path.write_text(path.read_text().replace('"finish__timing__hold__ws__corner:slow": 0.8',
                                             '"finish__timing__hold__ws__corner:slow": NaN'))
    with pytest.raises(FigureError):
        flow.figures(str(work))


@pytest.mark.parametrize("where, text", [
    (FINAL, '{"finish__timing__setup__ws": -0.5,'),
    (FINAL, "[1, 2]"),
    (ROUTE, ""),
    (DRC, "3 violations\n"),
    (DRC, ""),
    (DRC, "-2\n"),
])
def test_garbled_report_fails(tmp_path, where, text):
    work = work_folder(tmp_path)
    place(work, where).write_text(text)
    with pytest.raises(FigureError):
        flow.figures(str(work))


def test_failed_flow_fails_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "FLOW", "false")
    assert flow.main(["flow.py", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().out == ""


def test_refuses_a_folder_with_an_earlier_run(tmp_path, monkeypatch, capsys):
    # the reports of an old run must not pass for the new one
    work = work_folder(tmp_path)
    monkeypatch.setattr(flow, "FLOW", "true")
    assert flow.main(["flow.py", str(work)]) == 1
    assert capsys.readouterr().out == ""
