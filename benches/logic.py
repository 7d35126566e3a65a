#!/usr/bin/env python3
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from figures import FigureError, emit  # noqa: E402
from spicerun import ROOT, RunError  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "trim_sar.sv")
MODEL = os.path.join(ROOT, "model", "regulator_model.sv")

# each testbench by its top: sources and the summary lines it prints
TESTBENCHES = {
    "trim_sar_tb": ([RTL, MODEL, os.path.join(ROOT, "tb", "trim_sar_tb.sv")],
                    ("failures", "checks")),
    "trim_sar_reset": ([RTL, os.path.join(ROOT, "tb", "trim_sar_reset.sv")],
                       ("unknown_outputs", "samples")),
}

COUNT = re.compile(r"[0-9]+")


def summary(text, names):
    """The counts of the lines 'NAME = N' of a log, each name exactly once.

    Any line whose first word is one of the names must be such a line."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in names:
            continue
        name = words[0]
        if len(words) != 3 or words[1] != "=" or not COUNT.fullmatch(words[2]):
            raise FigureError(f"line {number}: {line.strip()!r} is not '{name} = count'")
        if name in found:
            raise FigureError(f"line {number}: a second {name} line")
        found[name] = int(words[2])
    for name in names:
        if name not in found:
            raise FigureError(f"no {name} line in the log")
    return found


def run(command, log, cwd):
    """Runs a command with its output in `log`; returns that output."""
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    except OSError as error:
        raise RunError(f"{command[0]}: {error}") from None
    with open(log, errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0:
        raise RunError(f"{command[0]} exit {result.returncode} (see {log})")
    return text


def simulate(run_dir, top):
    """Compiles and runs one testbench in the run folder; returns its summary counts."""
    sources, names = TESTBENCHES[top]
    image = os.path.join(run_dir, f"{top}.vvp")
    run(["iverilog", "-g2012", "-s", top, "-o", image] + sources,
        os.path.join(run_dir, f"{top}.compile.log"), run_dir)
    text = run(["vvp", "-n", image], os.path.join(run_dir, f"{top}.log"), run_dir)
    return summary(text, names)


def figures(run_dir):
    bench = simulate(run_dir, "trim_sar_tb")
    reset = simulate(run_dir, "trim_sar_reset")
    if bench["checks"] == 0:
        raise FigureError("the logic testbench made no check")
    if reset["samples"] == 0:
        raise FigureError("the reset test read no output")
    return {"failures": bench["failures"], "checks": bench["checks"],
            "unknown_outputs": reset["unknown_outputs"]}


def main(argv):
    if len(argv) > 2:
        print("usage: logic.py [RUN_DIR]", file=sys.stderr)
        return 2
    run_dir = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not run_dir:
        print("logic: no run folder (give RUN_DIR or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    os.makedirs(run_dir, exist_ok=True)
    return emit("logic", lambda: figures(os.path.abspath(run_dir)), (FigureError, RunError))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
