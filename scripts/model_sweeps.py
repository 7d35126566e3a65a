#!/usr/bin/env python3
"""usage: model_sweeps.py RECORD"""
import datetime
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import figures  # noqa: E402
from figures import FigureError  # noqa: E402

TEMPS = (-40, -10, 27, 55, 85)
TRIM_TEMP = 27
OUT = os.path.join("build", "model_sweeps")
SIM = ["signoff", "sim", "signoff/pocal.toml", "model", "--corner", "tt",
       "--at", "temp=" + ",".join(str(t) for t in TEMPS), "--out", os.path.join(OUT, "sim")]
SOURCES = [os.path.join(ROOT, "model", "regulator_model.sv"),
           os.path.join(ROOT, "model", "model_sweeps.sv")]


def run_temperature(folder, code=None, draws=None):
    """The sweeps on the parameters measured in one run folder; returns its cases."""
    image = os.path.join(folder, "model_sweeps.vvp")
    built = subprocess.run(["iverilog", "-g2012", "-DMEASURED", "-I", folder, "-s", "model_sweeps",
                            "-o", image] + SOURCES, capture_output=True, text=True)
    if built.returncode != 0:
        raise FigureError(f"iverilog: {built.stderr.strip()}")
    command = ["vvp", "-n", image] + ([f"+code={code}"] if code is not None else [])
    command += [f"+draws={draws}"] if draws is not None else []
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "model_sweeps done" not in result.stdout:
        raise FigureError(f"the sweeps did not finish in {folder}")
    return figures.parse_cases(result.stdout)


def temperature_of(folder):
    with open(os.path.join(folder, "header.spice")) as handle:
        found = re.findall(r"^\.temp\s+(\S+)", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise FigureError(f"{folder}: no single .temp in its header")
    return float(found[0])


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    record = argv[1]
    started = datetime.datetime.now(datetime.timezone.utc)
    sim = subprocess.run(SIM, cwd=ROOT, capture_output=True, text=True)
    sim_log = sim.stdout + sim.stderr

    folders = {}
    for path in glob.glob(os.path.join(ROOT, OUT, "sim", "**", "measured.svh"), recursive=True):
        folder = os.path.dirname(path)
        folders[temperature_of(folder)] = folder
    missing = [t for t in TEMPS if float(t) not in folders]

    lines = [f"# Model sweeps, {started:%Y-%m-%d %H:%M} UTC", "",
             "Made by `make model-sweeps` (scripts/model_sweeps.py). The model bench ran at tt over "
             "temperature:", "", "    " + " ".join(SIM), "",
             "and the model's sweeps (model/model_sweeps.sv, Icarus) ran on the parameters that "
             "each of those runs measured. Every figure below comes from the model.", ""]
    if sim.returncode != 0:
        lines += [f"The model bench exited {sim.returncode}:", "", "```", sim_log.strip(), "```", ""]
    if missing:
        lines += [f"No parameters at {', '.join(f'{t} C' for t in missing)}: those runs failed.", ""]
    if float(TRIM_TEMP) not in folders:
        lines += ["Without the 27 C run there is no trim code, so nothing more was run."]
        write(record, lines)
        return 1

    trim = run_temperature(folders[float(TRIM_TEMP)])
    code = int(figures.values_of(trim, "trim_code", 1)[0])
    code_map = sorted(trim["code_vout"], key=lambda case: int(case[1]["code"]))
    lines += ["## Trim code map at tt, 27 C", "",
              "VOUT at 1.6 V and 1 mA for each code, from the ladder's block run.", "",
              "| code | VOUT (V) | step (mV) |", "|---|---|---|"]
    previous = None
    for value, tags in code_map:
        step = "" if previous is None else f"{(value - previous) * 1e3:.3f}"
        lines.append(f"| {int(tags['code']):05b} | {value:.5f} | {step} |")
        previous = value
    span = code_map[-1][0] - code_map[0][0]
    lines += ["", f"Span {span * 1e3:.2f} mV, mean step (LSB) {span / 31 * 1e3:.3f} mV.", ""]

    errors = figures.values_of(trim, "trim_error_mv")
    misses = int(figures.values_of(trim, "trim_misses", 1)[0])
    lines += ["## Trim search over comparator offsets", "",
              f"{len(errors)} comparator offsets drawn from a normal distribution of 0.615 mV "
              "sigma (kit matching constant of the preamp pair and the latch), fixed seed 1; the "
              "search at 1.6 V, 1 mA, tt, 27 C with the designed +1.16 mV threshold.", "",
              f"Without offset the search ends on code {code:05b}. Searches that end more than "
              f"4 mV from 0.600 V: {misses} of {len(errors)}. Worst error "
              f"{max(errors):.3f} mV.", ""]

    lines += ["## VOUT over temperature", "",
              f"Code {code:05b} (trimmed at 27 C) held, worst and least VOUT over rail 1.4 to "
              "1.8 V and load 0 to 5 mA, tt, with the parameters measured at each temperature.", "",
              "| temperature (C) | least VOUT (V) | greatest VOUT (V) | worst error (mV) |",
              "|---|---|---|---|"]
    status = 0
    for temp in sorted(folders):
        try:
            held = figures.values_of(run_temperature(folders[temp], code), "held_vout", 12)
        except FigureError as error:
            lines.append(f"| {temp:g} | failed: {error} | | |")
            status = 1
            continue
        worst = max(abs(v - 0.6) for v in held) * 1e3
        lines.append(f"| {temp:g} | {min(held):.5f} | {max(held):.5f} | {worst:.2f} |")
    write(record, lines)
    return 1 if sim.returncode != 0 or missing else status


def write(record, lines):
    with open(record, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"model sweeps: {record}")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except FigureError as error:
        print(f"model sweeps: {error}", file=sys.stderr)
        sys.exit(1)
