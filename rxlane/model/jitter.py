"""Jitter tolerance estimate and dual-Dirac bathtub of the model."""

import numpy as np
from scipy.optimize import brentq
from scipy.special import erfc
from scipy.stats import norm

from rxlane.model import loop

BER = 1e-12
RJ_RMS_S = 5e-12
SJ_HZ = 1e6
TRANSITION_DENSITY = 0.5
SJ_AMPLITUDES_UIPP = (0.1, 0.35, 1.0, 2.0, 4.0, 8.0)


def q_function(x):
    return 0.5 * erfc(np.asarray(x, dtype=float) / np.sqrt(2.0))


def q_inverse(probability):
    if not 0 < probability < 0.5:
        raise ValueError(f"probability must lie in (0, 0.5), got {probability!r}")
    return float(norm.isf(probability))


def bathtub(offsets_ui, left_ui, right_ui, sigma_ui, dither_uipp=0.0,
            density=TRANSITION_DENSITY):
    """Error rate across the UI: dual-Dirac edges at left and right, Gaussian tails.

    The dither is a further pair of Diracs, so it moves each edge inwards by half of it.
    """
    if not sigma_ui > 0:
        raise ValueError("sigma must be positive")
    if not right_ui > left_ui:
        raise ValueError("the right edge must lie right of the left edge")
    if dither_uipp < 0:
        raise ValueError("dither must not be negative")
    left = left_ui + 0.5 * dither_uipp
    right = right_ui - 0.5 * dither_uipp
    offsets = np.asarray(offsets_ui, dtype=float)
    return density * (q_function((offsets - left) / sigma_ui)
                      + q_function((right - offsets) / sigma_ui))


def opening(left_ui, right_ui, sigma_ui, dither_uipp=0.0, ber=BER, density=TRANSITION_DENSITY):
    """Width of the bathtub at `ber`, with its two ends; zero width when it never gets there."""
    def excess(offset):
        rate = bathtub(offset, left_ui, right_ui, sigma_ui, dither_uipp, density)
        return np.log(max(float(rate), 1e-300)) - np.log(ber)

    middle = 0.5 * (left_ui + right_ui)
    if excess(middle) >= 0:
        return {"width_ui": 0.0, "left_ui": middle, "right_ui": middle}
    reach = 20 * sigma_ui + right_ui - left_ui
    low = brentq(excess, middle - reach, middle)
    high = brentq(excess, middle, middle + reach)
    return {"width_ui": float(high - low), "left_ui": float(low), "right_ui": float(high)}


def tracking_error(params, band, dac, code, ppm, pairing, amplitude_uipp, settled_phase,
                   seed=1, sj_hz=SJ_HZ, rj_s=RJ_RMS_S, periods=3):
    """Sampling instant against the moving data, in UI, over `periods` SJ periods after one
    period of settling. Zero is the settled sampling phase without SJ."""
    ui = params["ui_s"]
    cycles = int(np.ceil((periods + 1) / sj_hz / (2 * ui)))
    model = loop.locked_model(params, band, dac, code, ppm, pairing, seed)
    model.sj_uipp, model.sj_hz, model.rj_s = amplitude_uipp, sj_hz, rj_s
    trace = loop.traced(model, cycles)
    moved = 0.5 * amplitude_uipp * np.sin(2 * np.pi * sj_hz * trace["seconds"])
    error = loop.wrap(loop.clock_phase(trace["ui"]) - moved - settled_phase)
    return error[trace["ui"].size // (periods + 1):]


def tolerance(params, band, dac, code, ppm, pairing, eye, settled_phase, seed=1,
              amplitudes=SJ_AMPLITUDES_UIPP, sj_hz=SJ_HZ, rj_s=RJ_RMS_S, ber=BER, refine=3,
              log=None):
    """Largest SJ amplitude whose margin stays positive on both sides of the sampling point.

    The margin on each side is the distance from the settled sampling phase to the eye's
    deterministic edge, less the largest tracking error toward that edge (dither included),
    less Q(ber) times the random jitter. The amplitudes are tried in rising order, and the
    step from the last pass to the first failure is halved `refine` times.
    """
    ui = params["ui_s"]
    tail = q_inverse(ber) * rj_s / ui
    offset = loop.sample_offset(settled_phase, eye)
    room_left = 0.5 * eye["width_ui"] + offset
    room_right = 0.5 * eye["width_ui"] - offset
    rows = []

    def margin(amplitude):
        error = tracking_error(params, band, dac, code, ppm, pairing, amplitude, settled_phase,
                               seed, sj_hz, rj_s)
        left = room_left + min(0.0, error.min()) - tail
        right = room_right - max(0.0, error.max()) - tail
        rows.append((amplitude, float(error.min()), float(error.max()), left, right))
        if log:
            log(f"jtol: SJ {amplitude:.3f} UIpp at {sj_hz / 1e6:g} MHz: tracking error "
                f"{error.min():+.3f} to {error.max():+.3f} UI, margin left {left:+.3f} UI, "
                f"right {right:+.3f} UI")
        return min(left, right)

    passed, failed = 0.0, None
    for amplitude in sorted(amplitudes):
        if margin(amplitude) < 0:
            failed = amplitude
            break
        passed = amplitude
    if failed is not None and passed > 0:
        for _ in range(refine):
            middle = 0.5 * (passed + failed)
            if margin(middle) < 0:
                failed = middle
            else:
                passed = middle
    return {"jtol_uipp": passed, "rows": rows, "tail_ui": tail, "capped": failed is None,
            "room_left_ui": room_left, "room_right_ui": room_right}


def plot_bathtub(path, left_ui, right_ui, sigma_ui, dither_uipp, ber=BER, title=None,
                 sample_ui=None):
    """Small PNG of the bathtub against the eye centre, with the sampling instant if given."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    centre = 0.5 * (left_ui + right_ui)
    offsets = np.linspace(left_ui - 0.1, right_ui + 0.1, 400)
    rates = bathtub(offsets, left_ui, right_ui, sigma_ui, dither_uipp)
    figure, plot = plt.subplots(figsize=(4.5, 3.0), dpi=90)
    plot.semilogy(offsets - centre, np.clip(rates, 1e-18, 1), color="tab:blue")
    plot.axhline(ber, color="tab:red", linewidth=0.8, linestyle=":")
    if sample_ui is not None:
        plot.axvline(float(loop.wrap(sample_ui - centre)), color="black", linewidth=0.8,
                     linestyle="--")
    plot.set_ylim(1e-18, 1)
    plot.set_xlabel("sampling instant from the eye centre (UI)")
    plot.set_ylabel("bit error rate")
    if title:
        plot.set_title(title, fontsize=9)
    plot.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return path
