#!/usr/bin/env python3
"""Deserializer and clock buffer testbench (command bench `deser`)."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane.bench import print_cpu  # noqa: E402
from rxlane import deser as measure  # noqa: E402
from rxlane.prbs import prbs7  # noqa: E402
from rxlane.ringsweep import header_temp  # noqa: E402
from rxlane.spice import transient  # noqa: E402
from rxlane.worst import worst, worst_value  # noqa: E402

PERIOD = 1.6e-9
# Ring phases: 0 V to vring, slow rise and fast fall (0-100 % ramps; 460 and 200 ps 10-90)
CLOCK_RISE = 570e-12
CLOCK_FALL = 250e-12
# vring with the ring near 625 MHz at -40 and 110 C, from transistor runs of the ring
RING_LEVEL = {"tt": (1.03, 0.98), "ss": (1.11, 1.06), "ff": (0.95, 0.90)}
CLOCK_START = 1e-9
DATA_RAMP = 100e-12          # 80 ps 10-90 from the slicer's SR latch
SLICER_DELAY = (150e-12, 250e-12)
WORD = 4 * PERIOD
SETTLE = 1.5 * WORD          # the first word after the reset is released still holds reset zeros
MIN_BITS = 120
WORDS = MIN_BITS // 8
SEED = 1234

PHASES = ["ckb0", "ckb90", "ckb180", "ckb270"]
STREAMS = ["e0r", "o0r", "e1", "o1"]
CLOCKS = ["ck2i", "ck2ib", "ck2q", "ck2qb", "ck4q", "ck4qb"]


def flops():
    """(name, data pin net, clock pin net) of every flop in the deserializer."""
    table = [("xe0", "d0", "xdut.ck2i"), ("xe1", "d0", "xdut.ck2ib"), ("xe0r", "xdut.e0", "xdut.ck2ib"),
             ("xo0", "d1", "xdut.ck2q"), ("xo1", "d1", "xdut.ck2qb"), ("xo0r", "xdut.o0", "xdut.ck2qb")]
    for k, stream in enumerate(STREAMS):
        table += [(f"xp{k}", f"xdut.{stream}", "xdut.ck4q"), (f"xn{k}", f"xdut.{stream}", "xdut.ck4qb"),
                  (f"xr{k}", f"xdut.p{k}", "xdut.ck4qb")]
    return table


def header(title):
    return [title,
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {ROOT / 'spice' / 'deser.sp'}",
            ".option num_threads=1 klu"]


def ring_level():
    """vring at the run's process and temperature, linear between -40 and 110 C."""
    process = (os.environ.get("SIGNOFF_PROCESS") or os.environ["SIGNOFF_CORNER"])[:2]
    temp = os.environ.get("SIGNOFF_TEMP")
    temp = float(temp) if temp else header_temp(os.environ["SIGNOFF_HEADER"])
    cold, hot = RING_LEVEL[process]
    return cold + (hot - cold) * (temp + 40) / 150


def clock_tree(phases, level):
    """Ring phases behind 1 kohm into clkbuf copies, each with its complement, loaded as in the lane.

    Each phase is above its middle level for half a period, so a phase and its complement
    cross there, half-way up the rising edge.
    """
    lines = ["vck vddck 0 {vdd}", "vds vddds 0 {vdd}"]
    width = PERIOD / 2 - (CLOCK_RISE + CLOCK_FALL) / 2
    for k, name in enumerate(PHASES):
        if name not in phases:
            continue
        # 180 and 270 start a period early, so the complement runs at the first crossing
        delay = CLOCK_START + k * PERIOD / 4 - (PERIOD if k >= 2 else 0.0)
        lines += [f"vph{k} ph{k}s 0 pulse(0 {level:.3f} {delay:.4e} {CLOCK_RISE:.4e} {CLOCK_FALL:.4e} "
                  f"{width:.4e} {PERIOD:.4e})",
                  f"rph{k} ph{k}s ph{k} 1k",
                  f"xbuf{k} ph{k} ph{(k + 2) % 4} {name} vddck 0 clkbuf",
                  f"csa{k} {name} 0 15f",
                  f"cwa{k} {name} 0 20f",
                  f"cpd{k} {name} 0 10f"]
    return lines


def deserializer(d0, d1, release):
    """The device under test, its data and reset sources, and the logic's pin loads."""
    douts = " ".join(f"dout{k}" for k in range(7, -1, -1))
    lines = [f"xdut d0 d1 ckb0 ckb180 rst_n {douts} clk_word vddds 0 deser",
             f"vrst rsts 0 pwl(0 0 {release:.4e} 0 {release + 100e-12:.4e} {{vdd}})",
             "rrst rsts rst_n 1k",
             f"vd0 d0s 0 pwl({d0})", "rd0 d0s d0 500",
             f"vd1 d1s 0 pwl({d1})", "rd1 d1s d1 500",
             "clw clk_word 0 2f"]
    lines += [f"cl{k} dout{k} 0 2f" for k in range(8)]
    return lines


def pwl(changes, vdd, ramp):
    """PWL text for a logic waveform given as (time of 50 % crossing, new level) pairs."""
    points = [(0.0, changes[0][1])]
    for time, level in changes[1:]:
        old = points[-1][1]
        if level == old:
            continue
        points += [(time - ramp / 2, old), (time + ramp / 2, level)]
    return " ".join(f"{t:.5e} {v * vdd:.3f}" for t, v in points)


def simulate(lines, stop, step, vectors, workdir, name):
    """Transient run that saves only the vectors read back."""
    return transient(list(lines) + [".save " + " ".join(vectors)], stop, step, vectors, workdir, name)


def column(table, vector):
    key = vector.lower()
    if key not in table:
        raise RuntimeError(f"simulation output lacks {vector}")
    return table[key]


def clock_run(workdir, vdd, level):
    """Clock buffers with the deserializer running: edges, skew, current, inner clock edges."""
    lines = header("clock buffers into slicer, detector and deserializer loads") + clock_tree(PHASES, level)
    hold = "0 0 1e-6 0"
    lines += deserializer(hold, hold, CLOCK_START + PERIOD / 4)
    vectors = [f"v(ph{k})" for k in range(4)] + [f"v({n})" for n in PHASES] + \
              [f"v(xdut.{n})" for n in CLOCKS] + ["i(vck)"]
    # five periods once all four buffers have switched, holding a whole rise and fall of ck4q
    start = 2 * PERIOD
    stop = start + 5 * PERIOD
    table = simulate(lines, stop, 10e-12, vectors, workdir, "clocks")
    time = table["time"]

    edges = []
    delays = {"rise": [], "fall": []}
    for k, name in enumerate(PHASES):
        out = column(table, f"v({name})")
        edges.append(measure.edge_times(time, out, 0.0, vdd, after=start))
        source = column(table, f"v(ph{k})")
        for direction in ("rise", "fall"):
            into = measure.crossings(time, source, level / 2, direction)
            into = into[into > start]
            leave = measure.crossings(time, out, vdd / 2, direction)
            delay = [leave[leave > t][0] - t for t in into if np.any(leave > t)]
            delays[direction].append(np.mean(delay))
    skew = measure.skew(delays)
    current = -measure.average(time, column(table, "i(vck)"), start, stop)

    inner = measure.slowest_edge([measure.edge_times(time, column(table, f"v(xdut.{name})"),
                                                     0.0, vdd, after=start) for name in CLOCKS])
    # slicer outputs move after the rising edges of ckb0 and ckb180
    return {"edge": measure.slowest_edge(edges), "skew": skew, "current": current,
            "inner_edge": inner,
            "delay0": delays["rise"][0], "delay180": delays["rise"][2]}


def constraint_run(workdir, vdd, clock_edge):
    """Setup and hold time of msff from a sweep of data edges around one clock edge."""
    ramp = clock_edge / 0.8
    first, middle, second = 0.5e-9, 1.3e-9, 2.1e-9
    lines = header("msff setup and hold sweep") + [
        "vff vddff 0 {vdd}",
        f"vcl cls 0 pwl(0 0 {first - ramp / 2:.4e} 0 {first + ramp / 2:.4e} {{vdd}} "
        f"{middle - ramp / 2:.4e} {{vdd}} {middle + ramp / 2:.4e} 0 "
        f"{second - ramp / 2:.4e} 0 {second + ramp / 2:.4e} {{vdd}})",
        f"vclb clbs 0 pwl(0 {{vdd}} {first - ramp / 2:.4e} {{vdd}} {first + ramp / 2:.4e} 0 "
        f"{middle - ramp / 2:.4e} 0 {middle + ramp / 2:.4e} {{vdd}} "
        f"{second - ramp / 2:.4e} {{vdd}} {second + ramp / 2:.4e} 0)",
        "rcl cls cl 10", "rclb clbs clb 10"]
    cases = []
    # 25 ps offsets: the constraint is rounded up to the next passing one. A 20 ps time step
    # gives the same pass or fail, and delays within 1 ps, as a 5 ps one.
    sweep = {"setup": np.arange(-50e-12, 276e-12, 25e-12), "hold": np.arange(-275e-12, 51e-12, 25e-12)}
    for kind in ("setup", "hold"):
        for level in (0, 1):
            for offset in sweep[kind]:
                k = len(cases)
                if kind == "setup":
                    changes = [(0.0, level), (second - offset, 1 - level)]
                else:
                    changes = [(0.0, level), (1.0e-9, 1 - level), (second + offset, level)]
                lines += [f"vdc{k} dc{k}s 0 pwl({pwl(changes, vdd, DATA_RAMP)})",
                          f"rdc{k} dc{k}s dc{k} 500",
                          f"xff{k} dc{k} cl clb vddff qc{k} qcb{k} vddff 0 msff",
                          f"cqc{k} qc{k} 0 5f"]
                cases.append((kind, level, k))
    vectors = ["v(cl)"] + [f"v(dc{k})" for *_, k in cases] + [f"v(qc{k})" for *_, k in cases]
    table = simulate(lines, 3.2e-9, 20e-12, vectors, workdir, "constraint")
    time = table["time"]
    clock = measure.crossings(time, table["v(cl)"], vdd / 2, "rise")
    edge = clock[clock > middle][0]

    result = {}
    for kind in ("setup", "hold"):
        times = []
        for level in (0, 1):
            found, delays, passed = [], [], []
            for case_kind, case_level, k in cases:
                if (case_kind, case_level) != (kind, level):
                    continue
                moves = measure.crossings(time, table[f"v(dc{k})"], vdd / 2, "both")
                if kind == "setup":
                    found.append(edge - moves[-1])
                else:
                    found.append(moves[-1] - edge)
                q = table[f"v(qc{k})"]
                settled = q[-1] > vdd / 2
                toward = "rise" if level == 0 else "fall"
                moved = measure.crossings(time, q, vdd / 2, toward)
                moved = moved[moved > edge]
                correct = settled == (level == 0) and moved.size > 0
                delays.append(moved[0] - edge if correct else np.inf)
                passed.append(correct)
            delays = np.asarray(delays)
            reference = delays[np.argmax(found)]
            passed = np.asarray(passed) & (delays <= 1.1 * reference)
            times.append(measure.constraint(found, passed))
        result[kind] = measure.worst_constraint(times)
    return result


def data_run(workdir, vdd, level, clocks, phase):
    """One start phase: PRBS7 into d0 and d1, words checked, slack of every flop."""
    rng = np.random.default_rng(SEED + phase)
    # phase 3 is released four periods early, as the dividers repeat every four periods
    periods = (1 + phase) % 4
    release = CLOCK_START + CLOCK_RISE / 2 + clocks["delay0"] + periods * PERIOD + PERIOD / 4
    after = release + SETTLE
    # clk_word rises about 0.45 word after the settling time, so the last counted edge comes
    # 0.3 word before the stop. Fewer edges fail the alignment.
    stop = after + (WORDS - 0.25) * WORD
    sent = prbs7(int(stop / PERIOD) * 2)
    rise0 = CLOCK_START + CLOCK_RISE / 2 + clocks["delay0"]
    rise180 = rise0 + PERIOD / 2 + clocks["delay180"] - clocks["delay0"]
    d0 = [(0.0, 0)]
    d1 = [(0.0, 0)]
    for n, bit in enumerate(sent):
        delay = rng.uniform(*SLICER_DELAY)
        if n % 2 == 0:
            d0.append((rise0 + (n // 2) * PERIOD + delay, int(bit)))
        else:
            d1.append((rise180 + (n // 2) * PERIOD + delay, int(bit)))

    # ckb90 and ckb270 do not reach the deserializer, so the long runs leave their buffers out
    lines = header(f"deserializer, start phase {phase}") + clock_tree(["ckb0", "ckb180"], level) + \
        deserializer(pwl(d0, vdd, DATA_RAMP), pwl(d1, vdd, DATA_RAMP), release)
    nets = ["d0", "d1", "clk_word"] + [f"dout{k}" for k in range(8)] + \
           [f"xdut.{n}" for n in CLOCKS + STREAMS + ["e0", "o0", "p0", "p1", "p2", "p3"]]
    vectors = [f"v({n})" for n in nets] + ["i(vds)"]
    table = simulate(lines, stop, 40e-12, vectors, workdir, f"data{phase}")
    time = table["time"]

    words = measure.sample(time, column(table, "v(clk_word)"),
                           [column(table, f"v(dout{k})") for k in range(8)], vdd / 2, after=after)
    errors, checked, offset = measure.align(measure.words_to_stream(words), sent, MIN_BITS)

    slacks = {}
    for name, data, clock in flops():
        s, h = measure.slack(time, column(table, f"v({data})"), column(table, f"v({clock})"),
                             vdd / 2, after=after)
        if not (np.isfinite(s) and np.isfinite(h)):
            raise RuntimeError(f"{name} saw no data move around its clock edges")
        slacks[name] = (s, h)
    setup, hold = measure.tightest(slacks)

    # room the logic gets around the rising edge of clk_word
    outputs = {}
    for k in range(8):
        s, h = measure.slack(time, column(table, f"v(dout{k})"), column(table, "v(clk_word)"),
                             vdd / 2, after=after)
        if not (np.isfinite(s) and np.isfinite(h)):
            raise RuntimeError(f"dout{k} saw no data move around the edges of clk_word")
        outputs[f"dout{k}"] = (s, h)
    (word_setup, _), (word_hold, _) = measure.tightest(outputs)
    word = (word_setup, word_hold)

    current = -measure.average(time, column(table, "i(vds)"), after, after + (WORDS - 1) * WORD)
    return {"errors": errors, "bits": checked, "offset": offset, "setup": setup, "hold": hold,
            "word": word, "current": current}


def worst_runs(runs):
    """The worst of the start phases: slack, bits checked, current and word margins.

    Setup and hold come with their flop, as (slack, name). Errors add up over the runs.
    """
    return {"errors": sum(run["errors"] for run in runs),
            "bits": worst_value([run["bits"] for run in runs], bad="low"),
            "setup": worst([run["setup"] for run in runs], key=lambda pair: pair[0], bad="low"),
            "hold": worst([run["hold"] for run in runs], key=lambda pair: pair[0], bad="low"),
            "current": worst_value([run["current"] for run in runs], bad="high"),
            "word_setup": worst_value([run["word"][0] for run in runs], bad="low"),
            "word_hold": worst_value([run["word"][1] for run in runs], bad="low")}


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = ring_level()
    clocks = clock_run(workdir, vdd, level)
    limits = constraint_run(workdir, vdd, clocks["inner_edge"])
    # phase 3 starts both dividers in the other state from phase 0
    runs = [data_run(workdir, vdd, level, clocks, phase) for phase in (0, 3)]

    found = worst_runs(runs)
    setup, hold = found["setup"], found["hold"]
    for phase, r in zip((0, 3), runs):
        print(f"# start phase {phase}: {r['errors']} errors in {r['bits']} bits, offset {r['offset']}, "
              f"setup slack {r['setup'][0] * 1e12:.0f} ps at {r['setup'][1]}, "
              f"hold slack {r['hold'][0] * 1e12:.0f} ps at {r['hold'][1]}")
    print(f"# msff setup {limits['setup'] * 1e12:.0f} ps, hold {limits['hold'] * 1e12:.0f} ps "
          f"with {clocks['inner_edge'] * 1e12:.0f} ps clock edges")
    print(f"errors = {found['errors']}")
    print(f"bits_checked = {found['bits']}")
    print(f"setup_margin_ps = {(setup[0] - limits['setup']) * 1e12:.1f}")
    print(f"hold_margin_ps = {(hold[0] - limits['hold']) * 1e12:.1f}")
    print(f"deser_ma = {found['current'] * 1e3:.3f}")
    print(f"clkbuf_ma = {clocks['current'] * 1e3:.3f}")
    print(f"dout_setup_ps = {found['word_setup'] * 1e12:.0f}")
    print(f"dout_hold_ps = {found['word_hold'] * 1e12:.0f}")
    print(f"clkbuf_edge_ps = {clocks['edge'] * 1e12:.1f}")
    print(f"clkbuf_skew_ps = {clocks['skew'] * 1e12:.2f}")


if __name__ == "__main__":
    main()
    print_cpu()
