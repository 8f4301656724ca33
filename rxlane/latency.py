"""Loop delay of the detector, read as the running ring's phase response to one decision.

Latency. A decision held for one clock T moves the ring's phase by a ramp. Behind a pure
delay D from the triplet's first sampling edge t0, that ramp runs from t0 + D to t0 + D + T,
so the phase difference between a run with the decision and one without it reaches half its
final value at t0 + D + T/2. The latency in clocks is therefore (t_half - t0 - T/2) / T, and
a lag on the way (the ictl node, pbias) adds about its time constant. The final difference
is the frequency step times T.
"""

from pathlib import Path

import numpy as np

from rxlane import ringsweep, spice
from rxlane.wave import crossings

ROOT = Path(__file__).resolve().parents[1]
CDR = ROOT / "spice" / "cdr.sp"

V_INT = 0.9
RELEASE_NS = 0.3

# The triplet comes once the feed's dump has settled. The dump follower holds the dump at
# vring's mean with a time constant near 5 ns, and reset leaves it about 160 mV above the running
# vring. A slice steered between the two then charges or empties its drain node on the way,
# which adds to a late step and takes from an early one (extracted ring, ss, 110 C, 1.71 V,
# band 0: steps 29 % apart with the triplet 4.5 ns after release, 2.9 % at 18 ns, 0.7 % at 30 ns).
DECISION_AFTER_NS = 30.0

# The final step is the mean over the last 1.5 clocks of a run that ends about 12 clocks
# after the decision. The phase still creeps by about 1.7 % of its step over the next 36 ns
# as the DAC's shared gate recovers, which would read 0.009 clock later (extracted ring, tt,
# band 5, DAC 30: 1.7695 clocks to 24.5 ns, 1.7784 to 60.5 ns).
TAIL_NS = 20.0
FINAL_CLOCKS = 1.5

# Steps of at most 5 ps in both runs read within 0.00001 clock of steps of 2.5 ps at two
# thirds of the cost. Steps of 10 ps read 0.005 clock early.
TMAX_PS = 5.0

# The detector retimes its inputs on its own clock edges, so the time they arrive does not
# enter the loop delay. Sources behind inverters like the slicers' output stages, 200 or
# 400 ps after their sampling edge, read the latency of the lane's four strongarm slicers
# within 0.001 clock (extracted ring, tt and ss) at two thirds of the cost.
# Each input steps from 0 to 1 after the sample that first reads 1, given in quarters of a
# clock from t0. Data is 0 up to the triplet and 1 after it, and the triplet's edge sample
# already reads 1. So pair a sees d0 0, e0 1, d1 1, one late decision, and pair b sees d1 1,
# e1 1, d0 1 and stays quiet.
INPUTS = (("d0", 4), ("e0", 1), ("d1", 2), ("e1", 3))

# One early decision: the triplet's edge sample still reads 0, so pair a sees d0 0, e0 0, d1 1,
# and e0 follows one sample later, which keeps both pairs quiet after it.
EARLY_INPUTS = (("d0", 4), ("e0", 5), ("d1", 2), ("e1", 3))
DECISIONS = {"late": (INPUTS, "v(xcdr.late)", 1), "early": (EARLY_INPUTS, "v(xcdr.early)", -1)}
CLOCK_TO_INPUT_S = 200e-12
INPUT_EDGE_S = 60e-12

PHASES = ("v(xcdr.ck0)", "v(xcdr.ck90)", "v(xcdr.ck180)", "v(xcdr.ck270)")
OUTPUTS = ("v(xcdr.late)", "v(xcdr.early)", "v(xcdr.late2)", "v(xcdr.early2)")
PROBES = PHASES + ("v(ckb0)",) + OUTPUTS + ("v(xcdr.ictl)",)

# A phase step under a tenth of a percent of a clock is no pump step at all, and the
# difference before the decision must stay under this share of the final step.
LEAST_STEP = 1e-3
QUIET_SHARE = 0.05
SETTLED_SHARE = 0.02

# Lane loads around the cdr block: each slicer's clock pin and wire on its clock, d0 and d1
# carry two deserializer flip-flops and 5 fF of wire, the first divider stands on ckb0 and
# ckb180 with the next stage and flip-flop clocks on its outputs.
LOADS = """cs0 ckb0 0 20f
cs90 ckb90 0 20f
cs180 ckb180 0 20f
cs270 ckb270 0 20f
cd0 d0 0 12f
cd1 d1 0 12f
ce0 e0 0 5f
ce1 e1 0 5f
xdiv ckb0 ckb180 rst_n ck2i ck2ib ck2q ck2qb vdd 0 div2
cck2i ck2i 0 20f
cck2ib ck2ib 0 20f
cck2q ck2q 0 20f
cck2qb ck2qb 0 20f"""

DECK = """* detector latency on the running ring
.include {header}
.include {netlist}
.include {cdr}
.option num_threads=1 klu
vdd vdd 0 {{vdd}}
ibias vdd ibias dc {ibias}
xbias ibias ib_ctle ib_dac ib_vtoi ib_cp ib_spare vdd 0 bias
vrst rst_n 0 pwl(0 0 {release}n 0 {release_end}n {{vdd}})
ven cdr_en 0 {{vdd}}
vhold int_hold 0 {{vdd}}
vmid vref_mid 0 {v_int}
{codes}
xcdr d0 e0 d1 e1 cdr_en int_hold rst_n vref_mid band3 band2 band1 band0
+ dac5 dac4 dac3 dac2 dac1 dac0 ib_dac ib_vtoi ib_cp v_int ckb0 ckb90 ckb180 ckb270 vdd 0 cdr
{inputs}
{loads}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save {probes}
tran {tmax}p {stop:.4f}n 0 {tmax}p
wrdata {name}.txt {probes}
.endc
.end
"""


class LatencyError(ValueError):
    pass


# deck

def input_lines(name, step_s):
    """One detector input from a source behind an inverter, stepping from 0 to 1 at step_s."""
    if step_s is None:
        source = "dc {vdd}"
    else:
        start, end = step_s - INPUT_EDGE_S / 2, step_s + INPUT_EDGE_S / 2
        source = f"pwl(0 {{vdd}} {start:.6e} {{vdd}} {end:.6e} 0)"
    return (f"v{name} {name}_g 0 {source}\n"
            f"x{name}p {name} {name}_g vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 "
            "ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17\n"
            f"x{name}n {name} {name}_g 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 "
            "ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35")


def step_times(t0, clock, delay=CLOCK_TO_INPUT_S, decision="late"):
    """Input steps for one decision of pair a sampled from t0."""
    if decision not in DECISIONS:
        raise ValueError(f"no decision {decision!r}")
    return {name: t0 + quarters * clock / 4 + delay for name, quarters in DECISIONS[decision][0]}


def deck_text(header, netlist, vdd, band, dac, stop_ns, steps=None, name="run",
              tmax_ps=TMAX_PS):
    """The cdr block of the lane at fixed codes, its inputs and loads, one transient.

    steps maps each detector input to the time of its step; without it every input stays 0.
    """
    if not 0 <= band <= 15 or not 0 <= dac <= 63:
        raise ValueError(f"band {band} or dac {dac} out of range")
    levels = {**ringsweep.code_levels("band", 4, band), **ringsweep.code_levels("dac", 6, dac)}
    steps = steps or {}
    unknown = set(steps) - {input_name for input_name, _ in INPUTS}
    if unknown:
        raise ValueError(f"no detector input {sorted(unknown)}")
    inputs = "\n".join(input_lines(input_name, steps.get(input_name))
                       for input_name, _ in INPUTS)
    return DECK.format(header=header, netlist=netlist, cdr=CDR, ibias=ringsweep.IBIAS,
                       release=RELEASE_NS, release_end=RELEASE_NS + 0.05, v_int=V_INT,
                       codes=ringsweep.source_lines(levels), inputs=inputs, loads=LOADS,
                       probes=" ".join(PROBES), tmax=tmax_ps, stop=stop_ns, name=name)


# measurement

def phase_edges(table, level):
    """Crossings of each ring phase, rises and falls apart: eight series a clock."""
    time = table["time"]
    return [crossings(time, table[name], level, direction)
            for name in PHASES for direction in ("rise", "fall")]


def sampling_edge(table, level, after_s):
    """First rise of ckb0 after the given time: the sample that opens the triplet."""
    edges = crossings(table["time"], table["v(ckb0)"], level, "rise")
    edges = edges[edges > after_s]
    if edges.size == 0:
        raise LatencyError(f"ckb0 does not rise after {after_s * 1e9:.2f} ns")
    return float(edges[0])


def ring_period(table, level, start_s):
    """Mean ck0 period from start_s to the end of the run."""
    edges = crossings(table["time"], table[PHASES[0]], level, "rise")
    edges = edges[edges >= start_s]
    if edges.size < 3:
        raise LatencyError("the ring made under three periods")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def phase_difference(reference, run, clock):
    """Phase of run ahead of reference in clocks, at the reference's crossings, in time order.

    Each holds one series of crossing times for every phase and direction. Crossing k of a
    series in one run is paired with crossing k of the same series in the other, up to the
    end of the shorter.
    """
    if len(reference) != len(run) or not reference:
        raise LatencyError("the runs hold different crossing series")
    times, shifts = [], []
    for ours, theirs in zip(reference, run):
        ours, theirs = np.asarray(ours, dtype=float), np.asarray(theirs, dtype=float)
        count = min(ours.size, theirs.size)
        if count < 3:
            raise LatencyError(f"{count} crossings in a ring phase")
        ours, theirs = ours[:count], theirs[:count]
        if np.max(np.abs(ours - theirs)) > np.min(np.diff(ours)) / 4:
            raise LatencyError("the runs' ring crossings do not pair up")
        times.append(ours)
        shifts.append(ours - theirs)
    times, shifts = np.concatenate(times), np.concatenate(shifts)
    order = np.argsort(times, kind="stable")
    return times[order], shifts[order] / clock


def latency_clocks(times, phase, t0, clock, final_clocks=FINAL_CLOCKS):
    """Latency in clocks, final phase step in clocks and the half-step time (see the module
    docstring). The final step is the mean over the last final_clocks of the record."""
    times = np.asarray(times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if times.ndim != 1 or times.shape != phase.shape or times.size < 8:
        raise LatencyError("phase record too short")
    if not np.all(np.isfinite(phase)) or np.any(np.diff(times) < 0):
        raise LatencyError("phase record is not a clean time series")
    if not clock > 0 or not times[0] < t0 < times[-1] - (final_clocks + 1) * clock:
        raise LatencyError(f"sampling edge {t0 * 1e9:.3f} ns leaves no room in the record")
    tail = times >= times[-1] - final_clocks * clock
    final = float(np.mean(phase[tail]))
    if abs(final) < LEAST_STEP:
        raise LatencyError(f"phase step of {final:.2e} clocks is no pump step")
    before = phase[times <= t0]
    if before.size == 0 or np.max(np.abs(before)) > QUIET_SHARE * abs(final):
        raise LatencyError("the phases differ before the decision")
    spread = float(np.max(phase[tail]) - np.min(phase[tail]))
    if spread > SETTLED_SHARE * abs(final):
        raise LatencyError(f"phase still moves by {spread / abs(final):.0%} of its step at "
                           "the end of the run")
    scaled = phase * np.sign(final)
    half = 0.5 * abs(final)
    after = np.nonzero((times > t0) & (scaled >= half))[0]
    if after.size == 0:
        raise LatencyError("the phase never reaches half its step")
    index = after[0]
    t_half = times[index - 1] + (half - scaled[index - 1]) * (times[index] - times[index - 1]) \
        / (scaled[index] - scaled[index - 1])
    return {"latency_clocks": float((t_half - t0 - clock / 2) / clock), "step_clocks": final,
            "t_half_s": float(t_half), "spread_clocks": spread}


def decision_count(table, level, after_s):
    """Rises of late, early, late2 and early2 after the given time, when all were low.

    At the operating point the detector's outputs may start high, and they settle within
    the first clocks."""
    time = table["time"]
    found = {}
    for name in OUTPUTS:
        if np.interp(after_s, time, table[name]) > level:
            raise LatencyError(f"{name} is still high at {after_s * 1e9:.2f} ns")
        rises = crossings(time, table[name], level, "rise")
        found[name] = int(np.count_nonzero(rises > after_s))
    return found


def response(reference_path, run_path, vdd, after_s, decision="late"):
    """Latency from the written tables of the quiet run and the run with the decision."""
    reference = spice.read_table(reference_path, ("time",) + PROBES)
    run = spice.read_table(run_path, ("time",) + PROBES)
    level = vdd / 2
    quiet = decision_count(reference, level, after_s)
    if any(quiet.values()):
        raise LatencyError(f"the quiet run made decisions: {quiet}")
    made = decision_count(run, level, after_s)
    _, output, sign = DECISIONS[decision]
    want = {name: int(name == output) for name in OUTPUTS}
    if made != want:
        raise LatencyError(f"the decision run made {made}, wants one {decision} decision of "
                           "pair a")
    t0 = sampling_edge(run, level, after_s)
    clock = ring_period(reference, level, after_s)
    times, phase = phase_difference(phase_edges(reference, level), phase_edges(run, level),
                                    clock)
    found = latency_clocks(times, phase, t0, clock)
    if found["step_clocks"] * sign <= 0:
        raise LatencyError(f"an {decision} decision moved the ring the wrong way"
                           if decision == "early" else "a late decision slowed the ring")
    return dict(found, t0_s=t0, clock_s=clock)


# runs

def measure(header, netlist, workdir, vdd, band, dac, tmax_ps=TMAX_PS, tail_ns=TAIL_NS,
            decisions=("late",)):
    """The quiet run, then one run for each decision placed on its clocks; results by
    decision."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    after = DECISION_AFTER_NS * 1e-9
    stop_ns = DECISION_AFTER_NS + tail_ns
    reference = workdir / "quiet.sp"
    reference.write_text(deck_text(header, netlist, vdd, band, dac, stop_ns, name="quiet",
                                   tmax_ps=tmax_ps))
    spice.run(reference, workdir)
    quiet = spice.read_table(workdir / "quiet.txt", ("time",) + PROBES)
    t0 = sampling_edge(quiet, vdd / 2, after)
    clock = ring_period(quiet, vdd / 2, after)
    results = {}
    for decision in decisions:
        run = workdir / f"{decision}.sp"
        run.write_text(deck_text(header, netlist, vdd, band, dac, stop_ns,
                                 steps=step_times(t0, clock, decision=decision), name=decision,
                                 tmax_ps=tmax_ps))
        spice.run(run, workdir)
        found = response(workdir / "quiet.txt", workdir / f"{decision}.txt", vdd, after,
                         decision)
        if found["t_half_s"] > (stop_ns * 1e-9 - (FINAL_CLOCKS + 2) * clock):
            raise LatencyError("the run ends too soon after the decision")
        results[decision] = dict(found, freq_hz=1.0 / clock, band=band, dac=dac)
    return results


def asymmetry_pct(late_step, early_step):
    """Difference of the late and early phase steps' sizes over their mean, in percent."""
    if not late_step > 0 or not early_step < 0:
        raise LatencyError(f"steps {late_step!r} and {early_step!r} are not a late and an "
                           "early step")
    return 100.0 * abs(late_step + early_step) / (0.5 * (late_step - early_step))
