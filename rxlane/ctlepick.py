"""CTLE code with the largest worst-case eye at one corner, from the model's pulses."""

from pathlib import Path

from rxlane.model import channel, eye

UI = channel.UI
EDGE = channel.EDGE


def choose(eyes):
    """Best code and its figures from rxlane.model.eye.code_eyes.

    The delay is the best sampling instant less the centre of the launched bit
    (half a UI plus half an edge after the launch).
    """
    code = eye.best_code(eyes)
    worst = eyes[code]["worst"]
    return {"code": code, "eye": worst["height_v"],
            "delay": worst["t_best_s"] - (UI + EDGE) / 2,
            "pairing": worst["height_pairing"],
            "scores": {key: (value["worst"]["height_v"],
                             value["worst"]["t_best_s"] - (UI + EDGE) / 2)
                       for key, value in eyes.items()}}


def pick_ctle(header, netlist, workdir, vdd, vref_ir, log=print, kickback_v=0.0):
    """Code whose eye with both aggressors at their worst pairing is largest."""
    workdir = Path(workdir)
    pulses = channel.measure_pulses(header, netlist, workdir, vdd, vref_ir)
    eyes = eye.code_eyes(pulses, kickback_v)
    for code, value in eyes.items():
        worst = value["worst"]
        log(f"ctle code {code}: worst eye {worst['height_v'] * 1e3:.1f} mV, "
            f"{worst['width_ui']:.3f} UI, quiet {value['quiet']['height_v'] * 1e3:.1f} mV, "
            f"cursor {(worst['t_best_s'] - (UI + EDGE) / 2) * 1e9:.3f} ns after the bit centre")
    return choose(eyes)
