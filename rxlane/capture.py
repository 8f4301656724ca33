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


def sent_bits_at(instants, decisions, sent, delay, ui, search=4):
    """The sent bit that each sampling instant should see.

    The nominal bit of an instant t is round((t - delay) / ui), with delay the time
    from a bit's launch to its sampling instant. The whole-bit shift within +-search
    that best agrees with the slicer's own decisions is kept, so that a wrong decision
    counts against the eye instead of moving to the other rail.
    """
    instants = np.asarray(instants, dtype=float)
    decisions = np.asarray(decisions)
    sent = np.asarray(sent)
    if instants.ndim != 1 or instants.shape != decisions.shape or instants.size < 8:
        raise ValueError("need one decision for each of eight instants at least")
    if not np.all((decisions == 0) | (decisions == 1)) or not np.all((sent == 0) | (sent == 1)):
        raise ValueError("decisions and sent bits must be 0 or 1")

    nominal = np.round((instants - delay) / ui).astype(int)
    scores = {}
    for shift in range(-search, search + 1):
        index = nominal + shift
        if index.min() >= 0 and index.max() < sent.size:
            scores[shift] = int(np.count_nonzero(sent[index] == decisions))
    if not scores:
        raise ValueError("the instants lie outside the sent sequence")
    ranked = sorted(scores.values(), reverse=True)
    best = max(scores, key=scores.get)
    if ranked[0] < 0.75 * instants.size or (len(ranked) > 1 and ranked[1] == ranked[0]):
        raise ValueError(f"no clear bit alignment of the sampling instants: {scores}")
    return sent[nominal + best]
