import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plot_chain as p  # noqa: E402


def test_summary_known_answer_both_orders():
    t = [0.0, 1e-3, 2e-3, 22e-3]
    # the lowest VOUT first, then last: range and end value are read, not the first point
    lines = p.summary(t, [0.6043, 0.6020, 0.6071, 0.6050], t, [1.6, 1.61, 1.62, 1.63])
    assert lines[0] == "VOUT   0.6020 V to 0.6071 V, 0.6050 V at 22.0 ms"
    assert lines[1] == "VSTORE 1.6000 V at the start, 1.6300 V at 22.0 ms"
    lines = p.summary(t, [0.6071, 0.6050, 0.6020, 0.6043], t, [1.63, 1.62, 1.61, 1.6])
    assert lines[0] == "VOUT   0.6020 V to 0.6071 V, 0.6043 V at 22.0 ms"
    assert lines[1] == "VSTORE 1.6300 V at the start, 1.6000 V at 22.0 ms"


def test_missing_or_garbled_waveforms_fail(tmp_path, capsys):
    good = tmp_path / "good.txt"
    good.write_text("0 0.6\n1e-3 0.6\n")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0.6\n1e-3 volts\n")
    out = str(tmp_path / "x.png")
    assert p.main(["plot_chain.py", str(tmp_path / "absent.txt"), str(good), out]) == 1
    assert p.main(["plot_chain.py", str(good), str(bad), out]) == 1
    assert p.main(["plot_chain.py", str(good)]) == 2
    assert not os.path.exists(out)
