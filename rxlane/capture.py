"""What the logic sees of a transistor run, and what the run cost in energy."""

import numpy as np

from rxlane.dither import rising_edges


def sample_words(time, clock, bits, level):
    """Words captured on the rising edges of `clock`; bits[0] is the word's bit 0."""
    time = np.asarray(time, dtype=float)
    if not bits:
        raise ValueError("no data bits given")
    for wave in [clock] + list(bits):
        if np.shape(wave) != time.shape:
            raise ValueError("every wave must have one value per time point")
    edges = rising_edges(time, clock, level)
    if edges.size == 0:
        raise ValueError("the clock has no rising edge")

    words = []
    for edge in edges:
        word = 0
        for index, wave in enumerate(bits):
            word |= int(np.interp(edge, time, wave) > level) << index
        words.append(word)
    return edges, words


def energy(time, powers, start, stop):
    """Energy in joules of the summed power waves between two times."""
    time = np.asarray(time, dtype=float)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run")
    if not powers:
        raise ValueError("no supply given")
    total = np.zeros_like(time)
    for power in powers:
        power = np.asarray(power, dtype=float)
        if power.shape != time.shape or not np.all(np.isfinite(power)):
            raise ValueError("a power wave is garbled")
        total += power
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, total), grid))
