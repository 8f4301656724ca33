from pathlib import Path

import numpy as np
import pytest

from rxlane import spice
from rxlane.model import channel

CASES = Path(__file__).parent / "cases"
FREQ = np.arange(0, channel.FREQ_STOP + channel.FREQ_STEP / 2, channel.FREQ_STEP)


def trapezoid(time, amplitude, delay=0.0):
    rise = np.clip((time - delay) / channel.EDGE, 0, 1)
    fall = np.clip((time - delay - channel.UI) / channel.EDGE, 0, 1)
    return amplitude * (rise - fall)


def test_flat_gain_gives_the_driver_pulse_on_the_fine_step():
    wave = channel.pulse_from_gain(FREQ, np.full(FREQ.size, 0.5))
    time = channel.DT * np.arange(wave.size)
    assert wave.size == channel.PULSE_UI * 128
    assert np.max(np.abs(wave - trapezoid(time, 0.5))) < 0.03
    assert np.max(wave) == pytest.approx(0.5, rel=0.02)
    assert np.sum(wave) * channel.DT == pytest.approx(0.5 * channel.UI, rel=1e-3)


def test_delay_moves_the_pulse_later():
    delay = 1.5e-9
    wave = channel.pulse_from_gain(FREQ, np.exp(-2j * np.pi * FREQ * delay))
    time = channel.DT * np.arange(wave.size)
    middle = np.sum(time * wave) / np.sum(wave)
    assert middle == pytest.approx(delay + (channel.UI + channel.EDGE) / 2, abs=channel.DT)


def test_inverted_gain_gives_a_negative_pulse():
    wave = channel.pulse_from_gain(FREQ, np.full(FREQ.size, -0.2))
    assert np.min(wave) == pytest.approx(-0.2, rel=0.02)


def test_step_that_does_not_fit_the_grid_fails():
    with pytest.raises(ValueError):
        channel.pulse_from_gain(FREQ, np.ones(FREQ.size), dt=7e-12)


def test_deck_feeds_the_ctle_from_the_bias_cell(tmp_path):
    deck = channel.ac_deck("header.spice", "cells.spice", tmp_path, 1.8).read_text()
    assert deck.count("xbias ibias ib_ctle") == 1
    for drive in channel.DRIVERS:
        assert f"ib_{drive} vdd ibias_{drive} dc 2e-05" in deck
        assert f"eqp_{drive} eqn_{drive}" in deck
    assert "10u" not in deck
    assert "num_threads=1" in deck
    assert deck.count("ac lin 401 0 1e+10") == 8
    # one driven pair in each copy, the other pins held at vterm
    assert "xvictim vterm vterm victim_vp victim_vn vterm vterm" in deck
    assert "xleft left_lp left_ln vterm vterm vterm vterm" in deck


def test_table_that_lacks_a_column_fails():
    with pytest.raises(spice.SimulationError):
        channel.read_gains(CASES / "eye_pulses_ac_short.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        channel.read_gains(tmp_path / "pulses_ac_3.txt")


@pytest.mark.parametrize("pulses", [
    [],
    {"dt_s": 6.25e-12, "codes": {}},
    {"dt_s": 0.0, "t0_s": 0.0, "codes": {"0": {}}},
    {"dt_s": 6.25e-12, "t0_s": 0.0, "codes": {"0": {"victim": [0.0] * 32, "left": [0.0] * 32}}},
    {"dt_s": 6.25e-12, "t0_s": 0.0,
     "codes": {"0": {"victim": [0.0] * 32, "left": [0.0] * 32, "right": [0.0] * 31}}},
])
def test_garbled_pulses_fail(pulses):
    with pytest.raises(ValueError):
        channel.check_pulses(pulses)
