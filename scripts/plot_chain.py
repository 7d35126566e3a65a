#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
from figures import FigureError, read_wrdata  # noqa: E402

USAGE = "usage: plot_chain.py VOUT_WRDATA VSTORE_WRDATA OUT.png"


def summary(t_out, v_out, t_st, v_st):
    """The two lines printed for a chain run: VOUT's range and end, VSTORE's start and end."""
    return [
        f"VOUT   {min(v_out):.4f} V to {max(v_out):.4f} V, {v_out[-1]:.4f} V at {1e3 * t_out[-1]:.1f} ms",
        f"VSTORE {v_st[0]:.4f} V at the start, {v_st[-1]:.4f} V at {1e3 * t_st[-1]:.1f} ms",
    ]


def main(argv):
    if len(argv) != 4:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        t_out, v_out = read_wrdata(argv[1])
        t_st, v_st = read_wrdata(argv[2])
    except FigureError as error:
        print(f"plot_chain: {error}", file=sys.stderr)
        return 1
    for line in summary(t_out, v_out, t_st, v_st):
        print(line)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    ax1.plot([1e3 * t for t in t_out], [1e3 * v for v in v_out], lw=0.8)
    ax1.axhline(610, ls="--", lw=0.6, color="grey")
    ax1.axhline(590, ls="--", lw=0.6, color="grey")
    ax1.set_ylabel("VOUT (mV)")
    ax2.plot([1e3 * t for t in t_st], v_st, lw=0.8, color="tab:orange")
    ax2.set_ylabel("VSTORE (V)")
    ax2.set_xlabel("time from the store's release (ms)")
    ax1.set_title("POCAL chain: beam model to VOUT, 20 uA load (ea and ladder extracted)")
    fig.tight_layout()
    fig.savefig(argv[3])
    print(f"wrote {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
