import os
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def run(args, **env_changes):
    env = dict(os.environ)
    for key, value in env_changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return subprocess.run(args, cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)


@pytest.fixture
def config(tmp_path):
    """A copy of the configuration under a name of its own, so that signoff's run folders
    for it (build/signoff/NAME.sim.BENCH) are never those of a real run."""
    name = f"test_cli_{os.getpid()}"
    path = tmp_path / f"{name}.toml"
    shutil.copy(os.path.join(ROOT, "signoff", "pocal.toml"), path)
    yield str(path), name
    for bench in ("iq", "psrr", "nobench"):
        shutil.rmtree(os.path.join(ROOT, "build", "signoff", f"{name}.sim.{bench}"), ignore_errors=True)


def test_pdk_root_unset_fails_clearly(config):
    for args in (["scripts/sim.sh", "-c", config[0], "iq"], ["make", "-s", "check-env"]):
        result = run(args, PDK_ROOT=None)
        assert result.returncode != 0
        assert "PDK_ROOT is not set" in result.stderr


def test_a_missing_kit_fails_clearly(config):
    for args in (["scripts/sim.sh", "-c", config[0], "iq"], ["make", "-s", "check-env"],
                 ["scripts/netlist.sh", "xschem/ladder.sch", "build/test_cli"]):
        result = run(args, PDK="nokit")
        assert result.returncode != 0
        assert "nokit" in result.stderr


def test_unknown_bench_and_corner_fail(config):
    result = run(["scripts/sim.sh", "-c", config[0], "nobench", "tt"])
    assert result.returncode != 0 and "nobench" in result.stderr
    result = run(["scripts/sim.sh", "-c", config[0], "psrr", "nocorner"])
    assert result.returncode != 0 and "nocorner" in result.stderr
    result = run(["scripts/sim.sh", "-c", os.path.join(os.path.dirname(config[0]), "absent.toml"), "psrr"])
    assert result.returncode != 0 and "absent.toml" in result.stderr


def test_a_mistyped_name_leaves_the_run_folder_alone(config):
    # signoff would empty the bench's folder before it finds the corner unknown
    folder = os.path.join(ROOT, "build", "signoff", f"{config[1]}.sim.psrr")
    os.makedirs(folder, exist_ok=True)
    marker = os.path.join(folder, "kept")
    open(marker, "w").close()
    for args in (["psrr", "tt_typo"], ["psr", "tt"]):
        result = run(["scripts/sim.sh", "-c", config[0]] + args)
        assert result.returncode != 0
        assert os.path.isfile(marker)


def test_a_bench_whose_simulation_fails_fails():
    result = run(["scripts/sim.sh", "-c", "tests/cases/broken.toml", "broken", "tt"])
    assert result.returncode != 0
    assert "broken" in result.stderr
