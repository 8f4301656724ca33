import copy
import json
from pathlib import Path

import numpy as np
import pytest

from rxlane import prbs
from rxlane.model import lane
from rxlane.model.lane import LaneModel

PARAMS = json.loads((Path(__file__).parent / "cases" / "model_params_interim.json").read_text())
UI = PARAMS["ui_s"]
DT = PARAMS["pulses"]["dt_s"]
PEAK = 2e-9


def triangle(height, peak=PEAK, count=2000):
    """No ISI: zero at every other whole UI from the peak."""
    time = np.arange(count) * DT
    return np.clip(1 - np.abs(time - peak) / UI, 0, None) * height


def clean_params(cursor=0.3, left=0.0, right=0.0):
    params = copy.deepcopy(PARAMS)
    for code in range(8):
        params["pulses"]["codes"][str(code)] = {
            "victim": triangle(cursor).tolist(), "left": triangle(left).tolist(),
            "right": triangle(right).tolist()}
    params["slicer"].update(offset_sigma_v=0.0, kickback_v=0.0)
    return params


def at_cursors(wave, delay=0.0):
    times = PEAK + delay + np.arange(lane.PERIOD) * UI
    return lane.sample_wave(wave, 0.0, UI, times)


def test_wave_without_isi_is_half_cursor_per_bit():
    wave = lane.periodic_wave(triangle(0.3), DT, 0.0, lane.victim_bits(), UI)
    volts = at_cursors(wave)
    expected = np.where(lane.victim_bits() == 1, 0.15, -0.15)
    assert np.allclose(volts, expected, atol=1e-9)
    assert volts[lane.victim_bits() == 1].min() - volts[lane.victim_bits() == 0].max() \
        == pytest.approx(0.3, abs=1e-9)


def test_aggressor_lag_and_offset():
    params = clean_params(cursor=0.0, left=0.05)
    pairing = {"left_lag": 10, "left_offset_ui": 0.375, "right_lag": 100, "right_offset_ui": 0.0}
    wave = lane.slicer_wave(params, 4, pairing)
    volts = at_cursors(wave, 0.375 * UI)
    sent = np.roll(lane.victim_bits(), -10)
    assert sent[0] == lane.victim_bits()[10]
    assert np.allclose(volts, np.where(sent == 1, 0.025, -0.025), atol=1e-9)

    # the other lag direction gives other bits
    wrong = np.where(np.roll(lane.victim_bits(), 10) == 1, 0.025, -0.025)
    assert not np.allclose(volts, wrong, atol=1e-3)


def test_quiet_wave_leaves_the_aggressors_out():
    params = clean_params(cursor=0.3, left=0.05, right=0.05)
    quiet = at_cursors(lane.slicer_wave(params, 2, aggressors=False))
    assert np.allclose(np.abs(quiet), 0.15, atol=1e-9)


def follows_prbs7(bits):
    bits = np.asarray(bits)
    return np.count_nonzero(bits[7:] != bits[1:-6] ^ bits[:-7])


def locked(params, ppm=0.0, **options):
    model = LaneModel(params, ppm=ppm, **options)
    model.set_codes(9, 31, 4)
    model.set_control(True, False, True)
    return model


def stream(model, words):
    bits = []
    for _ in range(words):
        byte, period = model.word()
        bits += [(byte >> index) & 1 for index in range(8)]
    return np.array(bits)


def test_bytes_hold_the_prbs_oldest_bit_first():
    model = locked(clean_params(), ppm=1000.0)
    bits = stream(model, 400)[800:]
    assert follows_prbs7(bits) == 0

    # the same bits with each byte reversed break the recurrence
    reversed_bytes = bits.reshape(-1, 8)[:, ::-1].ravel()
    assert follows_prbs7(reversed_bytes) > 100


def test_word_period_and_reset():
    model = LaneModel(clean_params(), ppm=0.0)
    model.set_codes(9, 31, 4)
    model.set_control(False, True, True)
    _, period = model.word()
    expected = 4 / lane.ring_table(PARAMS, 9, 31)
    assert period == pytest.approx(expected, rel=1e-9)

    model.ring_scale = 0.5
    assert model.word()[1] == pytest.approx(2 * expected, rel=1e-9)

    model.set_control(False, True, False)
    assert model.word() == (0, None)


def test_integrator_hold_and_window():
    model = locked(clean_params(), ppm=6000.0)
    stream(model, 3000)
    assert model.v_int > PARAMS["integrator"]["vref_mid_v"] + 0.05
    assert model.win_hi and not model.win_lo

    model.set_control(True, True, True)
    stream(model, 10)
    assert model.v_int == PARAMS["integrator"]["vref_mid_v"]
    assert not model.win_hi and not model.win_lo

    model = locked(clean_params(), ppm=-6000.0)
    stream(model, 3000)
    assert model.win_lo and not model.win_hi


def test_drift_pushes_v_int_down():
    model = locked(clean_params(), ppm=0.0, drift_per_s=200.0)
    stream(model, 3000)
    first = model.v_int
    stream(model, 10000)
    assert model.v_int < first - 0.02


def test_closed_eye_gives_errors_at_that_code_only():
    model = locked(clean_params())
    model.close_eye(4)
    assert follows_prbs7(stream(model, 300)) > 200
    model.set_codes(9, 31, 3)
    assert follows_prbs7(stream(model, 300)[800:]) == 0


def errors_with(slicer=None, offsets=None):
    params = clean_params()
    params["slicer"].update(slicer or {})
    model = locked(params)
    if offsets is not None:
        model.offsets = offsets
    return follows_prbs7(stream(model, 400)[800:])


def test_slicer_offset_sensitivity_and_kickback():
    assert errors_with() == 0
    assert errors_with(offsets=[0.1, 0.0, 0.0, 0.0]) == 0
    assert errors_with(offsets=[0.2, 0.0, 0.0, 0.0]) > 100
    assert errors_with(offsets=[0.0, 0.0, -0.2, 0.0]) > 100
    assert errors_with({"sensitivity_v": 0.01}) == 0
    assert errors_with({"sensitivity_v": 0.2}) > 100
    assert errors_with({"kickback_v": 0.02}) == 0
    assert errors_with({"kickback_v": 0.2}) > 100


def test_pairings_per_code():
    model = locked(clean_params(left=0.05, right=0.05))
    first = model.wave(4)
    model.pairings = {4: {"left_lag": 1, "left_offset_ui": 0.0, "right_lag": 2,
                          "right_offset_ui": 0.125}}
    assert model.wave(4) != first
    assert model.pairing_for(3) == lane.DEFAULT_PAIRING


@pytest.mark.parametrize("garble", [
    lambda p: p.pop("ring"),
    lambda p: p["ring"]["bands"].pop("7"),
    lambda p: p["ring"]["bands"]["3"].pop(),
    lambda p: p["pulses"]["codes"]["2"]["left"].pop(),
    lambda p: p["pulses"]["codes"].pop("0"),
    lambda p: p["pulses"]["codes"]["5"]["victim"].__setitem__(3, "0.1"),
    lambda p: p["pulses"]["codes"]["5"]["right"].__setitem__(9, None),
    lambda p: p["cp"].update(icp_up_a=float("nan")),
    lambda p: p["integrator"].update(vref_hi_v=0.5),
    lambda p: p["pd"].update(latency_clocks="1.2"),
    lambda p: p["slicer"].pop("kickback_v"),
])
def test_garbled_params_fail(garble):
    params = copy.deepcopy(PARAMS)
    garble(params)
    with pytest.raises(ValueError):
        LaneModel(params)


def test_bad_codes_and_pairing_fail():
    model = LaneModel(PARAMS)
    with pytest.raises(ValueError):
        model.set_codes(16, 0, 0)
    with pytest.raises(ValueError):
        LaneModel(PARAMS, pairing={"left_lag": 127, "left_offset_ui": 0.0, "right_lag": 0,
                                   "right_offset_ui": 0.0})


def test_victim_is_the_prbs7_period():
    assert np.array_equal(lane.victim_bits(), prbs.prbs7(127, 0x7F))


def test_integrator_moves_half_the_pump_charge_a_decision():
    # ring frozen at the bit rate, sampling 0.3 UI late: every transition is one late
    # decision driving Icp/2 for one 1.6 ns clock into 4 pF, 1 mV at 5 uA
    params = clean_params()
    params["ring"].update(k_int_per_v=1e-9, prop_step=1e-9, prop_up=1e-9, prop_down=1e-9)
    params["cp"].update(icp_up_a=5e-6, icp_dn_a=5e-6)
    model = LaneModel(params, ppm=0.0)
    model.params["ring"]["refined"] = {"band": 9, "dac": {"31": 625e6}}
    model.set_codes(9, 31, 4)
    model.set_control(True, False, True)
    model.time = 0.8 * UI
    model.trace = {"seconds": [], "ui": [], "v_int": [], "period": []}
    bits = np.array(model.run(200))
    assert np.allclose(np.mod(model.trace["ui"], 1.0), 0.8, atol=1e-6)

    transitions = np.count_nonzero(bits[1:] != bits[:-1])
    # the last decisions are still inside the detector's latency
    assert model.v_int - 0.9 == pytest.approx(transitions * 1e-3, abs=3e-3)
    assert transitions > 150
