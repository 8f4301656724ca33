import copy
import json
from pathlib import Path

import numpy as np
import pytest

from rxlane.model import loop

PARAMS = json.loads((Path(__file__).parent / "cases" / "model_params_interim.json").read_text())
UI = PARAMS["ui_s"]
DT = PARAMS["pulses"]["dt_s"]
PEAK = 2e-9


def triangle(height, peak=PEAK, count=2000):
    time = np.arange(count) * DT
    return np.clip(1 - np.abs(time - peak) / UI, 0, None) * height


def clean_params():
    """No ISI, no crosstalk, no slicer offset or kickback, symmetric pumps."""
    params = copy.deepcopy(PARAMS)
    for code in range(8):
        params["pulses"]["codes"][str(code)] = {
            "victim": triangle(0.3).tolist(), "left": [0.0] * 2000, "right": [0.0] * 2000}
    params["slicer"].update(offset_sigma_v=0.0, kickback_v=0.0)
    params["cp"].update(icp_up_a=5e-6, icp_dn_a=5e-6)
    params["ring"].update(prop_up=params["ring"]["prop_step"],
                          prop_down=params["ring"]["prop_step"])
    return params


def test_zero_frequency_error_dithers_2d_plus_1_steps():
    params = clean_params()
    settled = loop.settle(params, 9, 31, 4, ppm=0.0)
    step = params["ring"]["prop_step"] * 2
    expected = (2 * params["pd"]["latency_clocks"] + 1) * step
    assert settled["dither_uipp"] == pytest.approx(expected, rel=0.15)
    assert settled["v_int"] == pytest.approx(0.9, abs=0.01)

    # the crossings of a pulse without ISI sit half a UI from its peak
    eye = loop.folded_eye(params, 4)
    assert loop.sample_offset(settled["sample_phase_ui"], eye) == pytest.approx(0.0, abs=0.03)


def test_dither_follows_latency():
    params = clean_params()
    params["pd"]["latency_clocks"] = 2.2
    slow = loop.settle(params, 9, 31, 4, ppm=0.0)["dither_uipp"]
    params["pd"]["latency_clocks"] = 0.7
    fast = loop.settle(params, 9, 31, 4, ppm=0.0)["dither_uipp"]
    assert slow > 1.5 * fast


def without_integral(params):
    params["integrator"]["c_int_f"] = 1.0
    return params


def phase_span(params, ppm):
    model = loop.locked_model(params, 9, 31, 4, ppm)
    trace = loop.traced(model, 6000)
    return np.ptp(loop.clock_phase(trace["ui"])[2000:])


def test_proportional_path_alone_holds_a_small_offset_and_slips_a_large_one():
    params = without_integral(clean_params())
    assert phase_span(params, 2000.0) < 0.2
    assert phase_span(params, -2000.0) < 0.2
    assert phase_span(params, 15000.0) > 5.0
    assert phase_span(params, -15000.0) > 5.0


def test_integral_path_takes_the_large_offset():
    settled = loop.settle(clean_params(), 9, 31, 4, ppm=6000.0)
    assert settled["dither_uipp"] < 0.15
    assert settled["v_int"] == pytest.approx(
        loop.settled_v_int_estimate(PARAMS, 9, 31, 6000.0), abs=0.01)


def test_settled_v_int_estimate_sign():
    assert loop.settled_v_int_estimate(PARAMS, 9, 31, 1000.0) > 0.9
    low = loop.settled_v_int_estimate(PARAMS, 9, 31, -1000.0)
    assert low == pytest.approx(0.9 - 0.04 - 0.0, abs=0.02)


def test_acquisition_codes():
    assert loop.count(PARAMS, 9, 31) == 640
    assert loop.acquire_codes(PARAMS) == (9, 31)

    # a ring 4 % slow takes a faster band
    slow = copy.deepcopy(PARAMS)
    for band_key, table in slow["ring"]["bands"].items():
        slow["ring"]["bands"][band_key] = [value * 0.96 for value in table]
    band, dac = loop.acquire_codes(slow)
    assert band < 9
    assert abs(loop.count(slow, band, dac) - 640) <= 1


def test_folded_eye_of_a_pulse_without_isi():
    eye = loop.folded_eye(clean_params(), 4)
    assert eye["height_v"] == pytest.approx(0.3, abs=1e-6)
    assert eye["centre_ui"] % 1.0 == pytest.approx((PEAK / UI) % 1.0, abs=0.01)
    assert eye["width_ui"] == pytest.approx(1.0, abs=0.02)


def test_folded_eye_sees_an_asymmetric_pulse():
    # a tail that is still high at the crossings delays them, so the eye centre moves late
    params = clean_params()
    time = np.arange(2000) * DT
    tail = 0.08 * np.clip(1 - np.abs(time - PEAK - 0.6 * UI) / (0.5 * UI), 0, None)
    for code in range(8):
        params["pulses"]["codes"][str(code)]["victim"] = (triangle(0.3) + tail).tolist()
    eye = loop.folded_eye(params, 4)
    assert eye["left_ui"] - PEAK / UI > -0.5 + 0.05
    assert eye["right_ui"] - PEAK / UI > 0.5 + 0.05
    assert eye["centre_ui"] - PEAK / UI > 0.05
    assert eye["height_v"] < 0.3


def test_pull_in_from_half_a_ui():
    params = clean_params()
    settled = loop.settle(params, 9, 31, 4, ppm=0.0)
    bits = loop.pull_in(params, 9, 31, 4, 0.0, settled["v_int"], settled["sample_phase_ui"],
                        starts=[-0.4, 0.0, 0.4, 0.5])
    assert bits[0.0] == 0

    # 0.3 UI at half a step a decision, a decision every other bit
    expected = 0.3 / (0.5 * params["ring"]["prop_step"] * 2) * 2
    assert bits[0.4] == pytest.approx(expected, rel=0.35)
    assert bits[-0.4] == pytest.approx(expected, rel=0.35)
    assert bits[0.5] >= bits[0.4]


def test_wrap():
    assert np.allclose(loop.wrap([0.6, -0.6, 0.5, 1.2]), [-0.4, 0.4, 0.5, 0.2])


def test_folded_eye_agrees_with_the_pulse_eye():
    from rxlane.model import eye
    pairing = {"left_lag": 24, "left_offset_ui": 0.5, "right_lag": 67, "right_offset_ui": 0.875}
    for code in (3, 4, 6):
        folded = loop.folded_eye(PARAMS, code, pairing)
        exact = eye.pairing_eye(PARAMS["pulses"], code, pairing, 0.0, UI)
        assert folded["height_v"] == pytest.approx(exact["height_v"], abs=2e-3)
        assert folded["width_ui"] == pytest.approx(exact["width_ui"], abs=0.01)
        assert folded["centre_ui"] == pytest.approx(exact["t_centre_s"] / UI, abs=0.01)
