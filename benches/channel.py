#!/usr/bin/env python3
"""Channel bench: victim loss, FEXT from both neighbours, and the pulse check."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane.bench import print_cpu  # noqa: E402
from rxlane import pulse, spice  # noqa: E402

CHANNEL = ROOT / "channel" / "channel.sp"
PAIRS = {"left": ("lp", "ln"), "victim": ("vp", "vn"), "right": ("rp", "rn")}
CONDUCTORS = ["lp", "ln", "vp", "vn", "rp", "rn"]

AT = 625e6
FREQ_STEP = 12.5e6
FREQ_STOP = 20e9

# one lone bit, 1.0 Vppd launched into 100 ohm
SWING = 1.0
UI = 800e-12
EDGE = 100e-12
BIT_START = 0.5e-9
TRAN_STOP = 16e-9
TRAN_MAX_STEP = 2e-12


def environment(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", type=Path, help="keep the decks and data here")
    args = parser.parse_args(argv)

    # The corner header and cell netlist are only read, to fail when either is missing,
    # because the channel uses no models and no cells.
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if os.environ.get(name):
            Path(os.environ[name]).read_text()

    if args.workdir:
        workdir = args.workdir.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        workdir = Path(tempfile.mkdtemp(prefix="channel_"))
    workdir.mkdir(parents=True, exist_ok=True)
    if not CHANNEL.exists():
        raise SystemExit(f"channel: {CHANNEL} is missing, run channel/gen_channel.py")
    return workdir


def instance(prefix, drive):
    """One channel with the pair `drive` sourced and every pin at 50 ohm."""
    lines = []
    for conductor in CONDUCTORS:
        tx, rx = f"{prefix}_tx_{conductor}", f"{prefix}_rx_{conductor}"
        if drive and conductor in PAIRS[drive]:
            lines.append(f"r{tx} {tx} {prefix}_s_{conductor} 50")
        else:
            lines.append(f"r{tx} {tx} 0 50")
        lines.append(f"r{rx} {rx} 0 50")
    tx_pins = " ".join(f"{prefix}_tx_{c}" for c in CONDUCTORS)
    rx_pins = " ".join(f"{prefix}_rx_{c}" for c in CONDUCTORS)
    lines.append(f"x{prefix} {tx_pins} {rx_pins} channel")
    return lines


def ac_deck(workdir):
    """One copy of the channel for each driven pair, victim output read in each."""
    lines = ["* channel S21 and FEXT, differential drive of 1 V behind 2 x 50 ohm",
             f".include {CHANNEL}", ".option num_threads=1"]
    for drive in PAIRS:
        positive, negative = PAIRS[drive]
        lines.append(f"v{drive}p {drive}_s_{positive} 0 dc 0 ac 0.5")
        lines.append(f"v{drive}n {drive}_s_{negative} 0 dc 0 ac 0.5 180")
        lines += instance(drive, drive)
    points = int(round(FREQ_STOP / FREQ_STEP)) + 1
    vectors = " ".join(f"real(v({drive}_rx_{c})) imag(v({drive}_rx_{c}))"
                       for drive in PAIRS for c in PAIRS["victim"])
    lines += [".control", f"ac lin {points} 0 {FREQ_STOP:.6g}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata channel_ac.txt {vectors}", "quit", ".endc", ".end", ""]
    deck = workdir / "channel_ac.sp"
    deck.write_text("\n".join(lines))
    return deck


def tran_deck(workdir):
    """Victim pulse with quiet aggressors."""
    flat = UI - EDGE
    lines = ["* channel pulse response, one bit of 1.0 Vppd launched",
             f".include {CHANNEL}", ".option num_threads=1",
             f"vp victim_s_vp 0 PULSE(0 {SWING} {BIT_START:.6g} {EDGE:.6g} {EDGE:.6g} "
             f"{flat:.6g} 1)",
             f"vn victim_s_vn 0 PULSE(0 {-SWING} {BIT_START:.6g} {EDGE:.6g} {EDGE:.6g} "
             f"{flat:.6g} 1)"]
    lines += instance("victim", "victim")
    lines += [".control", f"tran 1p {TRAN_STOP:.6g} 0 {TRAN_MAX_STEP:.6g}",
              "let pulse = v(victim_rx_vp) - v(victim_rx_vn)",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata channel_tran.txt pulse", "quit", ".endc", ".end", ""]
    deck = workdir / "channel_tran.sp"
    deck.write_text("\n".join(lines))
    return deck


def responses(table):
    """S21 of the victim and FEXT from each neighbour, mixed mode."""
    result = {}
    for drive in PAIRS:
        out = [table[f"real(v({drive}_rx_{c}))"] + 1j * table[f"imag(v({drive}_rx_{c}))"]
               for c in PAIRS["victim"]]
        result[drive] = pulse.differential_gain(out[0], out[1], 1.0)
    return result


def main(argv=None):
    workdir = environment(argv)

    # .ac
    spice.run(ac_deck(workdir), workdir)
    names = ["frequency"] + [f"{part}(v({drive}_rx_{c}))" for drive in PAIRS
                             for c in PAIRS["victim"] for part in ("real", "imag")]
    table = spice.read_table(workdir / "channel_ac.txt", names)
    freq = table["frequency"]
    gains = responses(table)

    loss = -pulse.db_at(freq, gains["victim"], AT)
    fext_left = pulse.db_at(freq, gains["left"], AT)
    fext_right = pulse.db_at(freq, gains["right"], AT)

    # pulse against the inverse FFT of S21
    spice.run(tran_deck(workdir), workdir)
    wave = spice.read_table(workdir / "channel_tran.txt", ["time", "pulse"])
    ifft_time, ifft_wave = pulse.ifft_pulse(freq, gains["victim"], SWING, UI, EDGE, BIT_START)
    error = pulse.pulse_error_pct(ifft_time, ifft_wave, wave["time"], wave["pulse"])

    print(f"loss_db = {loss:.3f}")
    print(f"fext_left_db = {fext_left:.3f}")
    print(f"fext_right_db = {fext_right:.3f}")
    print(f"pulse_error_pct = {error:.3f}")
    peak = np.argmax(ifft_wave)
    sys.stderr.write(f"channel: cursor {ifft_wave[peak] * 1e3:.1f} mV at "
                     f"{ifft_time[peak] * 1e9:.3f} ns, data in {workdir}\n")


if __name__ == "__main__":
    try:
        main()
        print_cpu()
    except (spice.SimulationError, ValueError, OSError) as failure:
        sys.stderr.write(f"channel: {failure}\n")
        sys.exit(1)
