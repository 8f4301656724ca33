#!/usr/bin/env python3
"""Four slicers on one 400 ohm source with the real clock buffers, detector and deserializer
(command bench `slicer_quad`): retiming slack and kickback at the other sampling instants."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane.bench import print_cpu  # noqa: E402
from rxlane.ringsweep import header_temp  # noqa: E402
from rxlane.spice import SimulationError, transient  # noqa: E402
from rxlane.wave import crossings  # noqa: E402
from rxlane.worst import worst_value  # noqa: E402

PERIOD = 1.6e-9
# Ring phases: 0 V to vring, slow rise and fast fall (0-100 % ramps; 460 and 200 ps 10-90)
CLOCK_RISE = 570e-12
CLOCK_FALL = 250e-12
# vring with the ring near 625 MHz at -40 and 110 C, from transistor runs of the ring
RING_LEVEL = {"tt": (1.03, 0.98), "ss": (1.11, 1.06), "ff": (0.95, 0.90)}
CLOCK_START = 1e-9
VCM = 1.35
SOURCE_OHMS = 400
INPUT_RAMP = 50e-12
RESET_RELEASE = 3e-9
# The largest kickback usually lies on the victim's own kick rising at the end of the aperture.
# Keep the 5 ps step: 10 ps moved it by 0.2 mV.
STEP = 5e-12

PHASES = ["ckb0", "ckb90", "ckb180", "ckb270"]
OUTPUTS = ["d0", "e0", "d1", "e1"]

# Samples in time order (d0 e0 d1 e1 d0 ...) in signed mV. Cycles 0-1 settle the
# deserializer and the detector; cycles 2-9 put 5 mV on every slicer for the retiming slack;
# cycles 10-17 put 1 mV on every slicer for the kickback. The victims then carry little kick of
# their own, and a data slicer resolving slowly disturbs the edge slicers as well.
SLACK_CYCLES = range(2, 10)
KICK_CYCLES = range(10, 18)
CYCLES = 18
SLACK_MV = 5.0
KICK_MV = 1.0
SEED = 7

# Retiming masters of the detector: (master output, clock input that closes it)
MASTERS = [("xpd.late_a_mb", "ckb0"), ("xpd.early_a_mb", "ckb0"),
           ("xpd.late_b_mb", "ckb180"), ("xpd.early_b_mb", "ckb180")]
# A master is open for half a clock; crossings in its first 100 ps come from inputs that
# settled before it opened.
OPEN_WINDOW = 0.7e-9
MIN_EVENTS = 8

# The victim integrates for a few tens of ps after its clock crosses half vdd.
APERTURE = (-10e-12, 40e-12)

# A decision is read just before the slicer's next clock.
READ_AFTER = PERIOD - 0.1e-9

# The clock buffer delays come from the first rising edge of every phase with a quiet input,
# which agreed with the later edges within 0.2 ps. Half a period is left for the last buffer.
CLOCK_STOP = CLOCK_START + CLOCK_RISE / 2 + 3 * PERIOD / 4 + PERIOD / 2
# run past the last aperture, so the step cut at the end of the run lies outside it
TAIL = 100e-12

VECTORS = ["v(eqp)", "v(eqn)", "v(srcp)", "v(srcn)"] + [f"v({c})" for c in PHASES] + \
    [f"v({o})" for o in OUTPUTS] + [f"v({m})" for m, _ in MASTERS]


def sample_plan(seed=SEED):
    """Level in mV (signed) of every sample, in time order."""
    rng = np.random.default_rng(seed)
    signs = rng.choice([-1.0, 1.0], size=4 * CYCLES)
    levels = np.empty(4 * CYCLES)
    for n in range(4 * CYCLES):
        levels[n] = KICK_MV if n // 4 in KICK_CYCLES else SLACK_MV
    return signs * levels


def nominal_instants(count):
    """Sampling instants with no clock buffer delay: each phase crossing its complement."""
    return CLOCK_START + CLOCK_RISE / 2 + np.arange(count) * PERIOD / 4


def sampling_instants(delays, count):
    """Sampling instants behind the four clock buffers."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (4,) or not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise ValueError(f"four positive clock buffer delays wanted, got {delays}")
    return nominal_instants(count) + delays[np.arange(count) % 4]


def input_pwl(instants, levels_mv, ramp=INPUT_RAMP):
    """(positive, negative) PWL text holding each level flat around its sampling instant and
    changing half-way between instants."""
    levels = np.asarray(levels_mv, dtype=float) * 1e-3
    instants = np.asarray(instants, dtype=float)
    if len(levels) != len(instants) or len(levels) < 2:
        raise ValueError("one level per sampling instant, at least two")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(instants))):
        raise ValueError("input plan holds NaN or infinity")
    if np.any(np.diff(instants) <= 2 * ramp):
        raise ValueError("sampling instants closer than two input ramps")
    points = [(0.0, levels[0])]
    for n in range(1, len(levels)):
        middle = (instants[n - 1] + instants[n]) / 2
        points += [(middle - ramp / 2, levels[n - 1]), (middle + ramp / 2, levels[n])]
    positive = " ".join(f"{t:.6e} {VCM + v / 2:.6f}" for t, v in points)
    negative = " ".join(f"{t:.6e} {VCM - v / 2:.6f}" for t, v in points)
    return positive, negative


def retime_slack(time, master, clock, vdd, start, stop, window=OPEN_WINDOW):
    """Slack of every capture of one master: the closing edge (clock rising through half
    vdd) minus the last crossing of the master output through half vdd in the open half
    clock before it. Captures with no crossing there are skipped."""
    closes = crossings(time, clock, vdd / 2, "rise")
    closes = closes[(closes > start) & (closes < stop)]
    moves = crossings(time, master, vdd / 2, "both")
    slack = []
    for close in closes:
        inside = moves[(moves > close - window) & (moves <= close)]
        if inside.size:
            slack.append(close - inside[-1])
    return np.array(slack)


def alexander(old, edge, new):
    """(late, early) of one triplet of decisions."""
    late = old != new and edge == new
    early = old != new and edge == old
    return late, early


def captures(closes, instants, offset):
    """(close, sample index) of each close of one clock, whose own samples have index =
    offset modulo 4. The triplet captured there is samples index - 4, - 3 and - 2."""
    found = []
    for close in closes:
        index = int(np.argmin(np.abs(instants - close)))
        if abs(instants[index] - close) > 30e-12 or index % 4 != offset or index < 4:
            raise ValueError(f"close at {close:.4e} is no sampling instant of its clock")
        found.append((close, index))
    return found


def disturbance(time, eq_diff, source_diff, instants, aperture=APERTURE):
    """Largest |(eqp - eqn) - (srcp - srcn)| in the aperture around each instant."""
    time = np.asarray(time)
    deviation = np.asarray(eq_diff) - np.asarray(source_diff)
    worst = []
    for instant in instants:
        start, stop = instant + aperture[0], instant + aperture[1]
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise ValueError(f"no time point within the aperture at {instant:.4e}")

        # both ends interpolated, since the largest value often lies at the closing edge
        ends = np.interp([start, stop], time, deviation)
        worst.append(worst_value(np.abs(np.concatenate([deviation[inside], ends])), bad="high"))
    return np.array(worst)


def slack_window(delays):
    """Start and end of the retiming slack count, from the four clock buffer delays.

    The end waits for the latest buffer, a quarter period after the last 5 mV cycle.
    """
    start = CLOCK_START + SLACK_CYCLES[0] * PERIOD
    stop = CLOCK_START + CLOCK_RISE / 2 + worst_value(delays, bad="high") + \
        (SLACK_CYCLES[-1] + 1) * PERIOD + PERIOD / 4
    return start, stop


def least_slack(slacks):
    """Least slack of each master with a capture, from {master: slacks}."""
    return {master: worst_value(found, bad="low") for master, found in slacks.items()
            if len(found)}


def worst_figures(slack, kick, tcq):
    """Least retiming slack, largest kickback and slowest decision (None without one)."""
    return {"slack": worst_value(slack, bad="low"), "kick": worst_value(kick, bad="high"),
            "tcq": worst_value(tcq, bad="high") if len(tcq) else None}


def kick_events(count):
    """(aggressor, victim) sample indices: each 1 mV edge sample disturbs the next three."""
    return [(n, n + k) for n in range(count - 3)
            if n // 4 in KICK_CYCLES and n % 2 == 1 for k in (1, 2, 3)]


def last_victim(count):
    """Index of the latest sample whose aperture the kickback reads."""
    return max(victim for _, victim in kick_events(count))


def header(title):
    return [title,
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {ROOT / 'spice' / 'deser.sp'}",
            ".option num_threads=1", ".option klu"]


def ring_level():
    """vring at the run's process and temperature, linear between -40 and 110 C."""
    process = (os.environ.get("SIGNOFF_PROCESS") or os.environ["SIGNOFF_CORNER"])[:2]
    temp = os.environ.get("SIGNOFF_TEMP")
    temp = float(temp) if temp else header_temp(os.environ["SIGNOFF_HEADER"])
    cold, hot = RING_LEVEL[process]
    return cold + (hot - cold) * (temp + 40) / 150


def fixture(source_p, source_n):
    width = PERIOD / 2 - (CLOCK_RISE + CLOCK_FALL) / 2
    lines = ["vsl vdd_sl 0 {vdd}", "vck vdd_ck 0 {vdd}", "vpd vdd_pd 0 {vdd}", "vds vdd_ds 0 {vdd}",
             "vbench vdd 0 {vdd}"]

    # ring phases behind 1 kohm into the clock buffers, each with its complement; a phase
    # crosses its complement half-way up its rising edge
    level = ring_level()
    for k, name in enumerate(PHASES):
        # 180 and 270 start a period early, so the complement runs at the first crossing
        delay = CLOCK_START + k * PERIOD / 4 - (PERIOD if k >= 2 else 0.0)
        lines += [f"vph{k} ph{k}s 0 pulse(0 {level:.3f} {delay:.4e} {CLOCK_RISE:.4e} {CLOCK_FALL:.4e} "
                  f"{width:.4e} {PERIOD:.4e})",
                  f"rph{k} ph{k}s ph{k} 1k",
                  f"xbuf{k} ph{k} ph{(k + 2) % 4} {name} vdd_ck 0 clkbuf"]

    # CTLE-like source, 400 ohm per side
    lines += [f"vsrcp srcp 0 pwl({source_p})", f"vsrcn srcn 0 pwl({source_n})",
              f"rsp srcp eqp {SOURCE_OHMS}", f"rsn srcn eqn {SOURCE_OHMS}"]

    # slicers as in the lane
    for out, clock in zip(OUTPUTS, PHASES):
        lines.append(f"x{out} eqp eqn {clock} {out} {out}b vdd_sl 0 strongarm")

    # detector, pump and integrator, deserializer
    douts = " ".join(f"dout{k}" for k in range(7, -1, -1))
    lines += ["ven en_s 0 {vdd}", "ren en_s cdr_en 1k",
              "vhold hold_s 0 0", "rhold hold_s int_hold 1k",
              "vref vref_mid 0 0.9",
              "xpd d0 e0 d1 e1 ckb0 ckb180 cdr_en early late early2 late2 vdd_pd 0 pd",
              "xcp early late early2 late2 int_hold v_int ib vdd 0 cp",
              "xint int_hold vref_mid v_int vdd 0 integ",
              "iib vdd ib 10u",
              f"xdes d0 d1 ckb0 ckb180 rst_n {douts} clk_word vdd_ds 0 deser",
              f"vrst rsts 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 100e-12:.4e} {{vdd}})",
              "rrst rsts rst_n 1k", "clw clk_word 0 2f"]
    lines += [f"cl{k} dout{k} 0 2f" for k in range(8)]
    return lines


def run(lines, stop, vectors, workdir, name):
    """A transient less any time point equal to the one before: ngspice at times writes the
    stop time twice."""
    table = transient(lines, stop, STEP, vectors, workdir, name)
    keep = np.concatenate([[True], np.diff(table["time"]) > 0])
    return {key: column[keep] for key, column in table.items()}


def clock_delays(workdir, vdd):
    """Delay of each clock buffer at its first rising edge, from a run with a quiet input."""
    still = f"0 {VCM:.4f}"
    lines = header("slicer clocks with the lane's loads") + fixture(still, still) + \
        [".save " + " ".join(f"v({clock})" for clock in PHASES)]
    table = run(lines, CLOCK_STOP, [f"v({clock})" for clock in PHASES], workdir, "clocks")
    nominal = nominal_instants(4)
    delays = []
    for k, clock in enumerate(PHASES):
        edges = crossings(table["time"], table[f"v({clock})"], vdd / 2, "rise")
        after = edges[edges > nominal[k]]
        if after.size == 0:
            raise SimulationError(f"{clock} has no rising edge after {nominal[k]:.3e}")
        delays.append(after[0] - nominal[k])
    return np.array(delays)


def plan_stop(instants):
    """End of the sample plan's run, just past the last aperture the kickback reads."""
    return instants[last_victim(len(instants))] + APERTURE[1] + TAIL


def simulate(workdir, vdd, levels):
    """Clock buffer delays and the table of the sample plan's run behind them."""
    delays = clock_delays(workdir, vdd)
    instants = sampling_instants(delays, len(levels))
    lines = header("four slicers, detector and deserializer on one 400 ohm source") + \
        fixture(*input_pwl(instants, levels)) + [".save " + " ".join(VECTORS)]
    return delays, run(lines, plan_stop(instants), VECTORS, workdir, "quad")


def measure(table, delays, levels, vdd):
    """Figures and notes of one run of the sample plan."""
    levels = np.asarray(levels, dtype=float)
    count = len(levels)
    instants = sampling_instants(delays, count)

    time = table["time"]
    notes = []

    # the run must reach past the last aperture and the last decision it checks
    slack_reads = [instants[n] + READ_AFTER for n in range(count) if n // 4 in SLACK_CYCLES]
    need = max(instants[last_victim(count)] + APERTURE[1], max(slack_reads))
    if time[0] > 0 or time[-1] < need:
        raise SimulationError(f"run covers {time[0]:.4e} to {time[-1]:.4e} s, "
                              f"the counts need 0 to {need:.4e} s")
    source_diff = table["v(srcp)"] - table["v(srcn)"]

    # every slicer must have decided right at 5 mV, read just before its next clock
    for n in range(4, count - 4):
        if n // 4 not in SLACK_CYCLES:
            continue
        out = table[f"v({OUTPUTS[n % 4]})"]
        level = np.interp(instants[n] + READ_AFTER, time, out)
        if (level > vdd / 2) != (levels[n] > 0):
            raise SimulationError(f"{OUTPUTS[n % 4]} decided wrong at {instants[n]:.4e} "
                                  f"({levels[n]:+.1f} mV)")

    # Retiming slack over the 5 mV cycles. A master closing at T takes its new bit from the
    # slicer that sampled at T - PERIOD / 2, so the closes counted are those whose new bit
    # was sampled in these cycles.
    start, stop_slack = slack_window(delays)
    slacks = {master: retime_slack(time, table[f"v({master})"], table[f"v({clock})"], vdd,
                                   start, stop_slack) for master, clock in MASTERS}
    for master, least in least_slack(slacks).items():
        notes.append(f"{master}: {slacks[master].size} captures, least slack "
                     f"{least * 1e12:.1f} ps")
    slack = np.concatenate(list(slacks.values()))
    if len(slack) < MIN_EVENTS:
        raise SimulationError(f"only {len(slack)} captures moved in the slack cycles")

    # A new bit that comes after the close never moves the master in time, so every capture
    # is also checked against the triplet the slicers were given.
    for master, clock in MASTERS:
        closes = crossings(time, table[f"v({clock})"], vdd / 2, "rise")
        closes = closes[(closes > start) & (closes < stop_slack)]
        for close, index in captures(closes, instants, PHASES.index(clock)):
            old, edge, new = (levels[index - k] > 0 for k in (4, 3, 2))
            late, early = alexander(old, edge, new)
            want = late if "late" in master else early
            held = np.interp(close + 0.2e-9, time, table[f"v({master})"]) > vdd / 2
            if held != want:
                raise SimulationError(f"{master} missed the capture closing at {close:.4e}")

    # disturbance at the victims' instants after each 1 mV edge sample
    eq_diff = table["v(eqp)"] - table["v(eqn)"]
    victims = [instants[victim] for _, victim in kick_events(count)]
    kick = disturbance(time, eq_diff, source_diff, victims)

    # wrong decisions at 1 mV, for the record, as far as the run reaches
    read = [n for n in range(4 * KICK_CYCLES[0], 4 * (KICK_CYCLES[-1] + 1))
            if instants[n] + READ_AFTER <= time[-1]]
    wrong = 0
    for n in read:
        level = np.interp(instants[n] + READ_AFTER, time, table[f"v({OUTPUTS[n % 4]})"])
        wrong += (level > vdd / 2) != (levels[n] > 0)
    notes.append(f"{wrong} of {len(read)} decisions wrong at {KICK_MV} mV")

    # own decision time at 5 mV, for the record
    tcq = []
    for n in range(4 * SLACK_CYCLES[0], 4 * (SLACK_CYCLES[-1] + 1)):
        moves = crossings(time, table[f"v({OUTPUTS[n % 4]})"], vdd / 2, "both")
        moves = moves[(moves > instants[n]) & (moves < instants[n] + PERIOD / 2)]
        if moves.size:
            tcq.append(moves[0] - instants[n])

    notes.append(f"clock buffer delays {', '.join(f'{d * 1e12:.0f}' for d in delays)} ps")
    notes.append(f"{len(slack)} captures moved in the 5 mV cycles")
    return worst_figures(slack, kick, tcq), notes


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = sample_plan()
    delays, table = simulate(workdir, vdd, levels)
    figures, notes = measure(table, delays, levels, vdd)
    for note in notes:
        print(f"# {note}")
    print(f"retime_slack_ps = {figures['slack'] * 1e12:.1f}")
    print(f"kickback_at_sampling_mv = {figures['kick'] * 1e3:.3f}")
    if figures["tcq"] is not None:
        print(f"clk_to_d_5mv_ps = {figures['tcq'] * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
        print_cpu()
    except (SimulationError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
