"""Pulse responses at the slicer inputs for every CTLE code, from one ngspice .ac run."""

from pathlib import Path

import numpy as np

from rxlane import pulse, spice

ROOT = Path(__file__).resolve().parents[2]
CHANNEL = ROOT / "channel" / "channel.sp"

UI = 800e-12
EDGE = 100e-12
SWING = 1.0
VTERM = 1.2
VREF_IR = 0.2275
IBIAS = 20e-6
CODES = range(8)
# codes a deck, so that the groups can run side by side
CODE_GROUPS = ((0, 1), (2, 3), (4, 5), (6, 7))
DRIVERS = ("victim", "left", "right")
SOURCES = {"left": ("lp", "ln"), "victim": ("vp", "vn"), "right": ("rp", "rn")}

FREQ_STEP = 25e6
FREQ_STOP = 10e9
DT = UI / 128
PULSE_UI = 40


def front_subckt():
    """Channel, termination, bias cell, CTLE and four slicers, as the lane wires them."""
    pins = " ".join(f"src_{side}" for pair in ("l", "v", "r") for side in (pair + "p", pair + "n"))
    lines = [f".subckt front {pins} eqp eqn ctle2 ctle1 ctle0 ibias vterm vref_ir vdd"]
    for pair in ("l", "v", "r"):
        for side in ("p", "n"):
            lines.append(f"rs{pair}{side} src_{pair}{side} tx_{pair}{side} 50")
    for pair in ("l", "r"):
        for side in ("p", "n"):
            lines.append(f"rl{pair}{side} rx_{pair}{side} vterm 50")
    lines += [
        "xch tx_lp tx_ln tx_vp tx_vn tx_rp tx_rn rx_lp rx_ln rx_vp rx_vn rx_rp rx_rn channel",
        "xterm rx_vp rx_vn vterm 0 term",
        "xbias ibias ib_ctle ib_dac ib_vtoi ib_cp ib_spare vdd 0 bias",
        "xctle rx_vp rx_vn eqp eqn ctle2 ctle1 ctle0 vref_ir ib_ctle vdd 0 ctle",
    ]
    lines += [f"xs{index} eqp eqn 0 q{index} qb{index} vdd 0 strongarm" for index in range(4)]
    lines.append(".ends front")
    return lines


def ac_deck(header, netlist, workdir, vdd, vref_ir=VREF_IR, ibias=IBIAS, codes=CODES):
    """One copy of the front end for each driver, the other two drivers quiet."""
    lines = [
        "* channel, termination, bias and CTLE with four slicers, .ac for codes "
        + " ".join(str(code) for code in codes),
        f".include {header}",
        f".include {netlist}",
        f".include {CHANNEL}",
        ".option num_threads=1",
        f"vdd vdd 0 {vdd}",
        f"vterm vterm 0 {VTERM}",
        f"vir vref_ir 0 {vref_ir}",
        "vc0 ctle0 0 0",
        "vc1 ctle1 0 0",
        "vc2 ctle2 0 0",
    ]
    lines += front_subckt()

    # drivers: open-circuit 1 V differential behind 50 ohm per side
    for drive in DRIVERS:
        lines.append(f"ib_{drive} vdd ibias_{drive} dc {ibias}")
        pins = []
        for name, (positive, negative) in SOURCES.items():
            if name == drive:
                lines.append(f"v{drive}p {drive}_{positive} 0 dc {VTERM} ac 0.5")
                lines.append(f"v{drive}n {drive}_{negative} 0 dc {VTERM} ac 0.5 180")
                pins += [f"{drive}_{positive}", f"{drive}_{negative}"]
            else:
                pins += ["vterm", "vterm"]
        lines.append(f"x{drive} {' '.join(pins)} eqp_{drive} eqn_{drive} ctle2 ctle1 ctle0 "
                     f"ibias_{drive} vterm vref_ir vdd front")

    points = int(round(FREQ_STOP / FREQ_STEP)) + 1
    vectors = " ".join(f"real(v(eq{side}_{drive})) imag(v(eq{side}_{drive}))"
                       for drive in DRIVERS for side in "pn")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        for bit in range(3):
            lines.append(f"alter vc{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        lines += [f"ac lin {points} 0 {FREQ_STOP:.6g}",
                  f"wrdata pulses_ac_{code}.txt {vectors}"]
    lines += ["quit", ".endc", ".end", ""]
    deck = Path(workdir) / "pulses_ac.sp"
    deck.write_text("\n".join(lines))
    return deck


def read_gains(path):
    """Frequency and the mixed-mode gain from each driver to eqp - eqn."""
    names = ["frequency"] + [f"{part}(v(eq{side}_{drive}))" for drive in DRIVERS
                             for side in "pn" for part in ("real", "imag")]
    table = spice.read_table(path, names)
    gains = {}
    for drive in DRIVERS:
        out_p = table[f"real(v(eqp_{drive}))"] + 1j * table[f"imag(v(eqp_{drive}))"]
        out_n = table[f"real(v(eqn_{drive}))"] + 1j * table[f"imag(v(eqn_{drive}))"]
        gains[drive] = pulse.differential_gain(out_p, out_n, 1.0)
    return table["frequency"], gains


def pulse_from_gain(freq, gain, dt=DT, length_ui=PULSE_UI):
    """One-bit pulse launched at t = 0, sampled every `dt` for `length_ui` bits.

    The spectrum is padded with zeros above the .ac's last point, so the inverse
    FFT lands on the finer time step.
    """
    freq = np.asarray(freq, dtype=float)
    step = freq[1] - freq[0]
    points = int(round(1.0 / (step * dt)))
    if abs(points * step * dt - 1) > 1e-9 or points % 2 or points < 2 * (freq.size - 1):
        raise ValueError(f"a step of {dt:g} s needs an even FFT of at least "
                         f"{2 * (freq.size - 1)} points, got {points}")
    padded = np.arange(points // 2 + 1) * step
    spectrum = np.zeros(padded.size, dtype=complex)
    spectrum[:freq.size] = gain
    time, wave = pulse.ifft_pulse(padded, spectrum, SWING, UI, EDGE, 0.0)
    count = int(round(length_ui * UI / dt))
    return wave[:count]


def group_pulses(header, netlist, workdir, vdd, vref_ir, ibias, codes):
    """Pulses of a few codes from one .ac deck in its own folder."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spice.run(ac_deck(header, netlist, workdir, vdd, vref_ir, ibias, codes), workdir)
    found = {}
    for code in codes:
        freq, gains = read_gains(workdir / f"pulses_ac_{code}.txt")
        found[str(code)] = {drive: pulse_from_gain(freq, gains[drive]).tolist()
                            for drive in DRIVERS}
    return found


def measure_pulses(header, netlist, workdir, vdd, vref_ir=VREF_IR, ibias=IBIAS, submit=None):
    """Pulses of the victim and both aggressors at eqp - eqn for every code.

    Each pulse is the response to one bit of a 1.0 Vppd driver against all
    zeros, so a bit stream b[k] gives sum (b[k] - 1/2) p(t - k UI). submit, if given,
    takes a function and its arguments and returns a future, so that the groups of codes
    can run side by side; without it they run one after the other.
    """
    workdir = Path(workdir)
    if sorted(code for group in CODE_GROUPS for code in group) != list(CODES):
        raise ValueError(f"code groups {CODE_GROUPS} do not hold every code once")
    jobs = []
    for group in CODE_GROUPS:
        arguments = (header, netlist, workdir / f"codes_{group[0]}_{group[-1]}", vdd, vref_ir,
                     ibias, group)
        jobs.append(submit(group_pulses, *arguments) if submit else group_pulses(*arguments))
    codes = {}
    for job in jobs:
        codes.update(job.result() if submit else job)
    return {"dt_s": DT, "t0_s": 0.0, "codes": {str(code): codes[str(code)] for code in CODES}}


def check_pulses(pulses):
    """The pulses as numpy arrays by code and driver; fails on a garbled layout."""
    if not isinstance(pulses, dict):
        raise ValueError("pulses must be a dict")
    for key in ("dt_s", "t0_s", "codes"):
        if key not in pulses:
            raise ValueError(f"pulses lack '{key}'")
    dt, t0 = float(pulses["dt_s"]), float(pulses["t0_s"])
    if not np.isfinite(dt) or dt <= 0 or not np.isfinite(t0):
        raise ValueError("dt_s must be positive and t0_s finite")
    codes = pulses["codes"]
    if not isinstance(codes, dict) or not codes:
        raise ValueError("pulses hold no codes")

    arrays = {}
    for code, waves in codes.items():
        if not isinstance(waves, dict):
            raise ValueError(f"code {code} is not a dict of pulses")
        arrays[str(code)] = {}
        for drive in DRIVERS:
            if drive not in waves:
                raise ValueError(f"code {code} lacks the {drive} pulse")
            wave = np.asarray(waves[drive], dtype=float)
            if wave.ndim != 1 or wave.size < 16 or not np.all(np.isfinite(wave)):
                raise ValueError(f"code {code}, {drive}: a pulse must be 16 finite samples "
                                 f"or more")
            arrays[str(code)][drive] = wave
        sizes = {wave.size for wave in arrays[str(code)].values()}
        if len(sizes) != 1:
            raise ValueError(f"code {code}: the pulses differ in length")
    return dt, t0, arrays
