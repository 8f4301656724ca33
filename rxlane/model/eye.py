"""Eye at the slicer inputs from the pulse responses, with the two aggressors.

The victim sends PRBS7 from state 0x7F and each aggressor sends the same
period started L bits on and launched a fraction of a UI late. Every figure
is periodic in 127 bits, so a level is a circular sum over one period:

    v[n](t) = sum_m (b[m] - 1/2) p((n - m) UI + t)              victim ISI
    y[n](t) = sum_m (b[m] - 1/2) x((n - m) UI + t - offset UI)  one aggressor at lag 0
    level[n](t) = v[n](t) + y_left[n + L_left](t) + y_right[n + L_right](t)

with t the sampling instant after the launch of bit n and p, x the pulses of
rxlane.model.channel. At each instant the eye height is the lowest one less
the highest zero, and each level moves towards the threshold by the slicer's
kickback. The eye width is the span of sampling instants around the best one
over which the height stays above zero.
"""

import numpy as np

from rxlane import prbs
from rxlane.model.channel import check_pulses

UI = 800e-12
PERIOD = prbs.PERIOD
VICTIM_STATE = 0x7F
OFFSETS_UI = tuple(step / 8 for step in range(8))
SIDES = ("left", "right")


def victim_bits():
    return prbs.prbs7(PERIOD, VICTIM_STATE).astype(int)


def kickback_of(params):
    """Slicer kickback from the model parameters, 0 when they give none."""
    return float((params or {}).get("slicer", {}).get("kickback_v", 0.0) or 0.0)


def as_arrays(pulses):
    """The pulses checked once, with numpy arrays in place of lists."""
    dt, t0, arrays = check_pulses(pulses)
    return {"dt_s": dt, "t0_s": t0, "codes": arrays}


def code_pulses(pulses, code):
    """dt, t0 and the three pulses of one code, checked."""
    dt, t0, arrays = check_pulses(pulses)
    if str(code) not in arrays:
        raise ValueError(f"pulses hold no code {code}")
    return dt, t0, arrays[str(code)]


def check_pairing(pairing):
    if not isinstance(pairing, dict):
        raise ValueError("a pairing must be a dict")
    for side in SIDES:
        lag, offset = pairing.get(f"{side}_lag"), pairing.get(f"{side}_offset_ui")
        if isinstance(lag, bool) or not isinstance(lag, (int, np.integer)) \
                or not 0 <= lag < PERIOD:
            raise ValueError(f"{side}_lag must be a whole number 0 to {PERIOD - 1}, got {lag!r}")
        if isinstance(offset, bool) or not isinstance(offset, (int, float, np.floating)) \
                or not 0 <= offset < 1:
            raise ValueError(f"{side}_offset_ui must lie in [0, 1), got {offset!r}")
    return pairing


def periodic(wave, dt, t0, times, ui=UI):
    """A pulse repeated every 127 bits, at any times (linear between samples)."""
    span = PERIOD * ui
    if wave.size * dt > span:
        raise ValueError("a pulse longer than the 127-bit period would fold onto itself")
    axis = t0 + dt * np.arange(wave.size)
    folded = np.mod(np.asarray(times, dtype=float) - t0, span) + t0
    return np.interp(folded, axis, wave, left=0.0, right=0.0)


def response_levels(wave, dt, t0, t_samples, delay=0.0, bits=None, ui=UI):
    """Level at every bit of the period for each sampling instant: shape (instants, 127).

    The sum over the period is a circular convolution of the taps with the bits,
    taken by FFT.
    """
    t_samples = np.atleast_1d(np.asarray(t_samples, dtype=float))
    taps = periodic(wave, dt, t0, t_samples[:, None] + ui * np.arange(PERIOD)[None, :] - delay,
                    ui)
    signs = np.asarray(victim_bits() if bits is None else bits, dtype=float) - 0.5
    return np.fft.irfft(np.fft.rfft(taps, axis=1) * np.fft.rfft(signs), PERIOD, axis=1)


def levels(pulses, code, t_sample, pairing=None, ui=UI):
    """Sampled ISI and crosstalk at each of the 127 bits, sampled `t_sample` after
    each victim bit's launch. Returns the victim bits and the levels (volts)."""
    dt, t0, waves = code_pulses(pulses, code)
    bits = victim_bits()
    total = response_levels(waves["victim"], dt, t0, [t_sample], ui=ui)[0]
    if pairing is not None:
        check_pairing(pairing)
        for side in SIDES:
            own = response_levels(waves[side], dt, t0, [t_sample],
                                  delay=pairing[f"{side}_offset_ui"] * ui, ui=ui)[0]
            total = total + np.roll(own, -pairing[f"{side}_lag"])
    return bits, total


def waveform(pulses, code, times, pairing=None, ui=UI):
    """Differential voltage at eqp - eqn at any times after the victim's bit 0 launch."""
    dt, t0, waves = code_pulses(pulses, code)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    signs = victim_bits() - 0.5
    launches = ui * np.arange(PERIOD)
    total = periodic(waves["victim"], dt, t0, times[:, None] - launches[None, :], ui) @ signs
    if pairing is not None:
        check_pairing(pairing)
        for side in SIDES:
            aggressor = np.roll(signs, -pairing[f"{side}_lag"])
            delay = pairing[f"{side}_offset_ui"] * ui
            total += periodic(waves[side], dt, t0,
                              times[:, None] - launches[None, :] - delay, ui) @ aggressor
    return total


def height_at(pulses, code, t_sample, pairing=None, kickback_v=0.0, ui=UI):
    """Eye height (volts) of one pairing, or of the quiet victim, at one sampling instant."""
    bits, values = levels(pulses, code, t_sample, pairing, ui)
    ones = bits == 1
    return values[ones].min() - values[~ones].max() - 2 * kickback_v


def sampling_grid(pulses, code, ui=UI):
    """Sampling instants one UI either side of the victim's peak, on the pulse's own step."""
    dt, t0, waves = code_pulses(pulses, code)
    peak = t0 + dt * np.argmax(waves["victim"])
    count = int(round(ui / dt))
    return peak + dt * np.arange(-count, count + 1)


def opening(t_samples, heights, ui=UI):
    """Best instant, height there, and the width (UI) and centre of the span around it
    where the height stays above zero, edges interpolated."""
    t_samples = np.asarray(t_samples, dtype=float)
    heights = np.asarray(heights, dtype=float)
    best = int(np.argmax(heights))
    result = {"height_v": float(heights[best]), "t_best_s": float(t_samples[best]),
              "width_ui": 0.0, "t_centre_s": float(t_samples[best]),
              "t_left_s": float(t_samples[best]), "t_right_s": float(t_samples[best])}
    if heights[best] <= 0:
        return result

    left = best
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = best
    while right < heights.size - 1 and heights[right + 1] > 0:
        right += 1
    if left == 0 or right == heights.size - 1:
        raise ValueError("the eye stays open to the end of the sampling grid")

    def crossing(inside, outside):
        fraction = heights[inside] / (heights[inside] - heights[outside])
        return t_samples[inside] + fraction * (t_samples[outside] - t_samples[inside])

    start, stop = crossing(left, left - 1), crossing(right, right + 1)
    result.update(width_ui=float((stop - start) / ui), t_centre_s=float((start + stop) / 2),
                  t_left_s=float(start), t_right_s=float(stop))
    return result


def pairing_eye(pulses, code, pairing=None, kickback_v=0.0, ui=UI):
    """Eye of one pairing (or of the quiet victim with None), exactly over the period."""
    t_samples = sampling_grid(pulses, code, ui)
    dt, t0, waves = code_pulses(pulses, code)
    values = response_levels(waves["victim"], dt, t0, t_samples, ui=ui)
    if pairing is not None:
        check_pairing(pairing)
        for side in SIDES:
            own = response_levels(waves[side], dt, t0, t_samples,
                                  delay=pairing[f"{side}_offset_ui"] * ui, ui=ui)
            values = values + np.roll(own, -pairing[f"{side}_lag"], axis=1)
    ones = victim_bits() == 1
    heights = values[:, ones].min(axis=1) - values[:, ~ones].max(axis=1) - 2 * kickback_v
    result = opening(t_samples, heights, ui)
    result.update(t_samples=t_samples, heights=heights, pairing=pairing)
    return result


def sampled_height(result, centre_s, spread_s):
    """Least height within spread/2 either side of centre_s, as a dithering clock sees it."""
    t_samples = np.asarray(result["t_samples"], dtype=float)
    heights = np.asarray(result["heights"], dtype=float)
    if not spread_s >= 0 or not np.isfinite(centre_s):
        raise ValueError("need a finite centre and a spread of zero or more")
    if not t_samples[0] <= centre_s - spread_s / 2 or not centre_s + spread_s / 2 <= t_samples[-1]:
        raise ValueError("the sampled span leaves the eye's grid")
    inside = np.abs(t_samples - centre_s) <= spread_s / 2
    ends = np.interp([centre_s - spread_s / 2, centre_s + spread_s / 2], t_samples, heights)
    return float(min(np.min(heights[inside], initial=np.inf), ends.min()))


def quiet_eye(pulses, code, kickback_v=0.0, ui=UI):
    return pairing_eye(pulses, code, None, kickback_v, ui)


def worst_eye(pulses, code, kickback_v=0.0, ui=UI):
    """Worst eye with both aggressors, each combined with the victim independently.

    At each sampling instant the lowest one takes the victim's lowest one over
    the period plus, for each aggressor, its most negative level over every lag
    and offset; the highest zero likewise. A lag that puts an aggressor's worst
    bits on the victim's worst bit always exists, so each side of this bound is
    reached by one pairing. The pairings returned are those that reach it at the
    best instant (height) and at the eye's edges (width), each chosen as the one
    whose own exact eye is smallest.
    """
    pulses = as_arrays(pulses)
    t_samples = sampling_grid(pulses, code, ui)
    dt, t0, waves = code_pulses(pulses, code)
    ones = victim_bits() == 1
    victim = response_levels(waves["victim"], dt, t0, t_samples, ui=ui)
    low_one = victim[:, ones].min(axis=1)
    high_zero = victim[:, ~ones].max(axis=1)
    n_one = np.flatnonzero(ones)[np.argmin(victim[:, ones], axis=1)]
    n_zero = np.flatnonzero(~ones)[np.argmax(victim[:, ~ones], axis=1)]

    # each aggressor: worst level over offsets and lags
    worst = {}
    for side in SIDES:
        own = np.stack([response_levels(waves[side], dt, t0, t_samples, delay=offset * ui,
                                        ui=ui) for offset in OFFSETS_UI], axis=1)
        flat = own.reshape(t_samples.size, -1)
        low, high = np.argmin(flat, axis=1), np.argmax(flat, axis=1)
        worst[side] = {"low": flat[np.arange(t_samples.size), low],
                       "high": flat[np.arange(t_samples.size), high],
                       "low_at": np.unravel_index(low, own.shape[1:]),
                       "high_at": np.unravel_index(high, own.shape[1:])}
        low_one = low_one + worst[side]["low"]
        high_zero = high_zero + worst[side]["high"]
    heights = low_one - high_zero - 2 * kickback_v
    result = opening(t_samples, heights, ui)

    def pairing_for(index, towards):
        """Pairing that puts each aggressor's worst level on the victim's worst bit."""
        bit = n_one[index] if towards == "low" else n_zero[index]
        pairing = {}
        for side in SIDES:
            offset, n_aggressor = (worst[side][f"{towards}_at"][axis][index] for axis in (0, 1))
            pairing[f"{side}_lag"] = int((n_aggressor - bit) % PERIOD)
            pairing[f"{side}_offset_ui"] = OFFSETS_UI[int(offset)]
        return pairing

    def smallest(indices, key):
        candidates = [pairing_for(index, towards) for index in indices
                      for towards in ("low", "high")]
        eyes = [pairing_eye(pulses, code, pairing, kickback_v, ui) for pairing in candidates]
        chosen = min(range(len(eyes)), key=lambda item: (eyes[item][key], item))
        return candidates[chosen], eyes[chosen]

    best = int(np.argmax(heights))
    height_pairing, height_eye = smallest([best], "height_v")
    if result["width_ui"] > 0:
        edges = [int(np.searchsorted(t_samples, result[name])) + shift
                 for name, shift in (("t_left_s", 0), ("t_right_s", -1))]
    else:
        edges = [best]
    width_pairing, width_eye = smallest(edges, "width_ui")

    result.update(t_samples=t_samples, heights=heights,
                  height_pairing=height_pairing, width_pairing=width_pairing,
                  height_pairing_eye_v=height_eye["height_v"],
                  width_pairing_eye_ui=width_eye["width_ui"])
    return result


def code_eyes(pulses, kickback_v=0.0, ui=UI):
    """Quiet and worst eye of every code in the pulses, by code."""
    pulses = as_arrays(pulses)
    arrays = pulses["codes"]
    return {int(code): {"quiet": quiet_eye(pulses, code, kickback_v, ui),
                        "worst": worst_eye(pulses, code, kickback_v, ui)}
            for code in sorted(arrays, key=int)}


def best_code(eyes):
    """Code whose worst eye height is largest; the lower code wins a tie."""
    if not eyes:
        raise ValueError("no codes to choose from")
    return max(sorted(eyes), key=lambda code: eyes[code]["worst"]["height_v"])


def params_eyes(params, ui=None):
    """code_eyes from the model parameters, with their slicer kickback."""
    if "pulses" not in params:
        raise ValueError("the parameters hold no pulses")
    return code_eyes(params["pulses"], kickback_of(params), ui or params.get("ui_s", UI))
