"""Phases of the four recovered clocks and their quadrature error."""

import numpy as np

from rxlane.wave import crossings
from rxlane.worst import worst

EDGES = ("rise", "fall")
PAIRS = ("0-90", "90-180", "180-270", "270-360")


def reference_edges(settle, periods):
    """Edges of each direction that phases_deg reads on the reference after the start."""
    if settle < 0 or periods < 1:
        raise ValueError("settle must be 0 or more and periods at least 1")
    return settle + periods + 1


def phases_deg(time, waves, level, start, settle, periods):
    """Mean phase of each wave after the first, in degrees, for rising and falling edges.

    The first wave is the reference. Its first `settle` periods after `start` are skipped and
    the next `periods` are averaged. Each wave k is read at its edge nearest k quarter periods
    after every reference edge of the same direction. Returns {edge: [phase, ...]} with the
    reference at 0, and the mean period under 'period'.
    """
    if len(waves) < 2:
        raise ValueError("need a reference and at least one more wave")
    needed = reference_edges(settle, periods)
    count = len(waves)
    found = {}
    period = None
    for edge in EDGES:
        references = crossings(time, waves[0], level, edge)
        references = references[references > start]
        if references.size < needed:
            raise ValueError(f"reference has {references.size} {edge} edges after the start, "
                             f"needs {needed}")
        references = references[settle:needed]
        spacing = np.diff(references)
        if edge == "rise":
            period = float(np.mean(spacing))
        phases = [0.0]
        for k, wave in enumerate(waves[1:], start=1):
            edges = crossings(time, wave, level, edge)
            if edges.size == 0:
                raise ValueError(f"wave {k} has no {edge} edge")
            delays = []
            for reference, local in zip(references[:-1], spacing):
                expected = reference + k * local / count
                nearest = edges[np.argmin(np.abs(edges - expected))]
                if abs(nearest - expected) > local / 2:
                    raise ValueError(f"wave {k} has no {edge} edge within half a period of "
                                     f"{expected:.4e}")
                delays.append((nearest - reference) / local * 360.0)
            phases.append(float(np.mean(delays)))
        found[edge] = phases
    found["period"] = period
    return found


def quadrature_error(phases):
    """Largest |step - 90| between neighbouring phases of four, over both edge directions.

    Takes the output of phases_deg and returns (error in degrees, edge, pair name).
    """
    errors = []
    for edge in EDGES:
        values = list(phases[edge])
        if len(values) != 4 or not all(np.isfinite(values)):
            raise ValueError(f"{edge} phases must be four finite numbers, got {values!r}")
        closed = values + [values[0] + 360.0]
        for pair, (first, second) in zip(PAIRS, zip(closed, closed[1:])):
            errors.append((abs(second - first - 90.0), edge, pair))
    return worst(errors, key=lambda error: error[0], bad="high")


def worst_band(errors):
    """The band with the largest quadrature error.

    Takes {band: (error, edge, pair)} from quadrature_error and returns (error, band, edge,
    pair).
    """
    band = worst(errors, key=lambda band: errors[band][0], bad="high")
    error, edge, pair = errors[band]
    return error, band, edge, pair


def edges_after(time, wave, level, start):
    """Crossings of level in either direction after start."""
    return int(np.count_nonzero(crossings(time, wave, level, "both") > start))
