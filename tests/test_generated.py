"""Generated files equal their generator's output."""
import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_ladder_schematic_is_its_generators_output(tmp_path):
    out = tmp_path / "ladder.sch"
    subprocess.run([sys.executable, os.path.join(ROOT, "xschem", "gen", "ladder.py"), str(out)], check=True)
    with open(os.path.join(ROOT, "xschem", "ladder.sch")) as committed:
        assert out.read_text() == committed.read()
