"""Threshold crossings of sampled waveforms."""

import numpy as np


def check_wave(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be 1-D arrays of one length, at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    return time, value


def crossings(time, value, level, direction):
    """Times where `value` crosses `level`, linearly interpolated.

    `direction` is "rise", "fall" or "both".
    """
    time, value = check_wave(time, value)
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be rise, fall or both, got {direction!r}")
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if direction == "rise":
        index = index[rising]
    elif direction == "fall":
        index = index[~rising]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, value, level):
    """Times where `value` rises through `level`."""
    return crossings(time, value, level, "rise")


def duty_pct(time, value, level, start):
    """Share of the time above `level` over the whole periods after `start`, in percent.

    The periods run from the first rising crossing after start to the last one; a wave with
    fewer than two rising crossings there raises.
    """
    time, value = check_wave(time, value)
    rises = crossings(time, value, level, "rise")
    rises = rises[rises > start]
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising crossings of {level:g} after {start:.4e} s, "
                         "need two for a whole period")
    falls = crossings(time, value, level, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise ValueError(f"{falls.size} falling crossings between {rises.size} rising ones")
    return 100.0 * float(np.sum(falls - rises[:-1])) / float(rises[-1] - rises[0])
