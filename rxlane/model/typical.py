"""Writes the logic bench's typical parameter set from a model bench run at tt_27C_1v80.

    python3 -m rxlane.model.typical RUN/params.json rtl/cocotb/typical_params.json
        [--sources-before DIGEST]

The pulses are resampled to 25 ps and rounded to 1 uV, which keeps the file small; the
logic bench needs the eye only to tell an open code from a closed one.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from rxlane import sources
from rxlane.model.lane import check_params

DT_S = 25e-12
DIGITS = 6
CORNER = "tt_27C_1v80"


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


def typical_set(params, root=sources.ROOT, sources_before=None):
    """The thinned set with the digest of its sources, which the logic bench checks.

    `sources_before` is the digest taken before the model run; SystemExit when a source
    changed while the model bench ran.
    """
    record = sources.record(root)
    if sources_before is not None and sources_before != record["digest"]:
        raise SystemExit(f"sources changed during the model run (digest {sources_before} "
                         f"before, {record['digest']} now); run it again")
    result = thin(params)
    check_params(result)
    header = {"generated_by": "python3 -m rxlane.model.typical from the model bench at "
                              f"{CORNER} (make typical-params); do not edit",
              "sources": record}
    return {**header, **{key: value for key, value in result.items() if key not in header}}


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rxlane.model.typical",
                                     description="the logic bench's typical parameter set")
    parser.add_argument("params", type=Path, help="params.json of a model bench run")
    parser.add_argument("output", type=Path, help="parameter set to write")
    parser.add_argument("--sources-before", metavar="DIGEST",
                        help="source digest taken before the model run")
    return parser.parse_args(argv)


def main(argv=None, root=sources.ROOT):
    options = arguments(argv)
    params = json.loads(options.params.read_text())
    if params.get("corner") != CORNER:
        raise SystemExit(f"{options.params} is from {params.get('corner')!r}, not {CORNER}")
    result = typical_set(params, root, options.sources_before)
    options.output.write_text(json.dumps(result, indent=None) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
