"""Peak-to-peak phase of the recovered clock against an ideal data clock."""

import numpy as np

from rxlane.wave import rising_edges  # noqa: F401

UI = 800e-12


def clock_phase(edge_times, bit_period=UI):
    """Phase of each rising edge, t_k - k*T with T two bit periods, less its mean.

    We do not remove a linear trend: a frequency offset is real phase wander
    against the data, so it stays in the figure.
    """
    edges = np.asarray(edge_times, dtype=float)
    if edges.ndim != 1 or edges.size < 4:
        raise ValueError("need four rising edges at least")
    if not np.all(np.isfinite(edges)):
        raise ValueError("edge times must be finite")
    if not bit_period > 0:
        raise ValueError("bit period must be positive")
    period = 2 * bit_period
    gaps = np.diff(edges)
    if np.any(gaps < 0.5 * period) or np.any(gaps > 1.5 * period):
        worst = gaps[np.argmax(np.abs(gaps - period))]
        raise ValueError(f"an edge interval of {worst * 1e12:.0f} ps is no clock period "
                         f"of {period * 1e12:.0f} ps (missing or extra edge)")
    phase = edges - np.arange(edges.size) * period
    return phase - phase.mean()


def dither_uipp(edge_times, bit_period=UI, start=None, stop=None):
    """Peak-to-peak phase in UI of the rising edges between `start` and `stop`."""
    edges = np.asarray(edge_times, dtype=float)
    if edges.ndim != 1:
        raise ValueError("edge times must be a 1-D array")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    phase = clock_phase(edges, bit_period)
    return float((phase.max() - phase.min()) / bit_period)
