#!/usr/bin/env python3
import os
import sys

from figures import FigureError, emit, parse_cases

CODES = 32


def vout_by_code(cases):
    """VOUT of each code 0 ... 31, each present exactly once."""
    found = {}
    for value, tags in cases.get("vout", []):
        text = tags.get("code")
        try:
            code = int(text)
        except (TypeError, ValueError):
            raise FigureError(f"a vout case needs an integer code=, got {text!r}") from None
        if not 0 <= code < CODES:
            raise FigureError(f"code {code} lies outside 0 ... {CODES - 1}")
        if code in found:
            raise FigureError(f"code {code} appears twice")
        found[code] = value
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise FigureError(f"no vout case for code {', '.join(map(str, missing))}")
    return [found[code] for code in range(CODES)]


def code_map(vout):
    steps = [upper - lower for lower, upper in zip(vout, vout[1:])]
    return {
        "least_step_mv": 1e3 * min(steps),
        "largest_step_mv": 1e3 * max(steps),
        "vout_code0_mv": 1e3 * vout[0],
        "vout_code31_mv": 1e3 * vout[-1],
    }


def figures(run_dir):
    log = os.path.join(run_dir, "run.log")
    if not os.path.isfile(log):
        raise FigureError(f"no log {log}")
    with open(log, errors="replace") as handle:
        return code_map(vout_by_code(parse_cases(handle.read())))


def main(argv):
    if len(argv) > 2:
        print("usage: codemap.py [RUN_DIR]", file=sys.stderr)
        return 2
    run_dir = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not run_dir:
        print("codemap: no run folder (give RUN_DIR or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    return emit("codemap", lambda: figures(run_dir))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
