"""Interim typical model parameters: analytic pulses and figures typed from the datasheet.

Run from the repository root to rewrite model_params_interim.json beside this file. The pulses
are raised-cosine cursors (zero at every other whole UI), not a simulation of the channel.
"""

import json
from pathlib import Path

import numpy as np

UI = 800e-12
DT = UI / 128
PEAK_S = 2.0e-9
SPAN_S = PEAK_S + 14 * UI
BETA = 0.5


def nyquist(time):
    """Raised-cosine kernel: 1 at 0, 0 at every other whole UI."""
    x = time / UI
    value = np.sinc(x) * np.cos(np.pi * BETA * x)
    denominator = 1.0 - (2.0 * BETA * x) ** 2
    near = np.abs(denominator) < 1e-9
    limit = np.pi / 4 * np.sinc(1 / (2 * BETA))
    value = np.where(near, limit, value / np.where(near, 1, denominator))
    return np.where(np.abs(x) < 8, value, 0.0)


def cursors(code):
    """Pre-cursor, main and post-cursors for a CTLE code; code 4 equalises best."""
    return {-1: 0.060 - 0.010 * code, 0: 0.22 + 0.03 * code,
            1: 0.20 - 0.05 * code, 2: 0.08 - 0.02 * code, 3: 0.02 - 0.005 * code}


def pulses():
    time = np.arange(int(round(SPAN_S / DT))) * DT
    codes = {}
    for code in range(8):
        victim = sum(value * nyquist(time - PEAK_S - k * UI)
                     for k, value in cursors(code).items())

        # far-end crosstalk is close to the derivative of the victim's step response
        scale = 0.022 * (1.0 + 0.05 * code)
        left = scale * (nyquist(time - PEAK_S + UI / 2) - nyquist(time - PEAK_S - UI / 2))
        right = 0.9 * scale * (nyquist(time - PEAK_S + 0.4 * UI)
                               - nyquist(time - PEAK_S - 0.6 * UI))
        codes[str(code)] = {"victim": [round(v, 6) for v in victim],
                            "left": [round(v, 6) for v in left],
                            "right": [round(v, 6) for v in right]}
    return {"dt_s": DT, "t0_s": 0.0, "codes": codes}


def ring():
    """Band 0 fastest, band step 4.16 %, DAC step 0.273 %, 625 MHz at band 9, DAC 31."""
    points = [0, 16, 32, 48, 63]
    bands = {}
    for band in range(16):
        centre = 625e6 * 1.0416 ** (9 - band)
        bands[str(band)] = [round(centre * (1 + 0.00273 * (dac - 31)), 1) for dac in points]
    return {"dac_points": points, "bands": bands, "k_int_per_v": 0.025, "prop_step": 0.0113,
            "prop_up": 0.01148, "prop_down": 0.01112}


def params():
    return {
        "corner": "tt_27C_1v80",
        "vdd": 1.8,
        "ui_s": UI,
        "pulses": pulses(),
        "slicer": {"clk_to_q_s": 433e-12, "sensitivity_v": 0.5e-3, "offset_sigma_v": 4.3e-3,
                   "kickback_v": 3e-3},
        "pd": {"latency_clocks": 1.2},
        "cp": {"icp_up_a": 4.96e-6, "icp_dn_a": 5.05e-6},
        "integrator": {"c_int_f": 4e-12, "vref_mid_v": 0.9, "vref_hi_v": 1.1, "vref_lo_v": 0.7,
                       "v_min_v": 0.4, "v_max_v": 1.4},
        "ring": ring(),
    }


if __name__ == "__main__":
    path = Path(__file__).with_suffix(".json")
    path.write_text(json.dumps(params(), separators=(",", ":")) + "\n")
    print(f"wrote {path}")
