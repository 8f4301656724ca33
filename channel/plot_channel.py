#!/usr/bin/env python3
"""Plot the victim's insertion loss and both FEXT curves from the channel bench's .ac data."""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane import pulse, spice  # noqa: E402

STOP = 2e9
NYQUIST = 625e6


def gain(table, drive):
    out = [table[f"real(v({drive}_rx_{c}))"] + 1j * table[f"imag(v({drive}_rx_{c}))"]
           for c in ("vp", "vn")]
    return pulse.differential_gain(out[0], out[1], 1.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", type=Path, help="channel_ac.txt of an earlier bench run")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "channel_loss.png")
    args = parser.parse_args()

    # run the bench when no data is given
    data = args.data
    if data is None:
        workdir = Path(tempfile.mkdtemp(prefix="channel_plot_"))
        subprocess.run([sys.executable, str(ROOT / "benches" / "channel.py"),
                        "--workdir", str(workdir)], check=True, stdout=subprocess.DEVNULL)
        data = workdir / "channel_ac.txt"
    table = spice.read_table(data, ["frequency"])

    freq = table["frequency"]
    keep = (freq > 0) & (freq <= STOP)
    curves = [("victim", "insertion loss (S21)"), ("left", "FEXT from left pair"),
              ("right", "FEXT from right pair")]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for (drive, label), style in zip(curves, ["-", "--", ":"]):
        level = 20 * np.log10(np.abs(gain(table, drive)[keep]))
        axes.plot(freq[keep] / 1e9, level, style, label=label)
    axes.axvline(NYQUIST / 1e9, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_xlim(0, STOP / 1e9)
    axes.set_title("Victim pair, pad to pad with 200 fF per pin, 100 ohm reference")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
