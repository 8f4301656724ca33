"""CTLE code from the channel and CTLE responses at one corner.

The channel, termination and CTLE with its four slicer loads are solved in one
`.ac` per code; the pulse response from the inverse FFT is scored by its peak
distortion eye (cursor less the sum of every other cursor), at the best phase.
"""

from pathlib import Path

import numpy as np

from rxlane import pulse, spice

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "channel" / "channel.sp"

UI = 800e-12
EDGE = 100e-12
SWING = 1.0
BIT_START = 1e-9
FREQ_STOP = 20e9
FREQ_STEP = 12.5e6
CODES = range(8)
VTERM = 1.2


def peak_distortion_eye(time, wave, ui=UI):
    """Best eye of a pulse response: max over phase of p0 - sum |pk|, k != 0.

    Returns the eye (volts) and the time of the cursor that gives it.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 4:
        raise ValueError("time and wave must be 1-D arrays of one length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    peak = time[np.argmax(wave)]
    if wave.max() <= 0:
        raise ValueError("the pulse has no positive peak")

    best = (-np.inf, peak)
    for cursor in np.arange(peak - ui / 2, peak + ui / 2, ui / 64):
        taps = np.arange(cursor - 8 * ui, cursor + 40 * ui, ui)
        taps = taps[(taps >= time[0]) & (taps <= time[-1])]
        values = np.interp(taps, time, wave)
        main = np.interp(cursor, time, wave)
        eye = main - (np.sum(np.abs(values)) - abs(main))
        if eye > best[0]:
            best = (eye, cursor)
    return best


def ac_deck(header, netlist, workdir, vdd, vref_ir):
    lines = [
        "* channel, termination and CTLE, .ac for every code",
        f".include {header}",
        f".include {netlist}",
        f".include {CHANNEL}",
        ".option num_threads=1",
        f"vdd vdd 0 {vdd}",
        f"vterm vterm 0 {VTERM}",
        f"vir vref_ir 0 {vref_ir}",
        "iib vdd ib 10u",
        "vclk clk 0 0",
        f"vsp src_vp 0 dc {VTERM} ac 0.5",
        f"vsn src_vn 0 dc {VTERM} ac 0.5 180",
        "rsp src_vp tx_vp 50",
        "rsn src_vn tx_vn 50",
    ]
    for pair in ("l", "r"):
        for side in ("p", "n"):
            lines += [f"r{pair}{side}t tx_{pair}{side} vterm 50",
                      f"r{pair}{side}r rx_{pair}{side} vterm 50"]
    lines += [
        "xch tx_lp tx_ln tx_vp tx_vn tx_rp tx_rn rx_lp rx_ln rx_vp rx_vn rx_rp rx_rn channel",
        "xterm rx_vp rx_vn vterm 0 term",
        "xctle rx_vp rx_vn eqp eqn ctle2 ctle1 ctle0 vref_ir ib vdd 0 ctle",
    ]
    lines += [f"xs{index} eqp eqn clk q{index} qb{index} vdd 0 strongarm" for index in range(4)]
    lines += ["vc0 ctle0 0 0", "vc1 ctle1 0 0", "vc2 ctle2 0 0", ".control"]
    points = int(round(FREQ_STOP / FREQ_STEP)) + 1
    for code in CODES:
        for bit in range(3):
            lines.append(f"alter vc{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        lines += [f"ac lin {points} 0 {FREQ_STOP:.6g}",
                  "set wr_singlescale", "set wr_vecnames",
                  f"wrdata ctle_ac_{code}.txt real(v(eqp)) imag(v(eqp)) real(v(eqn)) imag(v(eqn))"]
    lines += ["quit", ".endc", ".end", ""]
    deck = Path(workdir) / "ctle_ac.sp"
    deck.write_text("\n".join(lines))
    return deck


def pick_ctle(header, netlist, workdir, vdd, vref_ir, log=print):
    """Code with the widest peak-distortion eye, its eye and the pulse delay."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spice.run(ac_deck(header, netlist, workdir, vdd, vref_ir), workdir)

    scores = {}
    for code in CODES:
        names = ["frequency", "real(v(eqp))", "imag(v(eqp))", "real(v(eqn))", "imag(v(eqn))"]
        table = spice.read_table(workdir / f"ctle_ac_{code}.txt", names)
        out_p = table["real(v(eqp))"] + 1j * table["imag(v(eqp))"]
        out_n = table["real(v(eqn))"] + 1j * table["imag(v(eqn))"]
        gain = pulse.differential_gain(out_p, out_n, 1.0)
        time, wave = pulse.ifft_pulse(table["frequency"], gain, SWING, UI, EDGE, BIT_START)
        eye, cursor = peak_distortion_eye(time, wave)
        scores[code] = (eye, cursor - BIT_START - (UI + EDGE) / 2)
        log(f"ctle code {code}: peak-distortion eye {eye * 1e3:.1f} mV, "
            f"cursor {scores[code][1] * 1e9:.3f} ns after the bit centre")

    code = max(scores, key=lambda key: scores[key][0])
    return {"code": code, "eye": scores[code][0], "delay": scores[code][1], "scores": scores}
