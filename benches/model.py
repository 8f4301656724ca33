#!/usr/bin/env python3
"""Model bench: block simulations at the corner, then the model's eye and loop figures."""

import argparse
import json
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# one thread a bench, numpy's BLAS included
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

from rxlane.bench import print_cpu  # noqa: E402
from rxlane.model import eye, jitter, lane, loop  # noqa: E402
from rxlane.worst import largest_magnitude, worst_value  # noqa: E402
from rxlane.worst import worst as worst_item  # noqa: E402

PPMS = (-1000.0, 0.0, +1000.0)
SEED = 1


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    folder = options.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work"
                                 / "model")
    folder.mkdir(parents=True, exist_ok=True)
    options.out = folder.resolve()
    return options


def corner_params(workdir):
    """The model's parameters from block and channel simulations at this corner."""
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not set")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    header.read_text()
    netlist.read_text()
    corner = os.environ["SIGNOFF_CORNER"]
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None

    from rxlane.model import corner as model_corner
    params = model_corner.measure(header, netlist, workdir, vdd, corner, log=lambda text: None)
    params.setdefault("corner", corner)
    params.setdefault("vdd", vdd)
    return params


def eye_figures(params, log):
    """Quiet and worst eye of every code, and the best code."""
    kickback = params["slicer"]["kickback_v"]
    eyes = eye.code_eyes(params["pulses"], kickback, params["ui_s"])
    for code, pair in eyes.items():
        worst, quiet = pair["worst"], pair["quiet"]
        print(f"eye_height_mv_c{code} = {worst['height_v'] * 1e3:.1f}")
        print(f"eye_width_ui_c{code} = {worst['width_ui']:.3f}")
        print(f"quiet_eye_height_mv_c{code} = {quiet['height_v'] * 1e3:.1f}")
        log(f"code {code}: worst height at {describe(worst['height_pairing'])}, "
            f"worst width at {describe(worst['width_pairing'])}")
    best = eye.best_code(eyes)
    print(f"best_code = {best}")
    for kind in ("height", "width"):
        for key, value in eyes[best]["worst"][f"{kind}_pairing"].items():
            print(f"{kind}_{key}_best = {value:g}")
    return eyes, best


def describe(pairing):
    return (f"left lag {pairing['left_lag']} at {pairing['left_offset_ui']:.3f} UI, "
            f"right lag {pairing['right_lag']} at {pairing['right_offset_ui']:.3f} UI")


def edges_ui(result, ui):
    return {"left_ui": result["t_left_s"] / ui, "right_ui": result["t_right_s"] / ui,
            "centre_ui": result["t_centre_s"] / ui, "width_ui": result["width_ui"]}


def worst_dither(settled):
    """Largest peak-to-peak dither over the ppm runs."""
    return worst_value([result["dither_uipp"] for result in settled.values()], bad="high")


def worst_sample_offset(offsets):
    """Sampling offset farthest from the eye centre, either side."""
    return largest_magnitude(offsets)


def worst_pull_in(pulls):
    """Most bits to pull in, over every ppm and start phase."""
    return worst_value([count for bits in pulls.values() for count in bits.values()], bad="high")


def worst_tolerance(tolerances):
    """The ppm run with the least jitter tolerance."""
    return worst_item(tolerances.values(), key=lambda result: result["jtol_uipp"], bad="low")


def worst_lock_time(times):
    """Longest lock time over the ppm runs."""
    return worst_value(times, bad="high")


def loop_figures(params, eyes, code, folder, log):
    """Settling, dither, sampling offset, pull-in, jitter tolerance and bathtub at one code."""
    ui = params["ui_s"]
    kickback = params["slicer"]["kickback_v"]
    band, dac = loop.acquire_codes(params)
    worst = eyes[code]["worst"]
    pairing = worst["width_pairing"]
    pair_eye = edges_ui(eye.pairing_eye(params["pulses"], code, pairing, kickback, ui), ui)
    bound = edges_ui(worst, ui)
    log(f"loop at band {band}, dac {dac} ({lane.ring_table(params, band, dac) / 1e6:.2f} MHz), "
        f"ctle {code}, aggressors at the width pairing: {describe(pairing)}")
    print(f"loop_band = {band}")
    print(f"loop_dac = {dac}")

    settled = {}
    for ppm in PPMS:
        settled[ppm] = loop.settle(params, band, dac, code, ppm, pairing, SEED)
        result = settled[ppm]
        log(f"{ppm:+.0f} ppm: v_int {result['v_int']:.4f} V (estimate "
            f"{loop.settled_v_int_estimate(params, band, dac, ppm):.4f} V), dither "
            f"{result['dither_uipp']:.3f} UIpp over {2 * loop.WINDOW_CYCLES} bits, "
            f"{result['dither_256_uipp']:.3f} UIpp in 256 bits, sampling phase "
            f"{loop.sample_offset(result['sample_phase_ui'], pair_eye):+.3f} UI from the centre"
            + (", v_int pinned at a rail" if result["pinned"] else ""))
    print(f"settled_v_int = {settled[0.0]['v_int']:.4f}")
    print(f"settled_v_int_p1000 = {settled[1000.0]['v_int']:.4f}")
    print(f"settled_v_int_n1000 = {settled[-1000.0]['v_int']:.4f}")
    dither = worst_dither(settled)
    print(f"dither_uipp = {dither:.4f}")
    offsets = [loop.sample_offset(result["sample_phase_ui"], pair_eye)
               for result in settled.values()]
    offset = worst_sample_offset(offsets)
    print(f"sample_offset_ui = {offset:.4f}")

    pulls = {ppm: loop.pull_in(params, band, dac, code, ppm, settled[ppm]["v_int"],
                               settled[ppm]["sample_phase_ui"], pairing, SEED) for ppm in PPMS}
    for ppm, bits in pulls.items():
        log(f"pull-in at {ppm:+.0f} ppm, bits from each start phase: "
            + ", ".join(f"{start:+.1f} UI {count}" for start, count in bits.items()))
    print(f"pull_in_ui = {worst_pull_in(pulls)}")

    # tolerance against the bound of both aggressors at their worst, at the worse ppm sign
    tolerances = {}
    for ppm in (-1000.0, +1000.0):
        tolerances[ppm] = jitter.tolerance(params, band, dac, code, ppm, pairing, bound,
                                           settled[ppm]["sample_phase_ui"], SEED, log=log)
    result = worst_tolerance(tolerances)
    log(f"jtol assumptions: SJ at {jitter.SJ_HZ / 1e6:g} MHz over 3 periods after one of "
        f"settling, {jitter.RJ_RMS_S * 1e12:g} ps rms random jitter in the loop and "
        f"Q(1e-12) = {jitter.q_inverse(jitter.BER):.3f} times it on each side, eye edges of "
        f"both aggressors at their worst for code {code}; an estimate, not a count of errors"
        + ("; the largest amplitude tried passed, so the figure is a lower bound"
           if result["capped"] else ""))
    print(f"jtol_uipp = {result['jtol_uipp']:.3f}")

    sigma = jitter.RJ_RMS_S / ui
    tub = jitter.opening(bound["left_ui"], bound["right_ui"], sigma, dither)
    log(f"bathtub: dual-Dirac edges {bound['left_ui']:.3f} and {bound['right_ui']:.3f} UI, "
        f"{jitter.RJ_RMS_S * 1e12:g} ps rms, transition density {jitter.TRANSITION_DENSITY}, "
        f"dither {dither:.3f} UIpp; open at 1e-12 from {tub['left_ui']:.3f} to "
        f"{tub['right_ui']:.3f} UI")
    print(f"horizontal_margin_ui = {tub['width_ui']:.4f}")
    jitter.plot_bathtub(folder / "bathtub.png", bound["left_ui"], bound["right_ui"], sigma,
                        dither, title=f"{params.get('corner', '')} code {code}, "
                        f"{tub['width_ui']:.3f} UI at 1e-12 (model)",
                        sample_ui=settled[0.0]["sample_phase_ui"])
    return settled


def lock_time(params_path, folder, log):
    try:
        from rxlane import logicsim
    except ImportError:
        log("lock_time_us: rxlane.logicsim is not there yet, so no lock time is printed",
            error=True)
        return
    times = [logicsim.lock_time_us(params_path, ppm, workdir=folder / f"logic_{ppm:+.0f}ppm")
             for ppm in (-1000.0, +1000.0)]
    print(f"lock_time_us = {worst_lock_time(times):.2f}")


def model_figures(params, folder, log):
    """Eye and loop figures of the model on these parameters; the parameter file it wrote."""
    lane.check_params(params)
    params_path = folder / "params.json"
    params_path.write_text(json.dumps(params) + "\n")

    start = time.process_time()
    eyes, best = eye_figures(params, log)
    chosen, quiet = eyes[best]["worst"], eyes[best]["quiet"]
    print(f"eye_height_mv = {chosen['height_v'] * 1e3:.1f}")
    print(f"eye_width_ui = {chosen['width_ui']:.3f}")
    print(f"quiet_eye_height_mv = {quiet['height_v'] * 1e3:.1f}")
    print(f"xtalk_eye_ratio_pct = {100 * chosen['height_v'] / quiet['height_v']:.1f}")
    loop_figures(params, eyes, best, folder, log)
    print(f"model_cpu_s = {time.process_time() - start:.1f}")
    return params_path


def main(argv=None):
    options = arguments(argv)

    def log(text, error=False):
        print(f"# {text}", file=sys.stderr if error else sys.stdout, flush=True)

    try:
        params = corner_params(options.out)
        params_path = model_figures(params, options.out, log)
        lock_time(params_path, options.out, log)
    except (RuntimeError, ValueError, KeyError, OSError, ImportError) as failure:
        print(f"model bench failed: {type(failure).__name__}: {failure}", file=sys.stderr)
        sys.exit(1)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation_cpu_s = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    main()
    print_cpu()
