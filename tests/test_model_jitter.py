import copy
import json
from pathlib import Path

import numpy as np
import pytest

from rxlane.model import jitter, loop
from rxlane.model.lane import LaneModel

PARAMS = json.loads((Path(__file__).parent / "cases" / "model_params_interim.json").read_text())
UI = PARAMS["ui_s"]
DT = PARAMS["pulses"]["dt_s"]


def clean_params():
    params = copy.deepcopy(PARAMS)
    time = np.arange(2000) * DT
    victim = np.clip(1 - np.abs(time - 2e-9) / UI, 0, None) * 0.3
    for code in range(8):
        params["pulses"]["codes"][str(code)] = {
            "victim": victim.tolist(), "left": [0.0] * 2000, "right": [0.0] * 2000}
    params["slicer"].update(offset_sigma_v=0.0, kickback_v=0.0)
    return params


def test_bathtub_width_is_analytic():
    sigma = 0.01
    result = jitter.opening(0.0, 1.0, sigma)
    expected = 1.0 - 2 * sigma * jitter.q_inverse(1e-12 / 0.5)
    assert result["width_ui"] == pytest.approx(expected, abs=1e-6)
    assert result["left_ui"] == pytest.approx(1 - result["right_ui"], abs=1e-6)

    # dither takes its full peak-to-peak, shared by both edges
    dithered = jitter.opening(0.0, 1.0, sigma, dither_uipp=0.1)
    assert dithered["width_ui"] == pytest.approx(expected - 0.1, abs=1e-6)

    # doubling sigma doubles the tails
    wide = jitter.opening(0.0, 1.0, 2 * sigma)
    assert 1.0 - wide["width_ui"] == pytest.approx(2 * (1.0 - expected), rel=1e-6)


def test_bathtub_shut_and_bad_inputs():
    assert jitter.opening(0.0, 0.2, 0.05)["width_ui"] == 0.0
    with pytest.raises(ValueError):
        jitter.bathtub(0.5, 1.0, 0.0, 0.01)
    with pytest.raises(ValueError):
        jitter.bathtub(0.5, 0.0, 1.0, 0.0)
    with pytest.raises(ValueError):
        jitter.q_inverse(0.0)


def test_q_inverse_at_1e_12():
    assert jitter.q_inverse(1e-12) == pytest.approx(7.034, abs=1e-3)


def run_trace(params, sj_uipp=None, rj_s=None, cdr=True):
    model = LaneModel(params, ppm=0.0, seed=5)
    model.set_codes(9, 31, 4)
    model.set_control(cdr, not cdr, True)
    if sj_uipp is not None:
        model.sj_uipp = sj_uipp
    if rj_s is not None:
        model.rj_s = rj_s
    trace = loop.traced(model, 3000)
    return trace


def test_jitter_of_zero_amplitude_changes_nothing():
    params = clean_params()
    plain = run_trace(params)
    zero = run_trace(params, sj_uipp=0.0, rj_s=0.0)
    for key in plain:
        assert np.array_equal(plain[key], zero[key])
    assert not np.array_equal(plain["ui"], run_trace(params, sj_uipp=0.5)["ui"])


def test_loop_follows_sinusoidal_jitter_with_its_sign():
    # at 1 MHz the loop follows 1 UIpp, so the clock moves by the amplitude and the
    # tracking error stays small; a swapped sign would double it instead
    params = clean_params()
    settled = loop.settle(params, 9, 31, 4, 0.0)
    model = loop.locked_model(params, 9, 31, 4, 0.0)
    model.sj_uipp = 1.0
    trace = loop.traced(model, 3000)
    phase = loop.clock_phase(trace["ui"])[1000:]
    assert np.ptp(phase) == pytest.approx(1.0, abs=0.15)

    error = jitter.tracking_error(params, 9, 31, 4, 0.0, None, 1.0, settled["sample_phase_ui"],
                                  rj_s=0.0)
    assert np.ptp(error) < 0.25
    assert np.abs(error).max() < 0.15


def test_tracking_error_grows_with_amplitude_and_tolerance_is_positive():
    params = clean_params()
    settled = loop.settle(params, 9, 31, 4, 0.0)
    small = jitter.tracking_error(params, 9, 31, 4, 0.0, None, 0.1, settled["sample_phase_ui"])
    large = jitter.tracking_error(params, 9, 31, 4, 0.0, None, 8.0, settled["sample_phase_ui"])
    assert np.ptp(large) > np.ptp(small)

    eye = loop.folded_eye(params, 4)
    result = jitter.tolerance(params, 9, 31, 4, 0.0, None, eye, settled["sample_phase_ui"],
                              amplitudes=(0.35, 1.0))
    assert result["jtol_uipp"] == 1.0 and result["capped"]
    assert result["tail_ui"] == pytest.approx(7.034 * 5e-12 / UI, rel=1e-3)


def test_bathtub_png(tmp_path):
    path = jitter.plot_bathtub(tmp_path / "bathtub.png", 0.0, 1.0, 0.01, 0.1)
    assert path.stat().st_size < 100_000
