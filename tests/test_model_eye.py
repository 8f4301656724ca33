import json
from pathlib import Path

import numpy as np
import pytest

from rxlane.model import eye

UI = eye.UI
DT = UI / 16
LENGTH = 10 * UI
CURSOR = 2 * UI
CASES = Path(__file__).parent / "cases"


def knots(points):
    """Piecewise-linear wave through (time, volts) knots on the DT grid."""
    time = np.arange(0, LENGTH, DT)
    at, volts = zip(*points)
    return np.interp(time, at, volts, left=0.0, right=0.0)


def victim(cursor=0.4, post=0.1):
    return knots([(CURSOR - UI, 0.0), (CURSOR, cursor), (CURSOR + UI, post),
                  (CURSOR + 2 * UI, 0.0)])


def aggressor(peak, at):
    return knots([(at - UI / 2, 0.0), (at, peak), (at + UI / 2, 0.0)])


def quiet():
    return np.zeros(int(round(LENGTH / DT)))


def pulses(left=None, right=None, wave=None):
    return {"dt_s": DT, "t0_s": 0.0, "codes": {"3": {
        "victim": (victim() if wave is None else wave).tolist(),
        "left": (quiet() if left is None else left).tolist(),
        "right": (quiet() if right is None else right).tolist()}}}


def test_one_postcursor_gives_cursor_less_postcursor():
    result = eye.quiet_eye(pulses(), 3)
    assert result["height_v"] == pytest.approx(0.4 - 0.1, abs=1e-9)
    assert result["t_best_s"] == pytest.approx(CURSOR, abs=DT / 2)
    # open from 3/8 UI before the cursor to 1/2 UI after it
    assert result["width_ui"] == pytest.approx(0.875, abs=1e-6)
    assert result["t_centre_s"] == pytest.approx(CURSOR + UI / 16, abs=1e-15)


def test_negative_postcursor_counts_by_size():
    wave = victim(post=-0.1)
    assert eye.quiet_eye(pulses(wave=wave), 3)["height_v"] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("side", ["left", "right"])
def test_one_aggressor_takes_exactly_its_peak(side):
    crosstalk = aggressor(0.05, CURSOR + 3 * UI + UI / 4)
    result = eye.worst_eye(pulses(**{side: crosstalk}), 3)
    assert result["height_v"] == pytest.approx(0.3 - 0.05, abs=1e-9)
    assert result["t_best_s"] == pytest.approx(CURSOR, abs=DT / 2)


def test_negative_crosstalk_takes_its_size_too():
    crosstalk = aggressor(-0.05, CURSOR + 2 * UI + UI / 2)
    assert eye.worst_eye(pulses(left=crosstalk), 3)["height_v"] == pytest.approx(0.25, abs=1e-9)


def test_both_aggressors_add_and_swapping_sides_changes_nothing():
    big = aggressor(0.05, CURSOR + 3 * UI + UI / 4)
    small = aggressor(0.03, CURSOR + 5 * UI + 5 * UI / 8)
    first = eye.worst_eye(pulses(left=big, right=small), 3)
    second = eye.worst_eye(pulses(left=small, right=big), 3)
    assert first["height_v"] == pytest.approx(0.3 - 0.08, abs=1e-9)
    assert second["height_v"] == pytest.approx(first["height_v"], abs=1e-12)
    assert second["width_ui"] == pytest.approx(first["width_ui"], abs=1e-12)
    assert first["width_ui"] < 0.875
    for key in ("lag", "offset_ui"):
        assert first["height_pairing"][f"left_{key}"] == second["height_pairing"][f"right_{key}"]
    # launched later by the offset, so the peaks land on the cursor at 3/4 and 3/8 UI
    assert first["height_pairing"]["left_offset_ui"] == 0.75
    assert first["height_pairing"]["right_offset_ui"] == 0.375


def test_pairing_reaches_the_bound_on_one_side():
    data = pulses(left=aggressor(0.05, CURSOR + 3 * UI + UI / 4),
                  right=aggressor(0.03, CURSOR + 5 * UI + 5 * UI / 8))
    worst = eye.worst_eye(data, 3)
    bits, values = eye.levels(data, 3, worst["t_best_s"], worst["height_pairing"])
    lowest_one, highest_zero = values[bits == 1].min(), values[bits == 0].max()
    # quiet levels are +-0.15 V, the aggressors take 0.025 and 0.015 V each side
    assert min(abs(lowest_one - 0.11), abs(highest_zero + 0.11)) < 1e-9
    exact = eye.pairing_eye(data, 3, worst["height_pairing"])
    assert worst["height_v"] - 1e-9 <= exact["height_v"] <= 0.3 - 0.04 + 1e-9
    assert exact["height_v"] == pytest.approx(worst["height_pairing_eye_v"], abs=1e-12)


def test_kickback_moves_each_level_towards_the_threshold():
    plain = eye.quiet_eye(pulses(), 3)
    kicked = eye.quiet_eye(pulses(), 3, kickback_v=0.01)
    assert kicked["height_v"] == pytest.approx(plain["height_v"] - 0.02, abs=1e-9)
    assert kicked["width_ui"] < plain["width_ui"]
    params = {"slicer": {"kickback_v": 0.004}}
    assert eye.kickback_of(params) == 0.004
    assert eye.kickback_of({"slicer": {}}) == 0.0


def test_levels_match_the_waveform_and_the_prbs():
    data = pulses(left=aggressor(0.05, CURSOR + 3 * UI))
    pairing = {"left_lag": 17, "left_offset_ui": 0.375, "right_lag": 90, "right_offset_ui": 0.0}
    bits, values = eye.levels(data, 3, CURSOR, pairing)
    wave = eye.waveform(data, 3, CURSOR + UI * np.arange(127), pairing)
    assert np.allclose(values, wave, atol=1e-12)
    assert np.array_equal(bits[:8], [0, 0, 0, 0, 0, 0, 1, 0])
    assert bits.sum() == 64
    # a lone cursor puts every bit at +-cursor/2
    _, lone = eye.levels(pulses(wave=victim(post=0.0)), 3, CURSOR)
    assert np.allclose(np.abs(lone), 0.2, atol=1e-12)
    assert np.allclose(np.sign(lone), 2 * bits - 1)


def test_closed_eye_has_no_width():
    wave = knots([(CURSOR - UI, 0.0), (CURSOR, 0.4), (CURSOR + UI, 0.3),
                  (CURSOR + 2 * UI, 0.2), (CURSOR + 3 * UI, 0.0)])
    result = eye.quiet_eye(pulses(wave=wave), 3)
    assert result["height_v"] < 0
    assert result["width_ui"] == 0.0


def test_best_code_picks_the_largest_worst_height_in_either_order():
    eyes = {2: {"worst": {"height_v": 0.1}}, 5: {"worst": {"height_v": 0.2}}}
    assert eye.best_code(eyes) == 5
    eyes = {2: {"worst": {"height_v": 0.2}}, 5: {"worst": {"height_v": 0.1}}}
    assert eye.best_code(eyes) == 2


@pytest.mark.parametrize("garble", [
    lambda data: data.pop("codes"),
    lambda data: data.update(dt_s=-1.0),
    lambda data: data["codes"]["3"].pop("right"),
    lambda data: data["codes"]["3"]["victim"].__setitem__(5, float("nan")),
    lambda data: data["codes"]["3"].update(left=[0.0] * 20),
])
def test_garbled_pulses_fail(garble):
    data = pulses()
    garble(data)
    with pytest.raises(ValueError):
        eye.quiet_eye(data, 3)


def test_garbled_case_file_fails():
    data = json.loads((CASES / "eye_pulses_garbled.json").read_text())
    with pytest.raises(ValueError):
        eye.worst_eye(data, 3)


def test_missing_code_fails():
    with pytest.raises(ValueError):
        eye.quiet_eye(pulses(), 4)


@pytest.mark.parametrize("pairing", [
    {"left_lag": 127, "left_offset_ui": 0.0, "right_lag": 0, "right_offset_ui": 0.0},
    {"left_lag": 0, "left_offset_ui": 1.0, "right_lag": 0, "right_offset_ui": 0.0},
    {"left_lag": 0, "left_offset_ui": 0.0, "right_lag": 0},
    {"left_lag": 1.5, "left_offset_ui": 0.0, "right_lag": 0, "right_offset_ui": 0.0},
])
def test_garbled_pairing_fails(pairing):
    with pytest.raises(ValueError):
        eye.pairing_eye(pulses(), 3, pairing)


def test_params_carry_the_kickback():
    params = {"ui_s": UI, "pulses": pulses(), "slicer": {"kickback_v": 0.005}}
    result = eye.params_eyes(params)
    assert result[3]["quiet"]["height_v"] == pytest.approx(0.3 - 0.01, abs=1e-9)
    with pytest.raises(ValueError):
        eye.params_eyes({"slicer": {}})


def test_pulse_longer_than_the_period_fails():
    data = pulses(wave=np.zeros(128 * 16 + 1))
    data["codes"]["3"]["left"] = data["codes"]["3"]["right"] = [0.0] * (128 * 16 + 1)
    with pytest.raises(ValueError):
        eye.quiet_eye(data, 3)


def test_sampled_height_takes_the_least_height_in_the_span():
    from rxlane.model.eye import sampled_height
    t_samples = np.linspace(-1e-9, 1e-9, 201)
    result = {"t_samples": t_samples, "heights": 0.3 - 1e8 * np.abs(t_samples)}
    assert sampled_height(result, 0.0, 0.0) == pytest.approx(0.3)
    assert sampled_height(result, 0.0, 1e-9) == pytest.approx(0.25)
    assert sampled_height(result, 2e-10, 2e-10) == pytest.approx(0.27)
    assert sampled_height(result, -2e-10, 2e-10) == pytest.approx(0.27)
    with pytest.raises(ValueError):
        sampled_height(result, 0.0, -1e-12)
    with pytest.raises(ValueError):
        sampled_height(result, 9e-10, 4e-10)
