import numpy as np
import pytest

from rxlane.capture import energy, sample_words

TIME = np.linspace(0, 20e-9, 2001)


def square(period, delay=0.0):
    return np.where(((TIME - delay) % period) < period / 2, 1.8, 0.0)


def test_words_take_bit_zero_from_the_first_wave():
    clock = square(6.4e-9)
    low, high = np.zeros_like(TIME), np.full_like(TIME, 1.8)
    edges, words = sample_words(TIME, clock, [high, low, low, high], 0.9)
    assert edges[0] == pytest.approx(6.4e-9, abs=2e-11)
    assert words == [0b1001] * edges.size


def test_words_follow_the_data_at_each_edge():
    clock = square(4e-9)
    data = np.where(TIME > 9e-9, 1.8, 0.0)
    edges, words = sample_words(TIME, clock, [data], 0.9)
    assert list(zip(np.round(edges * 1e9), words)) == [(4, 0), (8, 0), (12, 1), (16, 1)]


def test_energy_of_known_power():
    power = np.full_like(TIME, 10e-3)
    assert energy(TIME, [power], 2e-9, 12e-9) == pytest.approx(1e-10, rel=1e-6)


def test_energy_adds_supplies_with_their_signs():
    first = np.full_like(TIME, 10e-3)
    second = np.full_like(TIME, -4e-3)
    assert energy(TIME, [first, second], 0, 10e-9) == pytest.approx(6e-11, rel=1e-6)
    assert energy(TIME, [second, first], 0, 10e-9) == pytest.approx(6e-11, rel=1e-6)


def test_energy_window_edges_count_exactly():
    ramp = TIME * 1e6
    expected = 0.5 * 1e6 * ((10.05e-9) ** 2 - (5.05e-9) ** 2)
    assert energy(TIME, [ramp], 5.05e-9, 10.05e-9) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("start, stop", [(5e-9, 5e-9), (-1e-9, 5e-9), (5e-9, 30e-9)])
def test_energy_bad_window_fails(start, stop):
    with pytest.raises(ValueError):
        energy(TIME, [np.ones_like(TIME)], start, stop)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        energy(TIME, [np.ones(5)], 1e-9, 2e-9)
    with pytest.raises(ValueError):
        energy(TIME, [], 1e-9, 2e-9)
    with pytest.raises(ValueError):
        sample_words(TIME, np.zeros_like(TIME), [np.zeros_like(TIME)], 0.9)
    with pytest.raises(ValueError):
        sample_words(TIME, square(4e-9), [np.zeros(3)], 0.9)
    with pytest.raises(ValueError):
        sample_words(TIME, square(4e-9), [], 0.9)


def test_sent_bits_follow_the_instants_and_keep_wrong_decisions_wrong():
    from rxlane.capture import sent_bits_at
    from rxlane.prbs import prbs7
    sent = prbs7(100, 0x7F)
    delay, ui = 1.1e-9, 800e-12
    instants = delay + ui * np.arange(20, 80) + 0.3 * ui
    decisions = sent[20:80].copy()
    decisions[5] ^= 1
    bits = sent_bits_at(instants, decisions, sent, delay - 2 * ui, ui)
    assert np.array_equal(bits, sent[20:80])
    assert np.count_nonzero(bits != decisions) == 1


def test_sent_bits_refuse_garbled_or_unaligned_input():
    from rxlane.capture import sent_bits_at
    from rxlane.prbs import prbs7
    sent = prbs7(100, 0x7F)
    instants = 800e-12 * np.arange(20, 80)
    with pytest.raises(ValueError):
        sent_bits_at(instants, np.random.default_rng(1).integers(0, 2, 60), sent, 0, 800e-12)
    with pytest.raises(ValueError):
        sent_bits_at(instants, np.full(60, 2), sent, 0, 800e-12)
    with pytest.raises(ValueError):
        sent_bits_at(instants[:3], sent[:3], sent, 0, 800e-12)
