"""Bench drivers: NRZ bit streams as piecewise-linear sources."""

import numpy as np

UI = 800e-12
EDGE = 100e-12


def nrz_pwl(bits, swing, common, ui=UI, edge=EDGE, delay=0.0):
    """Single-ended PWL points (time, volts) of one side of an NRZ driver.

    Each bit holds `common + swing/2` for a one and `common - swing/2` for a
    zero; transitions are linear ramps of `edge` seconds that start at the bit
    boundary.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    if not (0 < edge < ui):
        raise ValueError("edge must lie between 0 and one UI")

    level = common + swing * (bits - 0.5)
    points = [(0.0, level[0])]
    for index in range(1, bits.size):
        if bits[index] != bits[index - 1]:
            start = delay + index * ui
            points.append((start, level[index - 1]))
            points.append((start + edge, level[index]))
    points.append((delay + bits.size * ui, level[-1]))
    return points


def pwl_text(points):
    """PWL source body for ngspice, one point a line."""
    if len(points) < 2:
        raise ValueError("a PWL source needs two points at least")
    times = [time for time, _ in points]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times must not decrease")
    body = "\n".join(f"+ {time:.6e} {volts:.6f}" for time, volts in points)
    return "PWL(\n" + body + ")"


def transitions(bits):
    """Number of bit changes in a sequence."""
    bits = np.asarray(bits)
    if bits.size < 2:
        raise ValueError("need two bits at least")
    return int(np.count_nonzero(bits[1:] != bits[:-1]))
