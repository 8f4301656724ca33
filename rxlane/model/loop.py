"""Loop figures of the model: settled v_int, dither, sampling offset and pull-in."""

import numpy as np

from rxlane.model import lane
from rxlane.model.lane import LaneModel

SETTLE_CYCLES = 20000
WINDOW_CYCLES = 8192
PULL_IN_TOLERANCE_UI = 0.1
GATE_S = 128 * 32e-9
TARGET_COUNT = 640
SEARCH_BITS = (8, 4, 2, 1)


def count(params, band, dac, gate_s=GATE_S):
    """clk_word cycles in the acquisition gate: 640 at 625 MHz."""
    return int(lane.ring_table(params, band, dac) / 4 * gate_s)


def search_band(mid_of, target=TARGET_COUNT, gate_s=GATE_S):
    """Band the acquisition keeps: a bit stays while the count at that band's mid-DAC
    frequency, mid_of(band), is still above the target (a higher band is slower).

    The search ends at the slowest band read above the target, and the last band it read
    at or below the target is always the next one up, so the two straddle the target; the
    one whose count lies nearer the target is kept, the faster on a tie. When no band reads
    above the target, band 0 is counted as well. mid_of is asked only for the bands the
    logic reads, one after the other.
    """
    def count_of(band):
        return int(mid_of(band) / 4 * gate_s)

    band = 0
    fast = slow = None
    for bit in SEARCH_BITS:
        count = count_of(band | bit)
        if count > target:
            band |= bit
            fast = count - target
        else:
            slow = target - count
    if fast is None:
        count = count_of(0)
        if count > target:
            fast = count - target
        else:
            slow = target - count
    if fast is not None and slow is not None and slow < fast:
        band += 1
    return band


def acquire_codes(params, target=TARGET_COUNT):
    """Band and DAC as the logic's frequency acquisition leaves them.

    The band search runs at DAC 32 and keeps the nearer of the bands on either side of the
    target (search_band), then DAC bits are kept while the count is below the target; the
    kept DAC and the next one up are measured and the nearer kept.
    """
    band = search_band(lambda band: lane.ring_table(params, band, 32), target)
    dac = 0
    for bit in (32, 16, 8, 4, 2, 1):
        if count(params, band, dac | bit) < target:
            dac |= bit
    if dac < 63 and abs(count(params, band, dac + 1) - target) < abs(
            count(params, band, dac) - target):
        dac += 1
    return band, dac


def folded_eye(params, code, pairing=None, aggressors=True, points=256):
    """Eye of the periodic slicer waveform at one pairing, every phase of the UI.

    Each sample is classed by the bit whose pulse peak is nearest, so a wrong decision
    closes the eye. Returns the phase grid (UI of the far end, same origin as the model's
    trace), the opening at each phase, the centre and the left and right edges in UI.
    """
    ui = params["ui_s"]
    pulses = params["pulses"]
    victim = np.asarray(pulses["codes"][str(code)]["victim"], dtype=float)
    peak_ui = (pulses["t0_s"] + np.argmax(victim) * pulses["dt_s"]) / ui
    wave = lane.slicer_wave(params, code, pairing, aggressors)
    bits = lane.victim_bits().astype(bool)

    phases = peak_ui - 1.0 + np.arange(2 * points + 1) / points
    openings = np.empty(phases.size)
    for index, phase in enumerate(phases):
        times = (np.arange(lane.PERIOD) + phase) * ui
        volts = lane.sample_wave(wave, pulses["t0_s"], ui, times)
        openings[index] = volts[bits].min() - volts[~bits].max()

    best = int(np.argmax(openings[points // 2:points + points // 2])) + points // 2
    if openings[best] <= 0:
        return {"phases": phases, "openings": openings, "height_v": float(openings[best]),
                "centre_ui": float(phases[best]), "left_ui": float(phases[best]),
                "right_ui": float(phases[best]), "width_ui": 0.0}
    shut = np.flatnonzero(openings <= 0)
    before, after = shut[shut < best], shut[shut > best]
    step = 1.0 / points
    left = phases[before[-1]] + step * openings[before[-1]] / (
        openings[before[-1]] - openings[before[-1] + 1]) if before.size else phases[0]
    right = phases[after[0] - 1] + step * openings[after[0] - 1] / (
        openings[after[0] - 1] - openings[after[0]]) if after.size else phases[-1]
    return {"phases": phases, "openings": openings, "height_v": float(openings[best]),
            "centre_ui": float(0.5 * (left + right)), "left_ui": float(left),
            "right_ui": float(right), "width_ui": float(right - left)}


def wrap(value):
    """Into (-0.5, 0.5] UI."""
    return -((-np.asarray(value) + 0.5) % 1.0 - 0.5)


def locked_model(params, band, dac, code, ppm, pairing=None, seed=1, v_int=None):
    model = LaneModel(params, ppm=ppm, pairing=pairing, seed=seed)
    model.set_codes(band, dac, code)
    model.set_control(True, False, True)
    if v_int is not None:
        model.v_int = v_int
    return model


def traced(model, cycles):
    model.trace = {"seconds": [], "ui": [], "v_int": [], "period": []}
    model.run(cycles)
    trace = {key: np.array(values) for key, values in model.trace.items()}
    model.trace = None
    return trace


def clock_phase(trace_ui):
    """Phase of each data sample against the far end's bit grid, unwrapped, in UI."""
    phase = trace_ui - np.arange(trace_ui.size)
    return phase - np.round(phase[0])


def settle(params, band, dac, code, ppm, pairing=None, seed=1, cycles=SETTLE_CYCLES,
           window=WINDOW_CYCLES):
    """Run the loop from v_int at vref_mid and read it over the last `window` cycles.

    Dither is the peak-to-peak phase of the data samples over the window, without the
    random jitter (which the model adds to the sampling instant only). The sampling phase
    is their median, in the far end's UI with the model's origin.
    """
    model = locked_model(params, band, dac, code, ppm, pairing, seed)
    trace = traced(model, cycles)
    tail = slice(-2 * window, None)
    phase = clock_phase(trace["ui"])[tail]
    v_int = trace["v_int"][tail]
    integrator = params["integrator"]
    return {
        "v_int": float(np.mean(v_int)),
        "v_int_pp": float(np.ptp(v_int)),
        "dither_uipp": float(np.ptp(phase)),
        "dither_256_uipp": float(max(np.ptp(phase[start:start + 256])
                                     for start in range(0, phase.size - 255, 128))),
        "sample_phase_ui": float(np.median(phase) % 1.0),
        "pinned": bool(np.any(v_int <= integrator["v_min_v"] + 1e-6)
                       or np.any(v_int >= integrator["v_max_v"] - 1e-6)),
        "model": model,
    }


def sample_offset(settled_phase, eye):
    """Sampling instant minus the eye centre, in UI (positive: samples late)."""
    return float(wrap(settled_phase - eye["centre_ui"]))


def pull_in(params, band, dac, code, ppm, v_int, settled_phase, pairing=None, seed=1,
            starts=np.linspace(-0.5, 0.5, 11), cycles=400, tolerance=PULL_IN_TOLERANCE_UI):
    """Bits before the sampling phase first comes within `tolerance` of its settled value,
    for each start phase (UI from the settled phase).

    The integrator is preset to its settled voltage, as the transistor lane does. A start
    of exactly half a UI puts the edge slicers in the eye's centre, where the detector
    has no preferred direction, so the loop leaves it by random walk first.
    """
    ui = params["ui_s"]
    bits = {}
    for start in starts:
        model = locked_model(params, band, dac, code, ppm, pairing, seed, v_int)
        rate = (1 + ppm * 1e-6) / ui
        quarter = 0.25 / (lane.ring_table(params, band, dac)
                          * (1 + model.k_int * (v_int - model.vref_mid)))
        first = settled_phase + start + params["pulses"]["t0_s"] / ui - 2 * quarter * rate
        model.time = (first + np.ceil(-first)) / rate
        phase = clock_phase(traced(model, cycles)["ui"])
        error = np.abs(wrap(phase - settled_phase))
        inside = np.flatnonzero(error <= tolerance)
        if not inside.size:
            raise RuntimeError(f"no pull-in from {start:+.2f} UI within {2 * cycles} bits")
        bits[round(float(start), 3)] = int(inside[0])
    return bits


def settled_v_int_estimate(params, band, dac, ppm):
    """Where the integral path must settle: ring at half the far end's bit rate."""
    ring = params["ring"]
    target = 0.5 * (1 + ppm * 1e-6) / params["ui_s"]
    return params["integrator"]["vref_mid_v"] + (
        target / lane.ring_table(params, band, dac) - 1) / ring["k_int_per_v"]
