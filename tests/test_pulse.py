import numpy as np
import pytest

from rxlane import pulse

UI = 800e-12
EDGE = 100e-12
START = 1e-9


def grid(step=12.5e6, stop=40e9):
    return np.arange(0, stop + step / 2, step)


def trapezoid(time, amplitude, start=START):
    """The driver's pulse drawn directly in time."""
    rise = np.clip((time - start) / EDGE, 0, 1)
    fall = np.clip((time - start - UI) / EDGE, 0, 1)
    return amplitude * (rise - fall)


def test_flat_channel_returns_the_pulse_scaled():
    freq = grid()
    time, wave = pulse.ifft_pulse(freq, np.full(freq.size, 0.5), 1.0, UI, EDGE, START)
    expected = trapezoid(time, 0.5)
    assert np.max(np.abs(wave - expected)) < 0.02 * 0.5
    assert np.max(wave) == pytest.approx(0.5, rel=0.01)


def test_delay_moves_the_pulse_later():
    freq = grid()
    delay = 2e-9
    time, wave = pulse.ifft_pulse(freq, np.exp(-2j * np.pi * freq * delay), 1.0, UI, EDGE, START)
    expected = trapezoid(time, 1.0, START + delay)
    assert np.max(np.abs(wave - expected)) < 0.02
    half = time[np.argmax(wave > 0.5)]
    assert half == pytest.approx(START + delay + EDGE / 2, abs=30e-12)


def test_first_order_lowpass_matches_its_step_response():
    freq = grid()
    tau = 200e-12
    time, wave = pulse.ifft_pulse(freq, 1 / (1 + 2j * np.pi * freq * tau), 1.0, UI, EDGE, START)
    # response to a ramp of EDGE seconds, then superposed for the falling edge
    def ramp(t):
        t = np.clip(t, 0, None)
        return (t - tau * (1 - np.exp(-t / tau))) / EDGE
    expected = (ramp(time - START) - ramp(time - START - EDGE)
                - ramp(time - START - UI) + ramp(time - START - UI - EDGE))
    assert np.max(np.abs(wave - expected)) < 0.005


def test_differential_gain_and_db():
    out_p = np.array([0.25, 0.025, 0.0])
    out_n = np.array([-0.25, -0.025, 0.0])
    gain = pulse.differential_gain(out_p, out_n, 1.0)
    assert gain[0] == pytest.approx(1.0)
    freq = np.array([0.0, 625e6, 1.25e9])
    assert pulse.db_at(freq, gain, 625e6) == pytest.approx(-20.0, abs=1e-9)
    assert pulse.db_at(freq, -gain, 625e6) == pytest.approx(-20.0, abs=1e-9)
    assert pulse.db_at(freq, gain, 312.5e6) == pytest.approx(20 * np.log10(0.55), abs=1e-9)


def bumps(first, second):
    time = np.linspace(0, 10e-9, 2001)
    reference = np.exp(-((time - 3e-9) / 1e-9) ** 2)
    wave = reference.copy()
    wave[np.argmin(np.abs(time - 2e-9))] += first
    wave[np.argmin(np.abs(time - 6e-9))] += second
    return time, reference, wave


@pytest.mark.parametrize("first,second", [(0.03, -0.05), (-0.05, 0.03), (0.05, -0.03), (-0.03, 0.05)])
def test_pulse_error_picks_the_worst_in_either_order(first, second):
    time, reference, wave = bumps(first, second)
    assert pulse.pulse_error_pct(time, reference, time, wave) == pytest.approx(5.0, rel=1e-6)


def test_pulse_error_is_relative_to_the_cursor():
    time, reference, wave = bumps(0.03, 0.0)
    assert pulse.pulse_error_pct(time, 2 * reference, time, 2 * wave) == pytest.approx(3.0)
    assert pulse.pulse_error_pct(time, reference, time, 2 * reference) == pytest.approx(100.0)


def test_pulse_error_interpolates_the_transient():
    time, reference, _ = bumps(0, 0)
    fine = np.linspace(0, 10e-9, 20001)
    wave = np.exp(-((fine - 3e-9) / 1e-9) ** 2)
    assert pulse.pulse_error_pct(time, reference, fine, wave) < 1e-3


@pytest.mark.parametrize("freq,s21", [
    (np.array([0.0, 1e6, 3e6]), np.ones(3)),
    (np.array([1e6, 2e6, 3e6]), np.ones(3)),
    (np.array([0.0, 1e6, 2e6]), np.ones(2)),
    (np.array([0.0, 1e6, 2e6]), np.array([1.0, np.nan, 1.0])),
    (np.array([0.0]), np.ones(1)),
    (np.array([]), np.array([])),
    (np.array(["0", "x", "2"]), np.ones(3)),
])
def test_ifft_rejects_bad_samples(freq, s21):
    with pytest.raises(ValueError):
        pulse.ifft_pulse(freq, s21, 1.0, UI, EDGE, START)


def test_bad_inputs_raise():
    time, reference, wave = bumps(0.01, 0.0)
    with pytest.raises(ValueError):
        pulse.pulse_error_pct(time, reference, time + 20e-9, wave)
    with pytest.raises(ValueError):
        pulse.pulse_error_pct(time, -reference, time, wave)
    with pytest.raises(ValueError):
        pulse.pulse_error_pct(time, reference, time[:-1], wave)
    with pytest.raises(ValueError):
        pulse.pulse_error_pct(time, reference, time, np.full(wave.size, np.inf))
    with pytest.raises(ValueError):
        pulse.db_at(np.array([0.0, 1e9]), np.array([1.0, 0.5]), 2e9)
    with pytest.raises(ValueError):
        pulse.db_at(np.array([0.0, 1e9]), np.array([0.0, 0.0]), 0.5e9)
    with pytest.raises(ValueError):
        pulse.differential_gain(np.ones(3), np.ones(2), 1.0)
    with pytest.raises(ValueError):
        pulse.differential_gain(np.ones(3), np.ones(3), 0.0)
    with pytest.raises(ValueError):
        pulse.trapezoid_spectrum(np.ones(3), 1.0, UI, 0.0, START)
