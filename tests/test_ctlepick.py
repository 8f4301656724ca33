import numpy as np
import pytest

from rxlane.ctlepick import UI, peak_distortion_eye

STEP = UI / 64


def pulse(cursors, start=2e-9):
    """Piecewise-linear pulse through the given cursor values, one UI apart."""
    time = np.arange(0, start + (len(cursors) + 4) * UI, STEP)
    knots = start + UI * np.arange(len(cursors))
    return time, np.interp(time, knots, cursors, left=0.0, right=0.0)


def test_known_eye():
    time, wave = pulse([0.0, 0.1, 0.5, 0.2, 0.05, 0.0])
    eye, cursor = peak_distortion_eye(time, wave)
    assert eye == pytest.approx(0.5 - 0.1 - 0.2 - 0.05, abs=1e-6)
    assert cursor == pytest.approx(2e-9 + 2 * UI, abs=STEP)


def test_negative_cursors_count_by_magnitude():
    time, wave = pulse([0.0, -0.1, 0.5, -0.2, 0.0])
    eye, _ = peak_distortion_eye(time, wave)
    assert eye == pytest.approx(0.2, abs=1e-6)


def test_more_isi_gives_a_smaller_eye_in_either_order():
    small = pulse([0.0, 0.05, 0.5, 0.1, 0.0])
    large = pulse([0.0, 0.1, 0.5, 0.2, 0.0])
    eyes = [peak_distortion_eye(*case)[0] for case in (small, large)]
    assert eyes[0] > eyes[1]
    eyes = [peak_distortion_eye(*case)[0] for case in (large, small)]
    assert eyes[0] < eyes[1]


@pytest.mark.parametrize("time, wave", [
    (np.arange(3.0), np.ones(3)),
    (np.arange(10.0), -np.ones(10)),
    (np.arange(10.0)[::-1], np.ones(10)),
    (np.arange(10.0), np.ones(9)),
])
def test_garbled_pulse_fails(time, wave):
    with pytest.raises(ValueError):
        peak_distortion_eye(time, wave)
