"""Waveform measurements for the deserializer and clock buffer benches."""

import numpy as np

from rxlane.capture import energy
from rxlane.wave import check_wave, crossings  # noqa: F401
from rxlane.worst import worst, worst_value

WORD_BITS = 8


def edge_times(time, value, low, high, after=0.0):
    """Rise and fall times (10-90 % of low..high) of every whole edge after `after`."""
    if not high > low:
        raise ValueError("high must be above low")
    span = high - low
    lo, hi = low + 0.1 * span, low + 0.9 * span
    result = {}
    for direction, first, last in (("rise", lo, hi), ("fall", hi, lo)):
        starts = crossings(time, value, first, direction)
        ends = crossings(time, value, last, direction)
        starts = starts[starts > after]
        durations = []
        for start in starts:
            later = ends[ends > start]
            if later.size:
                durations.append(later[0] - start)
        result[direction] = np.asarray(durations)
    if result["rise"].size == 0 or result["fall"].size == 0:
        raise ValueError("no whole rising and falling edges to measure")
    return result


def sample(time, clock, signals, threshold, after=0.0):
    """Logic levels of each signal at the rising clock crossings after `after`.

    Returns an array of shape (edges, signals), one row per clock edge.
    """
    edges = crossings(time, clock, threshold, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        raise ValueError("no rising clock edge to sample on")
    columns = []
    for signal in signals:
        _, value = check_wave(time, signal)
        columns.append(np.interp(edges, np.asarray(time, dtype=float), value) > threshold)
    return np.column_stack(columns).astype(np.uint8)


def words_to_stream(words):
    """Bit stream of 8-bit words given as rows of bits, bit 0 (oldest) first."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != WORD_BITS or words.shape[0] == 0:
        raise ValueError(f"words must be rows of {WORD_BITS} bits")
    if not np.all((words == 0) | (words == 1)):
        raise ValueError("word bits must be 0 or 1")
    return words.reshape(-1).astype(np.uint8)


def align(received, sent, min_bits):
    """Find where the received stream sits in the sent bits and count errors.

    Every offset at which `min_bits` or more received bits overlap the sent
    bits is tried, and the one with the fewest mismatches wins. Returns
    (errors, bits_checked, offset), where sent[offset] is received bit 0.
    """
    received = np.asarray(received)
    sent = np.asarray(sent)
    for name, bits in (("received", received), ("sent", sent)):
        if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
            raise ValueError(f"{name} must be a non-empty stream of 0 and 1")
    best = None
    for offset in range(-received.size + 1, sent.size):
        first = max(0, -offset)
        last = min(received.size, sent.size - offset)
        if last - first < min_bits:
            continue
        errors = int(np.count_nonzero(received[first:last] != sent[first + offset:last + offset]))
        if best is None or errors < best[0]:
            best = (errors, last - first, offset)
    if best is None:
        raise ValueError(f"fewer than {min_bits} received bits overlap the sent bits")
    return best


def slack(time, data, clock, threshold, after=0.0):
    """Worst setup and hold slack of a flop, from its data and clock pins.

    For every rising clock crossing after `after`, the setup slack is the time
    since the last data crossing and the hold slack the time to the next one.
    Returns (setup, hold), each the smallest over the edges; an edge with no
    data crossing on one side gives nothing on that side.
    """
    edges = crossings(time, clock, threshold, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        raise ValueError("no rising clock edge after the settling time")
    moves = crossings(time, data, threshold, "both")
    setups, holds = [], []
    for edge in edges:
        before = moves[moves <= edge]
        later = moves[moves > edge]
        if before.size and before[-1] > after:
            setups.append(edge - before[-1])
        if later.size:
            holds.append(later[0] - edge)
    setup = worst_value(setups, bad="low") if setups else np.inf
    hold = worst_value(holds, bad="low") if holds else np.inf
    return setup, hold


def tightest(slacks):
    """Least setup and least hold slack over flops, each with its flop.

    Takes {name: (setup, hold)} and returns ((setup, name), (hold, name)). Ties go to the
    name first in sort order.
    """
    names = sorted(slacks)
    setup = worst(names, key=lambda name: slacks[name][0], bad="low")
    hold = worst(names, key=lambda name: slacks[name][1], bad="low")
    return (slacks[setup][0], setup), (slacks[hold][1], hold)


def average(time, value, start, stop):
    """Mean of a waveform from `start` to `stop`, with the ends interpolated; a window not
    inside the run fails, so a run cut short can't pass."""
    time, value = check_wave(time, value)

    # the deck rounds its stop time, so a window ending there may pass the last point by a hair
    if time[-1] < stop <= time[-1] + 1e-9 * (time[-1] - time[0]):
        stop = time[-1]
    return energy(time, [value], start, stop) / (stop - start)


def slowest_edge(edges):
    """Longest rise or fall time over several results of edge_times."""
    return worst_value([duration for result in edges for direction in ("rise", "fall")
                        for duration in result[direction]], bad="high")


def skew(delays):
    """Spread of the buffer delays, the larger of rising and falling.

    Takes {"rise": [delay, ...], "fall": [delay, ...]}, one delay a buffer.
    """
    spreads = []
    for direction in ("rise", "fall"):
        values = np.asarray(delays[direction], dtype=float)
        if values.size < 2:
            raise ValueError(f"{direction} skew needs two buffers or more")
        spreads.append(np.ptp(values))
    return worst_value(spreads, bad="high")


def constraint(offsets, passed):
    """Smallest offset from which every larger offset passed (a setup or hold time).

    `offsets` are data-to-clock times in any order. Raises when the largest
    offset fails or none was given, since no constraint can be read then.
    """
    offsets = np.asarray(offsets, dtype=float)
    passed = np.asarray(passed, dtype=bool)
    if offsets.ndim != 1 or offsets.shape != passed.shape or offsets.size == 0:
        raise ValueError("offsets and results must be 1-D arrays of one length")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("offsets hold NaN or infinity")
    order = np.argsort(offsets)[::-1]
    if not passed[order[0]]:
        raise ValueError("the largest offset failed: sweep range too short")
    if passed.all():
        raise ValueError("every offset passed: sweep range too short")
    result = offsets[order[0]]
    for index in order:
        if not passed[index]:
            break
        result = offsets[index]
    return float(result)


def worst_constraint(times):
    """The longest of several setup or hold times (one a data level)."""
    return worst_value(times, bad="high")
