"""The command-line entry points fail clearly, with a non-zero exit, on bad input."""
import os
import subprocess

ROOT = os.path.join(os.path.dirname(__file__), "..")


def run(args, **env_changes):
    env = dict(os.environ)
    for key, value in env_changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return subprocess.run(args, cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)


def test_pdk_root_unset_fails_clearly():
    for args in (["scripts/sim.sh", "iq"], ["make", "-s", "check-env"]):
        result = run(args, PDK_ROOT=None)
        assert result.returncode != 0
        assert "PDK_ROOT is not set" in result.stderr


def test_a_missing_kit_fails_clearly():
    for args in (["scripts/sim.sh", "iq"], ["make", "-s", "check-env"],
                 ["scripts/netlist.sh", "xschem/ladder.sch", "build/test_cli"]):
        result = run(args, PDK="nokit")
        assert result.returncode != 0
        assert "nokit" in result.stderr


def test_unknown_bench_and_corner_fail():
    result = run(["scripts/sim.sh", "nobench", "tt"])
    assert result.returncode != 0 and "nobench" in (result.stdout + result.stderr)
    result = run(["scripts/sim.sh", "psrr", "nocorner"])
    assert result.returncode != 0 and "nocorner" in (result.stdout + result.stderr)


def test_a_bench_whose_simulation_fails_fails():
    result = run(["scripts/sim.sh", "-c", "tests/cases/broken.toml", "broken", "tt"])
    assert result.returncode != 0
    assert "broken" in result.stderr
