#!/usr/bin/env python3
"""C training code on the lane model and on rx_logic around it, at one corner."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# one thread a bench, numpy's BLAS included
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

from rxlane import spice, training  # noqa: E402
from rxlane.bench import Log, environment, print_cpu  # noqa: E402
from rxlane.logicsim import LogicSimError  # noqa: E402
from rxlane.model import corner, eye  # noqa: E402
from rxlane.model.corner import cpu_seconds  # noqa: E402

PPM = 1000.0
SEED = 1


def corner_params(env, log):
    """Model parameters from this corner's block simulations and the channel's .ac run."""
    return corner.measure(env["header"], env["netlist"], env["workdir"], env["vdd"],
                          env["corner"], log)


def worst_pairings(params, log):
    """Each code's worst aggressor pairing for eye height on the model, and the best code.

    The worst eye combines each aggressor with the victim independently, so no single
    pairing need close it that far; the log gives the eye of the pairing that is run.
    """
    eyes, pairings = corner.worst_pairings(params, log)
    best = eye.best_code(eyes)
    log(f"best worst-case eye at code {best}")
    return {code: value["height"] for code, value in pairings.items()}, best


def describe(name, result, log):
    span = result["range"]
    log(f"{name}: {result['status']}, ctle {result['ctle']}, passing range "
        f"{'none' if span is None else f'{span[0]} to {span[1]}'}, band {result['band']}, "
        f"acquired dac {result['acq_dac']}, dac {result['dac']}, v_int {result['v_int']:.3f} V, "
        f"{result['time_s'] * 1e6:.0f} us simulated")
    for entry in result["per_code"]:
        counted = (f"{entry['errors']} errors in {entry['bits']} bits" if entry["locked"]
                   else "no relock")
        volts = "" if entry["v_int"] is None else f", v_int {entry['v_int']:.3f} V"
        log(f"  code {entry['code']}: {counted}{volts}")


def run_training(params, pairings, workdir, log):
    """Training both ways; figures to print and whether both ended well."""
    start = cpu_seconds()
    library = training.build()
    model = training.train_on_model(params, pairings, PPM, SEED, library)
    describe("model", model, log)
    rtl = training.train_on_rtl(params, pairings, workdir / "rtl", PPM, SEED, library)
    describe("rtl", rtl, log)
    used = cpu_seconds() - start
    training.plot_trace({"model": model, "rtl": rtl}, workdir / "training.png",
                        title=f"CTLE training, {params.get('corner', '')}")

    mismatches = training.code_mismatches(model, rtl)
    figures = {
        "code_model": model["ctle"],
        "code_rtl": rtl["ctle"],
        "code_mismatches": mismatches,
        "band_model": model["band"],
        "band_rtl": rtl["band"],
        "dac_model": model["acq_dac"],
        "dac_rtl": rtl["acq_dac"],
        "status_model": training.STATUS_NAMES.index(model["status"]),
        "status_rtl": training.STATUS_NAMES.index(rtl["status"]),
        "v_int_model": model["v_int"],
        "v_int_rtl": rtl["v_int"],
        "training_cpu_s": used,
    }
    for name, result in (("model", model), ("rtl", rtl)):
        for entry in result["per_code"]:
            figures[f"errors_{name}_{entry['code']}"] = \
                entry["errors"] if entry["locked"] else -1
    return figures, model["status"] == "ok" and rtl["status"] == "ok"


def main():
    env = environment("training")
    log = Log(env["workdir"] / "training.log")
    log(f"corner {env['corner']}, vdd {env['vdd']} V; far end {PPM:+.0f} ppm, seed {SEED}")
    params = corner_params(env, log)
    pairings, best = worst_pairings(params, log)
    figures, ended_well = run_training(params, pairings, env["workdir"], log)
    figures["code_best_eye"] = best
    figures["cpu_s"] = cpu_seconds()
    log(f"CPU {figures['cpu_s']:.0f} s, of which training {figures['training_cpu_s']:.0f} s")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if not ended_well:
        print("training: the training code did not end with a code both ways", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
        print_cpu()
    except (spice.SimulationError, training.TrainingError, LogicSimError, ValueError,
            RuntimeError, OSError, KeyError) as error:
        print(f"training: {error}", file=sys.stderr)
        sys.exit(1)
