#!/usr/bin/env python3
"""CTLE code by worst eye with both aggressors, from the channel and front-end pulses."""

import json
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane.bench import print_cpu  # noqa: E402
from rxlane import spice  # noqa: E402
from rxlane.model import channel, eye  # noqa: E402


def environment():
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"ctle_pick: {', '.join(missing)} not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise SystemExit(f"ctle_pick: SIGNOFF_VDD is not a number: "
                         f"{os.environ['SIGNOFF_VDD']!r}") from None
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="ctle_pick_"))
    workdir.mkdir(parents=True, exist_ok=True)
    return {"header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "vdd": vdd,
            "corner": os.environ["SIGNOFF_CORNER"],
            "workdir": workdir}


def summary(eyes):
    """What the run found, for the log and for the model's users."""
    table = {}
    for code, value in eyes.items():
        quiet, worst = value["quiet"], value["worst"]
        table[code] = {"quiet_height_v": quiet["height_v"], "quiet_width_ui": quiet["width_ui"],
                       "height_v": worst["height_v"], "width_ui": worst["width_ui"],
                       "t_best_s": worst["t_best_s"], "t_centre_s": worst["t_centre_s"],
                       "height_pairing": worst["height_pairing"],
                       "width_pairing": worst["width_pairing"],
                       "height_pairing_eye_v": worst["height_pairing_eye_v"],
                       "width_pairing_eye_ui": worst["width_pairing_eye_ui"]}
    return table


def main():
    env = environment()
    pulses = channel.measure_pulses(env["header"], env["netlist"], env["workdir"], env["vdd"])
    (env["workdir"] / "pulses.json").write_text(json.dumps(pulses))

    # kickback is the same at every code, so the pick runs without it
    eyes = eye.code_eyes(pulses)
    best = eye.best_code(eyes)
    table = summary(eyes)
    (env["workdir"] / "eyes.json").write_text(json.dumps(table, indent=1))

    for code, row in table.items():
        pairing = row["height_pairing"]
        sys.stderr.write(
            f"{env['corner']} ctle {code}: quiet {row['quiet_height_v'] * 1e3:.1f} mV "
            f"{row['quiet_width_ui']:.3f} UI, worst {row['height_v'] * 1e3:.1f} mV "
            f"{row['width_ui']:.3f} UI, height pairing lags {pairing['left_lag']}/"
            f"{pairing['right_lag']} offsets {pairing['left_offset_ui']}/"
            f"{pairing['right_offset_ui']} UI\n")

    print(f"best_code = {best}")
    for code, row in table.items():
        print(f"eye_height_mv_c{code} = {row['height_v'] * 1e3:.2f}")
        print(f"eye_width_ui_c{code} = {row['width_ui']:.4f}")
        print(f"quiet_height_mv_c{code} = {row['quiet_height_v'] * 1e3:.2f}")
    chosen = table[best]
    for kind in ("height", "width"):
        pairing = chosen[f"{kind}_pairing"]
        for side in ("left", "right"):
            print(f"best_{kind}_{side}_lag = {pairing[f'{side}_lag']}")
            print(f"best_{kind}_{side}_offset_ui = {pairing[f'{side}_offset_ui']}")


if __name__ == "__main__":
    try:
        main()
        print_cpu()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"ctle_pick: {error}", file=sys.stderr)
        sys.exit(1)
