import os
import subprocess
import sys
from pathlib import Path

import pytest

from rxlane.bench import environment

ROOT = Path(__file__).resolve().parents[1]
NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")


@pytest.fixture
def signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_n40C_1v89")
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return monkeypatch


def test_environment_of_a_signoff_run(signoff, tmp_path):
    env = environment("lane")
    assert env["corner"] == "ff_n40C_1v89"
    assert env["vdd"] == 1.89
    assert env["header"] == tmp_path / "header.spice"
    assert env["netlist"] == tmp_path / "netlist.spice"
    assert env["workdir"] == (tmp_path / "run").resolve()
    assert env["workdir"].is_dir()


@pytest.mark.parametrize("name", NAMES)
def test_missing_variable_fails(signoff, name):
    signoff.delenv(name)
    with pytest.raises(SystemExit) as stop:
        environment("lane")
    assert stop.value.code == f"lane: {name} not set"


def test_empty_corner_fails(signoff):
    signoff.setenv("SIGNOFF_CORNER", "")
    with pytest.raises(SystemExit, match="SIGNOFF_CORNER not set"):
        environment("lane")


@pytest.mark.parametrize("vdd", ["1v8", "nominal"])
def test_garbled_supply_fails(signoff, vdd):
    signoff.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(SystemExit, match="SIGNOFF_VDD is not a number"):
        environment("lane")


def test_missing_corner_exits_non_zero(tmp_path):
    child = {key: value for key, value in os.environ.items() if key not in NAMES}
    child.update(SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                 SIGNOFF_NETLIST=str(tmp_path / "netlist.spice"), SIGNOFF_VDD="1.8",
                 SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, "-c", "from rxlane.bench import environment; "
                           "environment('lane')"], cwd=ROOT, env=child, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 1
    assert "lane: SIGNOFF_CORNER not set" in done.stderr


@pytest.mark.parametrize("name", NAMES)
def test_ctle_pick_missing_variable_fails(signoff, name):
    from benches import ctle_pick

    signoff.delenv(name)
    with pytest.raises(SystemExit) as stop:
        ctle_pick.environment()
    assert stop.value.code == f"ctle_pick: {name} not set"


def test_ctle_pick_garbled_supply_fails(signoff):
    from benches import ctle_pick

    signoff.setenv("SIGNOFF_VDD", "1v8")
    with pytest.raises(SystemExit, match="SIGNOFF_VDD is not a number"):
        ctle_pick.environment()
