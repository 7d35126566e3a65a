#!/usr/bin/env python3
import json
import math
import os
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import FigureError, emit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow", "run.sh")
RUN = os.path.join("sky130hd", "trim_sar", "base")
CORNERS = ("slow", "fast")

# OpenSTA reports 1e30 when no path is timed
NO_PATH = 1e29


def read_metrics(path):
    """The metrics of one ORFS step, a JSON object of name: number."""
    if not os.path.isfile(path):
        raise FigureError(f"no metrics file {path}")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: not readable JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FigureError(f"{path}: not a JSON object of metrics")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        raise FigureError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{path}: {key} is {value!r}, not a number")
    return value


def count(metrics, key, path):
    value = number(metrics, key, path)
    if value < 0 or value != int(value):
        raise FigureError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def slack(metrics, key, path):
    value = number(metrics, key, path)
    if abs(value) >= NO_PATH:
        raise FigureError(f"{path}: {key} is {value!r}: no path was timed")
    return value


def read_count(path):
    """A report that holds one count and nothing else."""
    if not os.path.isfile(path):
        raise FigureError(f"no report {path}")
    with open(path) as handle:
        text = handle.read().strip()
    if not text.isdigit():
        raise FigureError(f"{path}: {text!r} is not a count")
    return int(text)


def worst(slacks):
    """(corner, slack) of the least slack over the corners."""
    if not slacks:
        raise FigureError("no corner to take a worst slack from")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


def figures(work, notes=None):
    """The figures of a finished run in the ORFS work folder `work`."""
    logs = os.path.join(work, "logs", RUN)
    route_path = os.path.join(logs, "5_2_route.json")
    final_path = os.path.join(logs, "6_report.json")
    drc_path = os.path.join(work, "reports", RUN, "6_drc_count.rpt")
    route = read_metrics(route_path)
    final = read_metrics(final_path)

    # Router DRC, antenna nets after routing, the final max slew, capacitance and fanout
    # violations, and KLayout's DRC of the GDS. Setup and hold misses are left to the slacks.
    violations = (
        count(route, "detailedroute__route__drc_errors", route_path)
        + count(route, "detailedroute__antenna__violating__nets", route_path)
        + sum(count(final, f"finish__timing__drv__{kind}", final_path)
              for kind in ("max_slew", "max_cap", "max_fanout"))
        + read_count(drc_path))

    setup_corner, setup = worst({corner: slack(final, f"finish__timing__setup__ws__corner:{corner}", final_path)
                                 for corner in CORNERS})
    hold_corner, hold = worst({corner: slack(final, f"finish__timing__hold__ws__corner:{corner}", final_path)
                               for corner in CORNERS})
    if notes is not None:
        notes.append(f"worst setup slack at the {setup_corner} corner, worst hold slack at the {hold_corner} corner")

    # standard cells with the well taps, without the fillers
    return {
        "violations": violations,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "area_um2": number(final, "finish__design__instance__area__stdcell", final_path),
        "cells": count(final, "finish__design__instance__count__stdcell", final_path),
    }


def run_flow(work):
    """Runs flow/run.sh into `work`, its output in flow.log there."""
    if os.path.isdir(work) and os.listdir(work):
        raise FigureError(f"{work} holds an earlier run: give an empty or new folder")
    os.makedirs(work, exist_ok=True)
    log = os.path.join(work, "flow.log")
    start = time.monotonic()
    with open(log, "w") as handle:
        done = subprocess.run([FLOW, work], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        with open(log, errors="replace") as handle:
            tail = handle.readlines()[-30:]
        sys.stderr.write("".join(tail))
        raise FigureError(f"the flow failed (exit {done.returncode}); its log is {log}")
    return time.monotonic() - start


def main(argv):
    if len(argv) > 2:
        print("usage: flow.py [WORK_DIR]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        work = os.path.abspath(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        work = os.path.join(os.path.abspath(os.environ["SIGNOFF_DIR"]), "orfs")
    else:
        print("flow: no work folder (give WORK_DIR or set SIGNOFF_DIR)", file=sys.stderr)
        return 2

    notes = []

    def compute():
        seconds = run_flow(work)
        notes.append(f"the flow took {seconds:.0f} s")
        return figures(work, notes)

    status = emit("flow", compute)
    for note in notes:
        print(f"flow: {note}", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
