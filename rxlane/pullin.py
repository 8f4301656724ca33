"""Where the recovered clock has pulled in to its lock point, from its sampling instants."""

import numpy as np

# as the model's pull-in figure
TOLERANCE_UI = 0.1
# tail that sets the lock point; a run whose clock phase follows a repeating pattern
# passes the pattern's whole period instead
SETTLED_INSTANTS = 64


def wrap(value):
    """Into (-0.5, 0.5]."""
    return -((-np.asarray(value, dtype=float) + 0.5) % 1.0 - 0.5)


def sampling_phase(instants, origin, ui):
    """Phase of each instant against the far end's bit grid, in UI, wrapped into (-0.5, 0.5].

    `origin` is the nominal sampling instant of bit 0, so phase 0 samples a bit at its
    nominal instant.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise ValueError("sampling instants must be a non-empty 1-D array of finite times")
    if not ui > 0:
        raise ValueError("the bit period must be positive")
    return wrap((instants - origin) / ui)


def pull_in(instants, origin, ui, tolerance=TOLERANCE_UI, settled=SETTLED_INSTANTS):
    """First sampling instant from which every later one stays within `tolerance` of the lock
    point, the centre of the band of phases that the last `settled` instants cover.

    The band's centre, not the median, is the reference: a settled clock that follows a
    repeating pattern sits longer at one side of its band, and the median leans there.
    Returns the bit that instant samples, its time, and the lock point in UI. Raises when
    the last instants themselves are not settled, since the run then shows no lock.
    """
    instants = np.sort(np.asarray(instants, dtype=float))
    if instants.size < 2 * settled:
        raise ValueError(f"need {2 * settled} sampling instants at least, got {instants.size}")
    phase = sampling_phase(instants, origin, ui)
    tail = phase[-settled:]
    # band taken about the tail's own mean direction, so a lock near +-0.5 UI does not split
    angle = np.angle(np.mean(np.exp(2j * np.pi * tail))) / (2 * np.pi)
    spread = wrap(tail - angle)
    lock = float(wrap(angle + 0.5 * (spread.min() + spread.max())))
    error = np.abs(wrap(phase - lock))
    outside = np.flatnonzero(error > tolerance)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if instants.size - first < settled:
        raise ValueError(f"the recovered clock is not settled: only the last "
                         f"{instants.size - first} instants lie within {tolerance} UI of "
                         f"the lock point")
    return {"bit": int(np.round((instants[first] - origin) / ui)),
            "time_s": float(instants[first]), "lock_ui": lock, "index": first}
