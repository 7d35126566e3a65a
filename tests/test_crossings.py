import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings  # noqa: E402


def test_figures_and_verdicts_are_read():
    text = ("psrr ff_hot_1v4: psrr_1k_db=41.517\n"
            "row psrr_1k, met on the schematic: 41.5 dB (at least 40) at ff_hot_1v4\n"
            "row stab_x, missed on the schematic: 38 dB (at least 40) at ff_hot_1v4\n")
    figures, rows = crossings.parse("psrr", "ff_hot_1v4", text)
    assert figures == "psrr_1k_db=41.517"
    assert [(name, verdict) for name, verdict, _ in rows] == [("psrr_1k", "met"), ("stab_x", "missed")]


def test_another_corners_line_is_not_taken():
    figures, rows = crossings.parse("psrr", "ss_cold", "psrr ff_hot_1v4: psrr_1k_db=41.5\n")
    assert figures is None and rows == []


def test_a_failed_run_is_a_miss(tmp_path):
    out = tmp_path / "c.md"
    misses = crossings.report([("eff", [("ss_cold", None, [], "run failed (exit 1): boom")])],
                              "2026-01-01", str(out))
    assert misses == ["eff at ss_cold: run failed (exit 1): boom"]
    assert "not judged" in out.read_text()


def test_a_figures_line_with_conditions_is_read():
    figures, _ = crossings.parse("eff", "ss_cold", "eff ss_cold vdd=1.6: eff_pct=95.9\n")
    assert figures == "eff_pct=95.9"


def test_rows_set_at_typical_alone_are_not_misses(tmp_path):
    out = tmp_path / "c.md"
    verdicts = [("quiescent", "missed", "30 uA"), ("psrr_1k", "missed", "38 dB")]
    misses = crossings.report([("iq", [("ff_hot_1v4", "iq_ua=30", verdicts, "")])], "2026-01-01",
                              str(out), limited={"quiescent"})
    assert misses == ["iq at ff_hot_1v4: psrr_1k (38 dB)"]


def test_the_limited_rows_come_from_the_configuration():
    limited = crossings.corner_limited_rows()
    assert {"quiescent", "trim_typical", "psrr_1k_stretch"} <= limited
    assert "phase_margin" not in limited and "chain_corners" not in limited
