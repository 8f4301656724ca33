"""Pulse response from sampled S21, and its comparison with a transient."""

import numpy as np


def _finite(name, values, dtype=float):
    array = np.asarray(values, dtype=dtype)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} must be a 1-D array of two values at least")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds values that are not finite")
    return array


def _uniform_from_zero(freq):
    freq = _finite("freq", freq)
    step = freq[1] - freq[0]
    if freq[0] != 0.0 or step <= 0:
        raise ValueError("freq must start at 0 Hz and rise")
    if not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise ValueError("freq must be evenly spaced")
    return freq, step


def differential_gain(out_p, out_n, drive):
    """Mixed-mode transfer 2 (Vp - Vn) / Vdrive, with Vdrive the open-circuit
    differential source behind the reference impedance."""
    out_p = _finite("out_p", out_p, complex)
    out_n = _finite("out_n", out_n, complex)
    if out_p.shape != out_n.shape:
        raise ValueError("out_p and out_n differ in length")
    if not drive:
        raise ValueError("drive must not be zero")
    return 2.0 * (out_p - out_n) / drive


def db_at(freq, response, at):
    """Magnitude in dB of a sampled response at one frequency (linear
    interpolation of the complex samples)."""
    freq = _finite("freq", freq)
    response = _finite("response", response, complex)
    if freq.shape != response.shape:
        raise ValueError("freq and response differ in length")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("freq must rise")
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz is outside {freq[0]:g} to {freq[-1]:g} Hz")
    value = np.interp(at, freq, response.real) + 1j * np.interp(at, freq, response.imag)
    if value == 0:
        raise ValueError(f"response is zero at {at:g} Hz")
    return 20.0 * np.log10(abs(value))


def trapezoid_spectrum(freq, amplitude, width, edge, start):
    """Fourier transform of a pulse that starts rising at `start`, has linear
    edges of `edge` seconds and is `width` seconds wide at half height."""
    freq = np.asarray(freq, dtype=float)
    if not 0 < edge <= width:
        raise ValueError("edge must be positive and no longer than the width")
    centre = start + (width + edge) / 2
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * centre))


def ifft_pulse(freq, s21, amplitude, width, edge, start):
    """Pulse at the far end from S21 sampled on an even grid from 0 Hz.

    Returns the time axis and the wave over one period 1/df; the grid's last
    point is taken as the Nyquist frequency.
    """
    freq, step = _uniform_from_zero(freq)
    s21 = _finite("s21", s21, complex)
    if s21.shape != freq.shape:
        raise ValueError("freq and s21 differ in length")

    spectrum = s21 * trapezoid_spectrum(freq, amplitude, width, edge, start)
    points = 2 * (freq.size - 1)
    wave = np.fft.irfft(spectrum, points) * points * step
    time = np.arange(points) / (points * step)
    return time, wave


def pulse_error_pct(reference_time, reference, time, wave):
    """Largest difference of `wave` from `reference` where both exist, in %
    of the reference's peak (the cursor)."""
    reference_time = _finite("reference_time", reference_time)
    reference = _finite("reference", reference)
    time = _finite("time", time)
    wave = _finite("wave", wave)
    if reference_time.shape != reference.shape or time.shape != wave.shape:
        raise ValueError("a time axis and its wave differ in length")
    if np.any(np.diff(reference_time) <= 0) or np.any(np.diff(time) < 0):
        raise ValueError("time axes must rise")

    inside = (reference_time >= time[0]) & (reference_time <= time[-1])
    if np.count_nonzero(inside) < 2:
        raise ValueError("the two waves share fewer than two time points")
    cursor = np.max(reference[inside])
    if cursor <= 0:
        raise ValueError("the reference pulse has no positive peak")
    difference = np.interp(reference_time[inside], time, wave) - reference[inside]
    return 100.0 * np.max(np.abs(difference)) / cursor
