import numpy as np
import pytest

from rxlane.dither import UI, clock_phase, dither_uipp, rising_edges

PERIOD = 2 * UI


def test_alternating_phase_known_answer():
    edges = np.arange(100) * PERIOD + np.where(np.arange(100) % 2, 10e-12, -10e-12)
    assert dither_uipp(edges) == pytest.approx(0.025, abs=1e-9)


def test_frequency_offset_is_not_removed():
    edges = np.arange(101) * PERIOD * (1 + 1e-3) + 3e-9
    assert dither_uipp(edges) == pytest.approx(0.2, abs=1e-9)
    assert clock_phase(edges).mean() == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("early, late", [(5, 80), (80, 5)])
def test_early_and_late_edges_in_either_order(early, late):
    edges = np.arange(100) * PERIOD
    edges[early] -= 30e-12
    edges[late] += 10e-12
    assert dither_uipp(edges) == pytest.approx(0.05, abs=1e-9)


def test_window_leaves_out_a_spike():
    edges = np.arange(100) * PERIOD
    edges[10] += 80e-12
    assert dither_uipp(edges) == pytest.approx(0.1, abs=1e-9)
    assert dither_uipp(edges, start=20 * PERIOD) == pytest.approx(0.0, abs=1e-9)


def test_bit_period_sets_the_unit():
    edges = np.arange(50) * 2 * 400e-12 + np.where(np.arange(50) % 2, 20e-12, 0.0)
    assert dither_uipp(edges, bit_period=400e-12) == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("edges", [
    [],
    [0.0, PERIOD, 2 * PERIOD],
    np.delete(np.arange(20) * PERIOD, 7),
    np.sort(np.append(np.arange(20) * PERIOD, 3.5 * PERIOD)),
    np.where(np.arange(20) == 4, np.nan, np.arange(20) * PERIOD),
    np.arange(20) * UI,
])
def test_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        dither_uipp(edges)


def test_rising_edges_of_a_sine():
    time = np.linspace(0, 8e-9, 8001)
    volts = 0.9 + 0.9 * np.sin(2 * np.pi * time / PERIOD)
    edges = rising_edges(time, volts, 0.9)
    # the start at exactly the level is not an edge
    assert edges.size == 4
    assert edges[0] == pytest.approx(PERIOD, abs=1e-14)
    shifted = rising_edges(time, volts, 1.35)
    assert shifted[0] == pytest.approx(PERIOD / 12, abs=1e-13)


def test_rising_edges_bad_waveform_fails():
    with pytest.raises(ValueError):
        rising_edges([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(ValueError):
        rising_edges([1.0, 0.0], [0.0, 1.0], 0.5)
