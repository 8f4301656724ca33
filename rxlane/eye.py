"""Eye height and width of a differential waveform folded on its sampling instants."""

import numpy as np

from rxlane.wave import check_wave

UI = 800e-12


def eye_opening(time, volts, sampling_times, bits=None, ui=UI, step=1e-12, min_samples=8):
    """Eye height (mV) and width (UI) of `volts` folded on `sampling_times`.

    `sampling_times` are the instants where the slicers decide (for a half-rate
    lane, the rising edges of both data clocks merged). Each sample is a one or
    a zero by `bits` (the sent bits aligned with the instants) or, without them,
    by the sign of the waveform at the instant, as the slicer decides. At an
    offset tau from the instants the opening is the lowest one minus the highest
    zero. The height is the opening at tau = 0, and the width is the span of tau
    around 0 over which the opening stays above zero, found on a `step` grid
    within one UI either side and interpolated to the zero crossings.

    The returned dict also holds the folded traces and the inner envelope for
    plot_eye.
    """
    time, volts = check_wave(time, volts)
    instants = np.asarray(sampling_times, dtype=float)
    if instants.ndim != 1 or not np.all(np.isfinite(instants)):
        raise ValueError("sampling times must be a 1-D array of finite values")
    if not ui > 0 or not 0 < step <= ui / 10:
        raise ValueError("need ui > 0 and 0 < step <= ui/10")

    inside = (instants - ui >= time[0]) & (instants + ui <= time[-1])
    if bits is not None:
        bits = np.asarray(bits)
        if bits.shape != instants.shape:
            raise ValueError("bits must give one bit for every sampling time")
        if not np.all((bits == 0) | (bits == 1)):
            raise ValueError("bits must be 0 or 1")
        bits = bits[inside].astype(bool)
    instants = instants[inside]
    if instants.size < min_samples:
        raise ValueError(f"only {instants.size} sampling times lie a UI inside the "
                         f"waveform, need {min_samples}")

    count = int(round(ui / step))
    offsets = np.arange(-count, count + 1) * step
    traces = np.interp(instants[:, None] + offsets[None, :], time, volts)
    centre = count
    ones = bits if bits is not None else traces[:, centre] > 0
    if ones.all() or not ones.any():
        raise ValueError("the samples must hold both ones and zeros")

    upper = traces[ones].min(axis=0)
    lower = traces[~ones].max(axis=0)
    opening = upper - lower
    height = opening[centre]

    if height <= 0:
        left = right = 0.0
    else:
        shut = np.nonzero(opening <= 0)[0]
        before = shut[shut < centre]
        after = shut[shut > centre]
        if before.size == 0 or after.size == 0:
            raise ValueError("the eye does not close within one UI of the sampling "
                             "instant; the data needs transitions")
        low, high = before[-1], after[0]
        left = offsets[low] + step * opening[low] / (opening[low] - opening[low + 1])
        right = offsets[high - 1] + step * opening[high - 1] / (
            opening[high - 1] - opening[high])

    return {
        "height_mv": float(height * 1e3),
        "width_ui": float((right - left) / ui),
        "left_s": float(left),
        "right_s": float(right),
        "samples": int(instants.size),
        "worst_one": int(np.flatnonzero(ones)[np.argmin(traces[ones, centre])]),
        "worst_zero": int(np.flatnonzero(~ones)[np.argmax(traces[~ones, centre])]),
        "offsets_s": offsets,
        "traces_v": traces,
        "ones": ones,
        "upper_v": upper,
        "lower_v": lower,
        "ui": ui,
    }


def plot_eye(eye, path, title=None):
    """Small PNG of the folded eye with its inner envelope and measured opening."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    for key in ("offsets_s", "traces_v", "upper_v", "lower_v", "ui", "height_mv",
                "width_ui", "left_s", "right_s"):
        if key not in eye:
            raise ValueError(f"eye result lacks {key}")
    scale = 1.0 / eye["ui"]
    axis = eye["offsets_s"] * scale
    figure, plot = plt.subplots(figsize=(5, 3.5), dpi=100)
    plot.plot(axis, eye["traces_v"].T * 1e3, color="tab:blue", linewidth=0.4, alpha=0.3)
    plot.plot(axis, eye["upper_v"] * 1e3, color="tab:red", linewidth=1.2)
    plot.plot(axis, eye["lower_v"] * 1e3, color="tab:red", linewidth=1.2)
    plot.axvline(0.0, color="black", linewidth=0.8, linestyle=":")
    if eye["width_ui"] > 0:
        plot.axvspan(eye["left_s"] * scale, eye["right_s"] * scale, color="tab:green",
                     alpha=0.15)
    plot.set_xlabel("time from sampling instant (UI)")
    plot.set_ylabel("differential (mV)")
    plot.set_title(title or f"eye {eye['height_mv']:.0f} mV, {eye['width_ui']:.2f} UI",
                   fontsize=9)
    plot.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

    # a palette keeps the many thin traces under 100 kB
    from PIL import Image
    with Image.open(path) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    return path
