"""Block parameters of the lane model at one corner, from short transistor simulations."""

import heapq
import itertools
import math
import re
import threading
from concurrent.futures import Future
from pathlib import Path

import numpy as np

from rxlane import latency, ringsweep, spice
from rxlane.model import loop
from rxlane.wave import crossings

UI_S = 800e-12
CLOCK_S = 1.6e-9
TARGET_HZ = ringsweep.TARGET_HZ
DAC_POINTS = (0, 16, 32, 48, 63)
MID_DAC = 32
V_INT = 0.9
V_INT_STEP = 0.1
# integrator levels; c_int_f is measured at the corner
INTEGRATOR = {"vref_mid_v": 0.9, "vref_hi_v": 1.1, "vref_lo_v": 0.7, "v_min_v": 0.4,
              "v_max_v": 1.4}
# integrator admittance: one frequency a decade, agreement between them, least Q
INTEGRATOR_HZ = (1e6, 1e7, 1e8)
INTEGRATOR_SPREAD = 0.01
INTEGRATOR_LEAST_Q = 10.0

# A corner run has no mismatch, and the fixed-seed samples of the slicer's offset row are
# taken at the typical corner only. We give the model that row's bound, so every slicer that
# passes sign-off is covered at every corner.
OFFSET_SIGMA_V = 5e-3

# The model's ring is the lane's running ring, so every point waits for the feed's bias lines.
# Reset's release kicks pcas and pbias, which return with time constants near 10 and 30 ns, and
# the ring runs fast until then: band 0, DAC 40 at ss, 110 C, 1.71 V reads +3.2 % over
# 3-12.5 ns, +1.27 % over 10-20 ns, +0.07 % over 60-70 ns and +0.01 % over 80-90 ns against
# 100-250 ns. Over 10-16 ns the gains read high as well there: K_int 2.45 against 2.14 %/V, the
# late step 1.156 against 1.105 % and the early one -1.266 against -1.113 % over 60-72 ns (band 0,
# DAC 43). A table or gains point then waits 60 ns and a refined point, which sets the lane's
# codes and preset, 80 ns. Three periods of band 15 at DAC 0 (about 2.9 ns at ss) fit in the
# table's 15 ns window.
TABLE_RUN = {"tstop_ns": 75.0, "settle_ns": 60.0, "periods": 3, "tmax_ps": 20.0}
GAINS_RUN = {"tstop_ns": 72.0, "settle_ns": 60.0, "periods": 5, "tmax_ps": 10.0}
REFINE_RUN = {"tstop_ns": 90.0, "settle_ns": 80.0, "periods": 5, "tmax_ps": 10.0}
# Each deck loads the kit and the netlists again (about a second), so the points share decks
# where the search does not wait on them. The refined points end the critical path and run
# in two decks side by side.
REFINE_DECKS = 2

# The kept band at these codes is simulated at both ends of the specified temperature range
# as well as at the corner's own, so the model's ring can follow temperature after lock. The
# runs set their temperature with option temp, and the corner header's .temp gives its own.
TEMPS_C = (-40.0, 110.0)
TEMP_DACS = (0, MID_DAC, 63)
TEMP_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)

# rough DAC slope, only to place the gains point near the target before the rows are known
DAC_STEP_GUESS = 0.0027

# slicer input: mV per cycle, the sign alternating; then +1 mV held for the kickback
SLICER_LEVELS_MV = (50, 50, 5, 5, 5, 5, 2, 2, 1, 1, 0.5, 0.5, 0.25, 0.25)
SLICER_HELD = 3
SLICER_VCM = 1.35
SLICER_FIRST_EDGE_S = 1.0e-9
DELAY_CYCLES = (2, 3, 4, 5)


# ring table

def check_row(row, band):
    if not isinstance(row, (list, tuple)) or len(row) != len(DAC_POINTS):
        raise ValueError(f"band {band}: want {len(DAC_POINTS)} frequencies, got {row!r}")
    for value in row:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise ValueError(f"band {band}: bad frequency {value!r}")
    if any(later <= earlier for earlier, later in zip(row, row[1:])):
        raise ValueError(f"band {band}: frequency does not rise with the DAC code: {row}")


def fill_table(mids, rows):
    """Sixteen rows at DAC_POINTS from every band's mid-code frequency and a few whole rows.

    A band without a row takes its shape, each point over its mid-code point, interpolated
    linearly in band between the nearest whole rows on either side (the nearest one beyond
    the ends), scaled to its own mid-code frequency.
    """
    mid_index = DAC_POINTS.index(MID_DAC)
    if sorted(mids) != list(range(16)):
        raise ValueError(f"mid-code frequencies for bands {sorted(mids)}, want 0 to 15")
    if not rows:
        raise ValueError("no whole row to take the DAC shape from")
    for band, row in rows.items():
        if band not in mids:
            raise ValueError(f"row for unknown band {band!r}")
        check_row(row, band)
    for band, value in mids.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise ValueError(f"band {band}: bad mid-code frequency {value!r}")
        if band in rows and rows[band][mid_index] != value:
            raise ValueError(f"band {band}: row and mid-code frequency differ")
    shapes = {band: np.asarray(row, dtype=float) / row[mid_index] for band, row in rows.items()}
    measured = sorted(shapes)
    table = {}
    for band in range(16):
        if band in rows:
            table[band] = [float(value) for value in rows[band]]
            continue
        below = [known for known in measured if known < band]
        above = [known for known in measured if known > band]
        if below and above:
            low, high = below[-1], above[0]
            weight = (band - low) / (high - low)
            shape = (1 - weight) * shapes[low] + weight * shapes[high]
        else:
            shape = shapes[below[-1] if below else above[0]]
        table[band] = [float(mids[band] * value) for value in shape]
    return table


def table_frequency(table, band, dac):
    """Ring frequency at v_int 0.9 V, linear in the DAC code between the table's points."""
    if not isinstance(dac, (int, np.integer)) or not 0 <= dac <= 63:
        raise ValueError(f"dac {dac!r} is not a 6-bit code")
    row = table[band]
    check_row(row, band)
    return float(np.interp(dac, DAC_POINTS, row))


def nearest_dac(row, target=TARGET_HZ):
    """DAC code whose interpolated frequency lies nearest the target."""
    check_row(row, "given")
    codes = np.arange(64)
    freqs = np.interp(codes, DAC_POINTS, row)
    return int(codes[np.argmin(np.abs(freqs - target))])


def nearest_band(mids, target=TARGET_HZ):
    """Band whose mid-code frequency lies nearest the target; ties go to the lower band."""
    if not mids:
        raise ValueError("no mid-code frequencies")
    for band, value in mids.items():
        if value is None or not math.isfinite(value) or value <= 0:
            raise ValueError(f"band {band}: bad mid-code frequency {value!r}")
    return min(sorted(mids), key=lambda band: abs(mids[band] - target))


def guess_dac(mid_freq, target=TARGET_HZ):
    code = MID_DAC + (target / mid_freq - 1) / DAC_STEP_GUESS
    return int(min(max(round(code), 0), 63))


def gains_code(mids, target=TARGET_HZ):
    """The code the loop gains are read at: the band of the mid codes read nearest the target,
    at the DAC code the mean step gives."""
    band = nearest_band(mids, target)
    return {"band": band, "dac": guess_dac(mids[band], target)}


def fill_mids(measured):
    """Mid-code frequencies of all sixteen bands from the bands simulated.

    A band between two simulated ones is interpolated linearly in log frequency. Bands 0
    and 15 must be simulated, so no band is extrapolated.
    """
    if not isinstance(measured, dict) or 0 not in measured or 15 not in measured:
        raise ValueError(f"mid-code frequencies for bands {sorted(measured)}, want 0 and 15 "
                         f"among them")
    for band, value in measured.items():
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band <= 15:
            raise ValueError(f"band {band!r} is not a 4-bit code")
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise ValueError(f"band {band}: bad mid-code frequency {value!r}")
    known = sorted(measured)
    logs = np.log([measured[band] for band in known])
    return {band: float(measured[band]) if band in measured
            else float(np.exp(np.interp(band, known, logs))) for band in range(16)}


# temperature

def header_temp_c(text):
    """The temperature a corner header sets with its one .temp line."""
    found = TEMP_LINE.findall(text)
    if len(found) != 1:
        raise ValueError(f"the header holds {len(found)} .temp lines, want one")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"the header's temperature {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"the header's temperature {found[0]!r} is not finite")
    return value


def temperature_section(band, own_temp_c, own_row, others):
    """ring.temperature: the kept band's frequencies at TEMP_DACS at every temperature,
    the corner's own taken from its row at DAC_POINTS; others maps a temperature to its
    frequencies at TEMP_DACS."""
    rows = {own_temp_c: [own_row[DAC_POINTS.index(dac)] for dac in TEMP_DACS]}
    for temp, row in others.items():
        if temp in rows:
            raise ValueError(f"temperature {temp} given twice")
        rows[temp] = list(row)
    for temp, row in rows.items():
        if len(row) != len(TEMP_DACS) or any(
                isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value) or value <= 0 for value in row):
            raise ValueError(f"bad ring frequencies at {temp} C: {row!r}")
    temps = sorted(rows)
    return {"band": band, "own_temp_c": own_temp_c, "dac_points": list(TEMP_DACS),
            "temps_c": temps, "hz": [[float(value) for value in rows[temp]] for temp in temps]}


# loop gains and pump currents

def loop_gains(base, low, high, late, early, step=V_INT_STEP):
    """k_int, the proportional steps and the integral pump currents from the five gains
    points at one code.

    low and high are at v_int 0.9 V -/+ step; late and early have both detector pairs on, which
    steer the ring's slices and the integral pump together. Pump currents are into v_int, as
    measured through the pump's series source.
    """
    for name, point in (("base", base), ("low", low), ("high", high), ("late", late),
                        ("early", early)):
        if point is None or point.get("freq") is None:
            raise ValueError(f"ring stopped at the {name} gains point")
        value = point.get("pump_vint")
        if value is None or not math.isfinite(value):
            raise ValueError(f"{name} gains point lacks pump_vint")
    f0 = base["freq"]
    k_int = (high["freq"] - low["freq"]) / f0 / (2 * step)
    up = late["freq"] / f0 - 1
    down = 1 - early["freq"] / f0
    currents = {
        "icp_up_a": late["pump_vint"] - base["pump_vint"],
        "icp_dn_a": base["pump_vint"] - early["pump_vint"],
    }
    if k_int <= 0:
        raise ValueError(f"v_int slows the ring: k_int {k_int:.4f}/V")
    if up <= 0 or down <= 0:
        raise ValueError(f"proportional path moves the ring the wrong way: {up:+.4f}, {-down:+.4f}")
    wrong = [name for name, value in currents.items() if value <= 0]
    if wrong:
        raise ValueError(f"pump current in the wrong direction: {', '.join(wrong)}")
    return {"k_int_per_v": k_int, "prop_step": (up + down) / 2, "prop_up": up,
            "prop_down": down, "cp": currents}


# slicer

def slicer_edges(time, clock, level, count):
    edges = crossings(time, clock, level, "rise")
    if edges.size < count:
        raise ValueError(f"slicer clock has {edges.size} rising edges, want {count}")
    return edges[:count]


def decisions(time, q, qb, edges, level, clock=CLOCK_S):
    """+1, -1 or 0 (undecided or changed) per cycle, read at the end of evaluation and again
    just before the next clock."""
    found = []
    for edge in edges:
        reads = np.interp([edge + 0.47 * clock, edge + 0.97 * clock], time, q), \
            np.interp([edge + 0.47 * clock, edge + 0.97 * clock], time, qb)
        high = all(reads[0] > level) and all(reads[1] < level)
        low = all(reads[0] < level) and all(reads[1] > level)
        found.append(1 if high else -1 if low else 0)
    return found


def sensitivity_v(levels_mv, signs, found):
    """Smallest level at which that level and every larger one were decided right."""
    if not (len(levels_mv) == len(signs) == len(found)) or not levels_mv:
        raise ValueError("levels, signs and decisions differ in length")
    right = {}
    for level, sign, decision in zip(levels_mv, signs, found):
        right[level] = right.get(level, True) and decision == sign
    best = None
    for level in sorted(right, reverse=True):
        if not right[level]:
            break
        best = level
    if best is None:
        raise ValueError("the largest level was decided wrong")
    return best * 1e-3


def clock_to_output(time, q, qb, edges, cycles, signs, level, clock=CLOCK_S):
    """Worst time from the clock edge to the later of q and qb crossing level."""
    worst = 0.0
    for cycle in cycles:
        edge = edges[cycle]
        rising_q = signs[cycle] > 0
        later = 0.0
        for wave, direction in ((q, "rise" if rising_q else "fall"),
                                (qb, "fall" if rising_q else "rise")):
            keep = (time >= edge) & (time <= edge + 0.5 * clock)
            found = crossings(time[keep], wave[keep], level, direction)
            if found.size == 0:
                raise ValueError(f"no output edge in the evaluation of cycle {cycle}")
            later = max(later, found[0] - edge)
        worst = max(worst, later)
    return worst


def kickback_v(time, kick, start, stop):
    """Largest differential disturbance at the inputs over the window."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError("kickback window holds no samples")
    return float(np.max(np.abs(kick[keep])))


# integrator

def capacitance_f(frequency, conductance, susceptance, spread=INTEGRATOR_SPREAD,
                  least_q=INTEGRATOR_LEAST_Q):
    """Capacitance of a node from its admittance G + jB at a few frequencies.

    The node must look like one capacitor: B positive, B over G at least least_q, and B
    over omega the same at every frequency within spread. Returns the mean of B over omega.
    """
    arrays = [np.asarray(values, dtype=float) for values in (frequency, conductance,
                                                              susceptance)]
    frequency, conductance, susceptance = arrays
    if any(array.ndim != 1 for array in arrays) or len({array.size for array in arrays}) != 1 \
            or frequency.size < 2:
        raise ValueError("want frequency, conductance and susceptance at two frequencies or "
                         "more, one value each")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("admittance holds NaN or infinity")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rise")
    if np.any(susceptance <= 0):
        raise ValueError("the node is not capacitive: susceptance not positive")
    if np.any(susceptance < least_q * np.abs(conductance)):
        raise ValueError(f"the node is lossy: Q under {least_q:g}")
    values = susceptance / (2 * np.pi * frequency)
    mean = float(np.mean(values))
    if np.max(np.abs(values / mean - 1)) > spread:
        raise ValueError(f"capacitance changes with frequency: {values}")
    return mean


def integrator_deck(header, netlist):
    """The integrator with int_hold low, as in tracking, driven on v_int with 1 V ac."""
    return f"""* integrator capacitance with its switches open
.include {header}
.include {netlist}
.option num_threads=1
vdd vdd 0 {{vdd}}
vhold int_hold 0 0
vref vref_mid 0 {V_INT}
vint v_int 0 dc {V_INT} ac 1
xint int_hold vref_mid v_int vdd 0 integ
.option klu
.save i(vint)
.control
set wr_singlescale
set wr_vecnames
ac dec 1 {INTEGRATOR_HZ[0]:g} {INTEGRATOR_HZ[-1]:g}
let conductance = -real(i(vint))
let susceptance = -imag(i(vint))
wrdata integ.txt conductance susceptance
.endc
.end
"""


# decks

# the ring's phases swing from 0 V to vring, about 1 V
RING_SWING_V = 1.0


def slicer_deck(header, netlist, vdd):
    """Data slicer clocked by a clock buffer, inputs behind 400 ohm, outputs on 10 fF.

    The buffer also carries about the detector's and deserializer's clock load, as on ckb0.
    """
    cycles = len(SLICER_LEVELS_MV) + SLICER_HELD
    signs = slicer_signs()
    levels = [sign * level for sign, level in zip(signs, SLICER_LEVELS_MV)] + [1.0] * SLICER_HELD
    # the input changes half way through the reset phase of the cycle before
    plus = [f"0 {SLICER_VCM + levels[0] * 5e-4:.6f}"]
    minus = [f"0 {SLICER_VCM - levels[0] * 5e-4:.6f}"]
    for cycle in range(1, cycles):
        at = SLICER_FIRST_EDGE_S + (cycle - 1) * CLOCK_S + 0.95e-9
        for wave, sign in ((plus, 1), (minus, -1)):
            wave.append(f"{at:.4e} {SLICER_VCM + sign * levels[cycle - 1] * 5e-4:.6f}")
            wave.append(f"{at + 50e-12:.4e} {SLICER_VCM + sign * levels[cycle] * 5e-4:.6f}")
    stop = SLICER_FIRST_EDGE_S + cycles * CLOCK_S
    return f"""* slicer clock to output, sensitivity and kickback
.include {header}
.include {netlist}
.option num_threads=1
vdd vdd 0 {{vdd}}
vddk vddk 0 {{vdd}}
vck ck_src 0 pulse(0 {RING_SWING_V} {SLICER_FIRST_EDGE_S - 0.2e-9:.4e} 100p 100p 0.7n 1.6n)
vckb ckb_src 0 pulse({RING_SWING_V} 0 {SLICER_FIRST_EDGE_S - 0.2e-9:.4e} 100p 100p 0.7n 1.6n)
rck ck_src ck 50
rckb ckb_src ckb 50
xbuf ck ckb clk vddk 0 clkbuf
cclk clk 0 40f
vsrcp srcp 0 pwl({' '.join(plus)})
vsrcn srcn 0 pwl({' '.join(minus)})
rsp srcp inp 400
rsn srcn inn 400
xdut inp inn clk q qb vdd 0 strongarm
cq q 0 10f
cqb qb 0 10f
.option klu
.save v(clk) v(q) v(qb) v(inp) v(srcp) v(inn) v(srcn)
.control
set wr_singlescale
set wr_vecnames
tran 5p {stop:.4e} 0 5p
let kick = (v(inp) - v(srcp)) - (v(inn) - v(srcn))
wrdata slicer.txt v(clk) v(q) v(qb) kick
.endc
.end
"""


def slicer_signs():
    return [1 if cycle % 2 == 0 else -1 for cycle in range(len(SLICER_LEVELS_MV))]


def write_and_run(workdir, name, text):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / name
    deck.write_text(text)
    spice.run(deck, workdir)
    return workdir


def run_slicer(header, netlist, workdir, vdd):
    workdir = write_and_run(workdir, "slicer.sp", slicer_deck(header, netlist, vdd))
    table = spice.read_table(workdir / "slicer.txt", ["time", "v(clk)", "v(q)", "v(qb)", "kick"])
    time = table["time"]
    half = vdd / 2
    cycles = len(SLICER_LEVELS_MV) + SLICER_HELD
    edges = slicer_edges(time, table["v(clk)"], half, cycles)
    signs = slicer_signs()
    found = decisions(time, table["v(q)"], table["v(qb)"], edges[:len(signs)], half)
    held = edges[len(signs)]
    return {
        "clk_to_q_s": clock_to_output(time, table["v(q)"], table["v(qb)"], edges, DELAY_CYCLES,
                                      signs, half),
        "sensitivity_v": sensitivity_v(list(SLICER_LEVELS_MV), signs, found),
        "offset_sigma_v": OFFSET_SIGMA_V,
        "kickback_v": kickback_v(time, table["kick"], held - 0.4e-9, time[-1]),
    }


def run_latency(header, netlist, workdir, vdd, band, dac):
    """Loop delay in clocks: the lane's cdr block at these codes, its phase response to one
    late decision (rxlane.latency)."""
    return latency.measure(header, netlist, workdir, vdd, band, dac)["late"]["latency_clocks"]


def run_integrator(header, netlist, workdir):
    workdir = write_and_run(workdir, "integ.sp", integrator_deck(header, netlist))
    table = spice.read_table(workdir / "integ.txt", ["frequency", "conductance", "susceptance"])
    if table["frequency"].size != len(INTEGRATOR_HZ) or \
            not np.allclose(table["frequency"], INTEGRATOR_HZ, rtol=1e-6):
        raise ValueError(f"integrator admittance at {table['frequency']} Hz, want "
                         f"{INTEGRATOR_HZ}")
    return capacitance_f(table["frequency"], table["conductance"], table["susceptance"])


def ring_points(header, netlist, workdir, vdd, points, run, pump=False, deck_name="ring.sp"):
    return ringsweep.measure_points(header, netlist, workdir, vdd, points, deck_name=deck_name,
                                    pump=pump, **run)


def frequencies(points, found, what, run=TABLE_RUN):
    """Frequency by (band, dac); fails where the ring stopped or the run was too short."""
    if len(found) != len(points):
        raise ValueError(f"{len(found)} results for {len(points)} points in the {what}")
    result = {}
    for point, value in zip(points, found):
        if value["freq"] is None:
            raise ValueError(f"ring stopped in the {what} at band {point['band']}, dac "
                             f"{point['dac']}, or made under {run['periods'] + 1} rising edges "
                             f"from {run['settle_ns']:g} to {run['tstop_ns']:g} ns")
        result[(point["band"], point["dac"])] = value["freq"]
    return result


# running

WORKERS = 4
# urgency: on the way to the refined points, the channel, the other block runs
URGENT, SOON, LATER = 0, 1, 2


class Runner:
    """Simulations on a few threads, one ngspice each, the most urgent first.

    Runs are not cut short, so until release() a job below URGENT starts only if
    `reserve` threads then stay idle for the urgent ones still to come. Urgent runs count
    too, so a long urgent run does not take the band search's thread. The threads start on
    start(), so the first jobs are taken by urgency and not in the order they came. Jobs
    must not wait on other jobs; a function that does runs beside them on a thread of its
    own. Leaving the block on a failure cancels the jobs not yet begun and waits for those
    running.
    """

    def __init__(self, workers=WORKERS, reserve=1):
        if not 0 <= reserve < workers:
            raise ValueError(f"reserve {reserve} of {workers} workers")
        self.workers = workers
        self.reserve = reserve
        self.heap = []
        self.order = itertools.count()
        self.changed = threading.Condition()
        self.threads = [threading.Thread(target=self.work, daemon=True) for _ in range(workers)]
        self.side = []
        self.running = 0
        self.started = False
        self.closed = False

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        self.close(cancel=kind is not None)
        return False

    def start(self):
        with self.changed:
            if self.started:
                return
            self.started = True
        for thread in self.threads:
            thread.start()

    def release(self):
        with self.changed:
            self.reserve = 0
            self.changed.notify_all()

    def submit(self, urgency, function, *args, **keywords):
        future = Future()
        with self.changed:
            if self.closed:
                raise RuntimeError("simulation runner already closed")
            heapq.heappush(self.heap, (urgency, next(self.order), future, function, args,
                                       keywords))
            self.changed.notify_all()
        return future

    def beside(self, function, *args, **keywords):
        future = Future()
        thread = threading.Thread(target=settle, args=(future, function, args, keywords),
                                  daemon=True)
        self.side.append(thread)
        thread.start()
        return future

    def take(self):
        """The next job this thread may run, or None once closed and drained."""
        with self.changed:
            while True:
                if self.heap and (self.heap[0][0] == URGENT or
                                  self.running < self.workers - self.reserve):
                    self.running += 1
                    return heapq.heappop(self.heap)
                if self.closed and not self.heap:
                    return None
                self.changed.wait()

    def work(self):
        while True:
            job = self.take()
            if job is None:
                return
            _, _, future, function, args, keywords = job
            settle(future, function, args, keywords)
            with self.changed:
                self.running -= 1
                self.changed.notify_all()

    def close(self, cancel=False):
        with self.changed:
            self.closed = True
            self.reserve = 0
            if cancel:
                for job in self.heap:
                    job[2].cancel()
                self.heap.clear()
            self.changed.notify_all()
        self.start()
        for thread in self.threads + self.side:
            thread.join()


def settle(future, function, args, keywords):
    if not future.set_running_or_notify_cancel():
        return
    try:
        future.set_result(function(*args, **keywords))
    except BaseException as failure:
        future.set_exception(failure)


def measure(header, netlist, workdir, vdd, corner, runner=None, refine_at=None):
    """Every block parameter of the model except the pulses, at one corner.

    The mid codes simulated are those the acquisition's band search reads, and bands 0 and
    15; the whole rows are those of band 0 and of the band the search keeps. Beside the
    shared keys, ring.measured_mids and ring.measured_rows list them (fill_mids and
    fill_table fill in the others), and ring.gains_code gives the code of k_int and
    prop_step. prop_step, prop_up, prop_down and the pump currents are for both detector
    pairs firing together.
    ring.temperature holds the kept band at TEMP_DACS at TEMPS_C and at the header's own
    temperature (temperature_section).

    refine_at, if given, takes a parameter set holding the ring table so far and returns a
    band and DAC codes; ring.refined then holds those codes simulated as in the lane.
    """
    if runner is None:
        with Runner() as own:
            return measure(header, netlist, workdir, vdd, corner, own, refine_at)
    workdir = Path(workdir).resolve()
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    own_temp = header_temp_c(Path(header).read_text())

    def points_job(urgency, name, points, run=TABLE_RUN, pump=False, deck_name="ring.sp"):
        return points, runner.submit(urgency, ring_points, header, netlist, workdir / name,
                                     vdd, points, run, pump, deck_name)

    def found_in(job, what, run=TABLE_RUN):
        points, future = job
        return frequencies(points, future.result(), what, run)

    # the search's first band, then band 0's row and band 15's mid code in one deck
    first = loop.SEARCH_BITS[0]
    mid_jobs = {first: points_job(URGENT, f"mid{first:02d}", [{"band": first, "dac": MID_DAC}])}
    ends_job = points_job(URGENT, "ends", [{"band": 0, "dac": dac} for dac in DAC_POINTS]
                          + [{"band": 15, "dac": MID_DAC}])
    slicer_job = runner.submit(LATER, run_slicer, header, netlist, workdir / "slicer", vdd)
    integrator_job = runner.submit(LATER, run_integrator, header, netlist,
                                   workdir / "integrator")
    runner.start()

    # the band search, one mid code at a time
    def mid_of(band):
        if band in (0, 15):
            return found_in(ends_job, "table ends")[(band, MID_DAC)]
        if band not in mid_jobs:
            mid_jobs[band] = points_job(URGENT, f"mid{band:02d}",
                                        [{"band": band, "dac": MID_DAC}])
        return found_in(mid_jobs[band], "mid codes")[(band, MID_DAC)]

    band = loop.search_band(mid_of)

    # the kept band's row, and its DAC ends and middle at both ends of the temperature range
    row_job = None if band == 0 else points_job(
        URGENT, f"row{band:02d}", [{"band": band, "dac": dac} for dac in DAC_POINTS
                                   if dac != MID_DAC])
    temp_job = points_job(LATER, "temps", [{"band": band, "dac": dac, "temp": temp}
                                           for temp in TEMPS_C if temp != own_temp
                                           for dac in TEMP_DACS])

    # gains near the target
    mids = {key: mid_of(key) for key in sorted(set(mid_jobs) | {0, 15})}
    code = gains_code(mids)
    gains_job = points_job(LATER, "gains", [dict(code), dict(code, v_int=V_INT - V_INT_STEP),
                                            dict(code, v_int=V_INT + V_INT_STEP),
                                            dict(code, pump="late"), dict(code, pump="early")],
                           GAINS_RUN, pump=True)
    latency_job = runner.submit(LATER, run_latency, header, netlist, workdir / "latency", vdd,
                                code["band"], code["dac"])

    def row_of(row_band):
        found = found_in(ends_job if row_band == 0 else row_job, "table")
        return [mids[row_band] if dac == MID_DAC else found[(row_band, dac)]
                for dac in DAC_POINTS]

    def ring_section(rows):
        return {"dac_points": list(DAC_POINTS),
                "bands": {str(key): row for key, row in fill_table(fill_mids(mids), rows).items()}}

    rows = {band: row_of(band)}
    refine_jobs = []
    if refine_at is not None:
        chosen = refine_at({"ring": ring_section(rows)})
        check_codes(*chosen)
        if chosen[0] != band:
            raise ValueError(f"refined points asked at band {chosen[0]}, the search kept "
                             f"band {band}")
        for part in refine_parts(chosen[1]):
            refine_jobs.append(points_job(URGENT, f"refine/dac{part[0]:02d}",
                                          [{"band": band, "dac": dac} for dac in part],
                                          REFINE_RUN, True, "refine.sp"))
    runner.release()

    exact = {}
    for points, future in refine_jobs:
        exact.update({dac: freq for (_, dac), freq in
                      found_in((points, future), "refined points", REFINE_RUN).items()})

    rows[0] = row_of(0)
    gains = loop_gains(*gains_job[1].result())
    temp_points, temp_found = temp_job[0], temp_job[1].result()
    frequencies(temp_points, temp_found, "temperature points")
    others = {}
    for point, value in zip(temp_points, temp_found):
        others.setdefault(point["temp"], []).append(value["freq"])
    temperature = temperature_section(band, own_temp, rows[band], others)
    ring = dict(ring_section(rows), measured_mids=sorted(mids), measured_rows=sorted(rows),
                gains_code=code, k_int_per_v=gains["k_int_per_v"],
                prop_step=gains["prop_step"], prop_up=gains["prop_up"],
                prop_down=gains["prop_down"], temperature=temperature)
    if refine_at is not None:
        if refine_at({"ring": ring}) != chosen:
            raise ValueError("the whole ring table moves the refined points")
        ring["refined"] = {"band": chosen[0],
                           "dac": {str(dac): freq for dac, freq in exact.items()}}
    return {
        "corner": corner,
        "vdd": vdd,
        "ui_s": UI_S,
        "slicer": slicer_job.result(),
        "pd": {"latency_clocks": latency_job.result()},
        "cp": gains["cp"],
        "integrator": dict(INTEGRATOR, c_int_f=integrator_job.result()),
        "ring": ring,
    }


def check_codes(band, dacs):
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band <= 15:
        raise ValueError(f"band {band!r} is not a 4-bit code")
    if not dacs or any(isinstance(dac, bool) or not isinstance(dac, int) or not 0 <= dac <= 63
                       for dac in dacs):
        raise ValueError(f"dac codes {dacs!r} are not 6-bit codes")


def refine_parts(dacs, decks=REFINE_DECKS):
    """The refined codes in runs of neighbours, one deck each."""
    size = -(-len(dacs) // decks)
    return [list(dacs[start:start + size]) for start in range(0, len(dacs), size)]
