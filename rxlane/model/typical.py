"""Writes the logic bench's typical parameter set from a model bench run at tt_27C_1v80.

    python3 -m rxlane.model.typical RUN/params.json rtl/cocotb/typical_params.json

The pulses are resampled to 25 ps and rounded to 1 uV, which keeps the file small; the
logic bench needs the eye only to tell an open code from a closed one.
"""

import json
import sys
from pathlib import Path

import numpy as np

from rxlane.model.lane import check_params

DT_S = 25e-12
DIGITS = 6


def thin(params, dt=DT_S):
    """A copy of the parameters with every pulse resampled to dt."""
    result = json.loads(json.dumps(params))
    pulses = result["pulses"]
    step = pulses["dt_s"]
    for code in pulses["codes"].values():
        for name, wave in code.items():
            wave = np.asarray(wave, dtype=float)
            time = np.arange(wave.size) * step
            grid = np.arange(0.0, time[-1] + step / 2, dt)
            code[name] = [round(float(value), DIGITS) for value in np.interp(grid, time, wave)]
    pulses["dt_s"] = dt
    return result


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m rxlane.model.typical PARAMS_JSON OUTPUT_JSON")
    source, target = Path(argv[1]), Path(argv[2])
    params = json.loads(source.read_text())
    if params.get("corner") != "tt_27C_1v80":
        raise SystemExit(f"{source} is from {params.get('corner')!r}, not tt_27C_1v80")
    result = thin(params)
    check_params(result)
    result = {"generated_by": "python3 -m rxlane.model.typical from the model bench at "
                              "tt_27C_1v80 (make typical-params); do not edit", **result}
    target.write_text(json.dumps(result, indent=None) + "\n")


if __name__ == "__main__":
    main(sys.argv)
