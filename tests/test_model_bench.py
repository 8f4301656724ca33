import copy
import json
import math
import re
from pathlib import Path

import pytest

from benches import model

CASES = Path(__file__).parent / "cases"
INTERIM = CASES / "model_params_interim.json"


def settled(dithers):
    return {ppm: {"dither_uipp": dither} for ppm, dither in zip(model.PPMS, dithers)}


@pytest.mark.parametrize("dithers", [(0.116, 0.162, 0.081), (0.081, 0.116, 0.162),
                                     (0.162, 0.081, 0.116)])
def test_dither_is_the_largest_of_the_ppm_runs(dithers):
    assert model.worst_dither(settled(dithers)) == 0.162


@pytest.mark.parametrize("offsets, want", [([0.021, -0.048, 0.030], -0.048),
                                           ([0.030, -0.048, 0.021], -0.048),
                                           ([-0.021, 0.048, -0.030], 0.048)])
def test_sample_offset_is_the_farthest_with_its_sign(offsets, want):
    assert model.worst_sample_offset(offsets) == want


@pytest.mark.parametrize("pulls", [
    {-1000.0: {-0.5: 104, 0.0: 0, 0.5: 98}, 1000.0: {-0.5: 70, 0.0: 1, 0.5: 41}},
    {-1000.0: {-0.5: 70, 0.0: 1, 0.5: 41}, 1000.0: {-0.5: 98, 0.0: 0, 0.5: 104}}])
def test_pull_in_is_the_most_bits_over_ppm_and_start(pulls):
    assert model.worst_pull_in(pulls) == 104


@pytest.mark.parametrize("first, second", [(2.75, 3.25), (3.25, 2.75)])
def test_tolerance_is_the_smaller_ppm_run(first, second):
    tolerances = {-1000.0: {"jtol_uipp": first, "capped": first > second},
                  +1000.0: {"jtol_uipp": second, "capped": second > first}}
    result = model.worst_tolerance(tolerances)
    assert result["jtol_uipp"] == 2.75
    assert result["capped"] is False


@pytest.mark.parametrize("times", [[55.38, 41.2], [41.2, 55.38]])
def test_lock_time_is_the_longer(times):
    assert model.worst_lock_time(times) == 55.38


def test_garbled_runs_fail():
    with pytest.raises(ValueError):
        model.worst_dither(settled((0.1, math.nan, 0.2)))
    with pytest.raises(KeyError):
        model.worst_dither({0.0: {"v_int": 0.9}})
    with pytest.raises(ValueError):
        model.worst_sample_offset([])
    with pytest.raises(ValueError):
        model.worst_pull_in({0.0: {0.5: None, -0.5: 20}})
    with pytest.raises(ValueError):
        model.worst_pull_in({})
    with pytest.raises(KeyError):
        model.worst_tolerance({0.0: {"capped": False}})
    with pytest.raises(ValueError):
        model.worst_lock_time([55.38, "late"])


def figures(text):
    """name = value lines of the bench output."""
    found = {}
    for line in text.splitlines():
        if line.startswith("#") or " = " not in line:
            continue
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_model_on_a_parameter_file(tmp_path, capsys):
    params = json.loads(INTERIM.read_text())
    lines = []
    written = model.model_figures(params, tmp_path, lines.append)
    assert json.loads(written.read_text()) == params
    got = figures(capsys.readouterr().out)

    for name in ("best_code", "eye_height_mv", "eye_width_ui", "quiet_eye_height_mv",
                 "xtalk_eye_ratio_pct", "loop_band", "loop_dac", "settled_v_int",
                 "settled_v_int_p1000", "settled_v_int_n1000", "dither_uipp",
                 "sample_offset_ui", "pull_in_ui", "jtol_uipp", "horizontal_margin_ui",
                 "model_cpu_s"):
        assert math.isfinite(got[name]), name
    assert (tmp_path / "bathtub.png").stat().st_size > 0

    # the raised-cosine pulses of the interim set open best at code 4
    assert got["best_code"] == 4
    code = int(got["best_code"])
    assert got["eye_height_mv"] == got[f"eye_height_mv_c{code}"]
    assert got["xtalk_eye_ratio_pct"] == pytest.approx(
        100 * got["eye_height_mv"] / got["quiet_eye_height_mv"], abs=0.1)

    # the printed figures are the worst of the logged runs
    log = "\n".join(lines)
    dithers = [float(value) for value in re.findall(r"dither ([-\d.]+) UIpp over", log)]
    offsets = [float(value) for value in re.findall(r"sampling phase ([-+\d.]+) UI from", log)]
    counts = [int(value) for value in re.findall(r" UI (\d+)(?:,|$)", log, re.MULTILINE)]
    assert len(dithers) == len(offsets) == len(model.PPMS)
    assert len(counts) == 11 * len(model.PPMS)
    assert got["dither_uipp"] == pytest.approx(max(dithers), abs=6e-4)
    assert got["sample_offset_ui"] == pytest.approx(max(offsets, key=abs), abs=6e-4)
    assert got["pull_in_ui"] == max(counts)


def test_garbled_parameter_file_fails(tmp_path):
    params = json.loads(INTERIM.read_text())
    broken = copy.deepcopy(params)
    del broken["pulses"]
    with pytest.raises((KeyError, ValueError)):
        model.model_figures(broken, tmp_path, lambda text: None)
    assert not (tmp_path / "params.json").exists()


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    for name in ("header.spice", "netlist.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_110C_1v71")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    return monkeypatch


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER"])
def test_missing_corner_variable_fails(signoff_environment, tmp_path, capsys, name):
    signoff_environment.delenv(name)
    with pytest.raises(SystemExit) as stop:
        model.main(["--out", str(tmp_path / "run")])
    assert stop.value.code == 1
    assert f"{name} not set" in capsys.readouterr().err
    assert not (tmp_path / "run" / "params.json").exists()


def test_garbled_supply_fails(signoff_environment, tmp_path, capsys):
    signoff_environment.setenv("SIGNOFF_VDD", "1v8")
    with pytest.raises(SystemExit) as stop:
        model.main(["--out", str(tmp_path / "run")])
    assert stop.value.code == 1
    assert "SIGNOFF_VDD is not a number" in capsys.readouterr().err


def test_no_parameter_file_option():
    with pytest.raises(SystemExit):
        model.arguments(["--params", str(INTERIM)])
