"""The model at one corner: block simulations, pulses, worst pairings and training."""

from pathlib import Path

import numpy as np

from rxlane.bench import cpu_seconds
from rxlane.model import blocks, channel, eye, lane, loop

UI = 800e-12
EDGE = 100e-12
# the transistor lane's far end runs at exactly 1.25 Gb/s
LANE_PPM = 0.0
SEED = 1


def measure(header, netlist, workdir, vdd, corner, log=print):
    """Model parameters from this corner's block simulations and the channel's .ac run.

    The ring table is simulated exactly around the codes that acquisition will keep, so
    that the model's ring agrees with the lane's at those codes. The block and channel runs
    share blocks.WORKERS ngspice processes.
    """
    workdir = Path(workdir)

    def refine_at(table):
        band, dac = loop.acquire_codes(table)
        return band, [code for code in range(dac - 1, dac + 3) if 0 <= code <= 63]

    # channel runs beside the block runs
    with blocks.Runner() as runner:
        pulses = runner.beside(channel.measure_pulses, header, netlist, workdir / "channel",
                               vdd, submit=lambda *job: runner.submit(blocks.SOON, *job))
        params = blocks.measure(header, netlist, workdir / "blocks", vdd=vdd, corner=corner,
                                runner=runner, refine_at=refine_at)
        params["pulses"] = pulses.result()
    refined = params["ring"]["refined"]
    dacs = sorted(int(code) for code in refined["dac"])
    log(f"block simulations, pulses and ring points at band {refined['band']}, dac {dacs[0]} "
        f"to {dacs[-1]} done, {cpu_seconds():.0f} CPU s so far")
    return params


def worst_pairings(params, log=print):
    """Each code's eyes on the model, and its worst aggressor pairings for height and width."""
    eyes = eye.params_eyes(params)
    pairings = {}
    for code in sorted(eyes):
        worst = eyes[code]["worst"]
        pairings[code] = {"height": worst["height_pairing"], "width": worst["width_pairing"]}
        log(f"ctle {code}: quiet eye {eyes[code]['quiet']['height_v'] * 1e3:.1f} mV, worst "
            f"{worst['height_v'] * 1e3:.1f} mV and {worst['width_ui']:.3f} UI; height "
            f"pairing {describe(worst['height_pairing'])} "
            f"({worst['height_pairing_eye_v'] * 1e3:.1f} mV on its own)")
    return eyes, pairings


def describe(pairing):
    return (f"lags {pairing['left_lag']}/{pairing['right_lag']} at "
            f"{pairing['left_offset_ui']:.3f}/{pairing['right_offset_ui']:.3f} UI")


def train(header, netlist, workdir, vdd, corner, log=print):
    """Codes for the transistor lane from the C training on rx_logic around the model.

    The same training on the Python copy of the logic must choose the same codes. Returns
    the codes, the v_int at which the model's loop settles on them, the chosen code's worst
    pairings, and the model's eye and ring for comparison with the lane.
    """
    from rxlane import training

    workdir = Path(workdir)
    params = measure(header, netlist, workdir, vdd, corner, log)
    eyes, pairings = worst_pairings(params, log)
    heights = {code: value["height"] for code, value in pairings.items()}
    library = training.build(workdir / "train.so")
    runs = {"model": training.train_on_model(params, heights, LANE_PPM, SEED, library),
            "rtl": training.train_on_rtl(params, heights, workdir / "rtl", LANE_PPM, SEED,
                                         library)}
    for name, run in runs.items():
        if run["status"] != "ok":
            raise RuntimeError(f"training on the {name} ended in {run['status']}")
        for entry in run["per_code"]:
            counted = (f"{entry['errors']} errors in {entry['bits']} bits" if entry["locked"]
                       else "no relock")
            log(f"training on the {name}, ctle {entry['code']}: {counted}")
        log(f"training on the {name}: band {run['band']}, acquired dac {run['acq_dac']}, "
            f"dac {run['dac']}, ctle {run['ctle']}")
    if training.code_mismatches(runs["model"], runs["rtl"]) or \
            runs["model"]["dac"] != runs["rtl"]["dac"]:
        raise RuntimeError("training on rx_logic and on the Python copy of the logic chose "
                           "different codes")
    result = runs["rtl"]
    codes = {"band": result["band"], "dac": result["dac"], "ctle": result["ctle"]}
    chosen = pairings[codes["ctle"]]
    settled = loop.settle(params, codes["band"], codes["dac"], codes["ctle"], LANE_PPM,
                          chosen["height"], SEED)
    kickback = eye.kickback_of(params)

    dt, t0, waves = eye.code_pulses(params["pulses"], codes["ctle"])
    peak = t0 + float(np.argmax(waves["victim"])) * dt
    ring = params["ring"]
    base = lane.ring_table(params, codes["band"], codes["dac"])

    def model_eye_mv(pairing):
        """The pairing's eye where the model's loop samples it, spread by its dither."""
        found = eye.pairing_eye(params["pulses"], codes["ctle"], pairing, kickback, UI)
        loop_run = loop.settle(params, codes["band"], codes["dac"], codes["ctle"], LANE_PPM,
                               pairing, SEED)
        edges = {"centre_ui": found["t_centre_s"] / UI}
        offset = loop.sample_offset(loop_run["sample_phase_ui"], edges)
        centre = found["t_centre_s"] + offset * UI
        return eye.sampled_height(found, centre, loop_run["dither_uipp"] * UI) * 1e3

    def ring_hz(v_int, slope_v_per_s=0.0):
        """The model's ring at v_int, with the proportional path's mean while v_int moves.

        In a bang-bang loop the pump's net current is C_int dv/dt, so early and late are
        out of balance by C_int dv/dt / I_cp, and the proportional step acts by that share.
        """
        pump = 0.5 * (params["cp"]["icp_up_a"] + params["cp"]["icp_dn_a"])
        share = params["integrator"]["c_int_f"] * slope_v_per_s / pump
        return base * (1 + ring["k_int_per_v"] * (v_int - params["integrator"]["vref_mid_v"])) \
            * (1 + ring["prop_step"] * share)

    return {
        "codes": codes,
        "v_int": settled["v_int"],
        "source": f"C training on rx_logic around the model in Icarus through cocotb, "
                  f"{corner}, seed {SEED}, far end at {LANE_PPM:+.0f} ppm, status "
                  f"{result['status']}, the same codes as on the Python copy of the logic",
        "pairings": chosen,
        "delay_s": peak - (UI + EDGE) / 2,
        "model_eye_mv": model_eye_mv,
        "ring_hz": ring_hz,
        "best_code": eye.best_code(eyes),
    }
