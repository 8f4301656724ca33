"""The worst of several runs, codes or samples, for a figure with a lower or an upper limit."""

import math
import numbers


def worst(items, key=None, bad="low"):
    """The item whose figure is worst: the lowest for bad="low", the highest for bad="high".

    `key` takes an item to its figure (default: the item itself). A figure that is not a
    finite number raises, so a garbled run can never read as the best or the worst.
    Ties go to the first item.
    """
    if bad not in ("low", "high"):
        raise ValueError(f"bad must be 'low' or 'high', got {bad!r}")
    items = list(items)
    if not items:
        raise ValueError("nothing to pick the worst of")
    figure = key or (lambda item: item)
    chosen, chosen_value = None, None
    for item in items:
        value = figure(item)
        if isinstance(value, bool) or not isinstance(value, numbers.Real) \
                or not math.isfinite(value):
            raise ValueError(f"not a finite figure: {value!r}")
        if chosen_value is None or (value < chosen_value if bad == "low"
                                    else value > chosen_value):
            chosen, chosen_value = item, value
    return chosen


def worst_value(values, bad="low"):
    """The worst figure itself."""
    return worst(values, bad=bad)


def largest_magnitude(values):
    """The figure farthest from zero, with its sign (an offset or an error either way)."""
    return worst(values, key=abs, bad="high")
