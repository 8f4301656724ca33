import numpy as np
import pytest

from rxlane.eye import UI, eye_opening, plot_eye

EDGE = 100e-12


def nrz(levels, shifts=None):
    """Breakpoints of an NRZ wave with linear edges centred on each boundary + shift."""
    levels = np.asarray(levels, dtype=float)
    shifts = np.zeros(levels.size) if shifts is None else np.asarray(shifts)
    time, volts = [0.0], [levels[0]]
    for index in range(1, levels.size):
        centre = index * UI + shifts[index]
        time += [centre - EDGE / 2, centre + EDGE / 2]
        volts += [levels[index - 1], levels[index]]
    time.append(levels.size * UI)
    volts.append(levels[-1])
    return np.array(time), np.array(volts)


def pattern(count=64):
    bits = np.random.default_rng(1234).integers(0, 2, count)
    bits[:4] = [0, 1, 0, 1]
    return bits


def centres(count):
    return (np.arange(1, count - 1) + 0.5) * UI


def test_clean_eye_known_answer():
    bits = pattern()
    time, volts = nrz(np.where(bits, 0.2, -0.2))
    eye = eye_opening(time, volts, centres(bits.size))
    assert eye["height_mv"] == pytest.approx(400.0, abs=0.01)
    # crossings sit on the boundaries, so the eye is a full UI wide
    assert eye["width_ui"] == pytest.approx(1.0, abs=0.01)
    assert eye["left_s"] == pytest.approx(-UI / 2, abs=2e-12)


def test_edge_jitter_narrows_the_width():
    bits = pattern()
    shifts = np.where(np.arange(bits.size) % 2, 100e-12, -100e-12)
    time, volts = nrz(np.where(bits, 0.2, -0.2), shifts)
    eye = eye_opening(time, volts, centres(bits.size))
    assert eye["width_ui"] == pytest.approx(0.75, abs=0.01)
    assert eye["height_mv"] == pytest.approx(400.0, abs=0.01)


@pytest.mark.parametrize("one, zero", [(5, 50), (50, 5)])
def test_weakest_one_and_highest_zero_set_the_height(one, zero):
    bits = pattern()
    bits[[one, zero]] = [1, 0]
    levels = np.where(bits, 0.3, -0.3)
    levels[one] = 0.12
    levels[zero] = -0.05
    time, volts = nrz(levels)
    eye = eye_opening(time, volts, centres(bits.size))
    assert eye["height_mv"] == pytest.approx(170.0, abs=0.01)
    assert (eye["worst_one"], eye["worst_zero"]) == (one - 1, zero - 1)


def test_offset_eye_keeps_its_height():
    bits = pattern()
    time, volts = nrz(np.where(bits, 0.3, -0.1))
    eye = eye_opening(time, volts, centres(bits.size), bits=bits[1:-1])
    assert eye["height_mv"] == pytest.approx(400.0, abs=0.01)


def test_inverted_bits_give_a_closed_eye():
    bits = pattern()
    time, volts = nrz(np.where(bits, 0.2, -0.2))
    eye = eye_opening(time, volts, centres(bits.size), bits=1 - bits[1:-1])
    assert eye["height_mv"] == pytest.approx(-400.0, abs=0.01)
    assert eye["width_ui"] == 0.0


def test_sampling_on_the_boundaries_is_not_the_centre():
    bits = pattern()
    time, volts = nrz(np.where(bits, 0.2, -0.2))
    eye = eye_opening(time, volts, centres(bits.size) + UI / 2, bits=bits[1:-1])
    assert eye["height_mv"] < 0
    assert eye["width_ui"] == 0.0


def test_late_sampling_moves_the_span_not_the_width():
    bits = pattern()
    time, volts = nrz(np.where(bits, 0.2, -0.2))
    eye = eye_opening(time, volts, centres(bits.size) + 200e-12)
    assert eye["width_ui"] == pytest.approx(1.0, abs=0.01)
    assert eye["left_s"] == pytest.approx(-UI / 2 - 200e-12, abs=2e-12)
    assert eye["right_s"] == pytest.approx(UI / 2 - 200e-12, abs=2e-12)


def test_plot_writes_a_png(tmp_path):
    bits = pattern()
    time, volts = nrz(np.where(bits, 0.2, -0.2))
    path = plot_eye(eye_opening(time, volts, centres(bits.size)), tmp_path / "eye.png")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(ValueError):
        plot_eye({"height_mv": 1.0}, tmp_path / "bad.png")


def test_garbled_inputs_fail():
    bits = pattern()
    time, volts = nrz(np.where(bits, 0.2, -0.2))
    instants = centres(bits.size)
    with pytest.raises(ValueError):
        eye_opening([], [], instants)
    with pytest.raises(ValueError):
        eye_opening(time, volts[:-1], instants)
    with pytest.raises(ValueError):
        eye_opening(time[::-1], volts, instants)
    with pytest.raises(ValueError):
        eye_opening(time, np.where(np.arange(volts.size) == 3, np.nan, volts), instants)
    with pytest.raises(ValueError):
        eye_opening(time, volts, instants[:3])
    with pytest.raises(ValueError):
        eye_opening(time, volts, instants + 1e-6)
    with pytest.raises(ValueError):
        eye_opening(time, volts, instants, bits=bits)
    with pytest.raises(ValueError):
        eye_opening(time, np.abs(volts), instants)


def test_eye_without_transitions_fails():
    bits = np.tile([1, 1, 1, 1, 0, 0, 0, 0], 8)
    time, volts = nrz(np.where(bits, 0.2, -0.2))
    instants = (np.arange(1, bits.size - 1, 4) + 1.5) * UI
    with pytest.raises(ValueError, match="close"):
        eye_opening(time, volts, instants)


def test_one_wrong_bit_closes_the_eye_and_counts_one_error():
    from rxlane.capture import sent_bits_at
    from rxlane.prbs import prbs7
    sent = prbs7(80, 0x7F)
    received = sent.copy()
    received[37] ^= 1
    time, volts = nrz(np.where(received, 0.2, -0.2))
    instants = centres(sent.size)
    decisions = (np.interp(instants, time, volts) > 0).astype(int)
    expected = sent_bits_at(instants, decisions, sent, 0.5 * UI, UI)
    assert np.count_nonzero(expected != decisions) == 1
    eye = eye_opening(time, volts, instants, bits=expected)
    assert eye["height_mv"] <= 0
    assert eye["width_ui"] == 0
