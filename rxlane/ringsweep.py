"""Band and DAC selection, start-up and drift of the ring oscillator from short transistor runs."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rxlane import spice
from rxlane.wave import check_wave, duty_pct, rising_edges
from rxlane.worst import worst

TARGET_HZ = 625e6
DAC_POINTS = (0, 32, 63)
BANDS = tuple(range(16))

IBIAS = 20e-6

# A short run waits 3 ns, past the first period after reset: at 340 MHz (the extracted ring's
# band 15 at DAC 0 and ss) that still leaves two whole periods. The 20 ps step reads about
# 0.02 % fast against the lane's 10 ps. The current-fed ring has not settled from reset's
# release by then, nor by the end of the gains run (figures in rxlane.model.blocks, whose
# points wait for it), so these runs read the early ring.
SWEEP_RUN = {'tstop_ns': 12.5, 'settle_ns': 3.0, 'periods': 2, 'tmax_ps': 20.0}
GAINS_RUN = {'tstop_ns': 16.0, 'settle_ns': 10.0, 'periods': 2, 'tmax_ps': 5.0}
PUMP_STATES = {'idle': (0, 0, 0, 0), 'late': (0, 1, 0, 1), 'early': (1, 0, 1, 0)}

# At most four ngspice processes at once, one thread each
WORKERS = 4

# Start-up. From the supply ramp the bias, DAC and V-to-I settle within 0.3 mV about 510 ns
# after the ramp at ss, -40 C and 1.71 V, so rst_n is held for twice that. The latched run
# holds the equal-node state for 3 ns and then pulses rst_n for the sequencer's shortest lane
# reset, 8 periods of the 31.25 MHz reference: a 3 ns pulse leaves band 15 at ss, -40 C and
# 1.71 V only partly preset, and it falls back into the latched state. The held run starts
# from the equal-node state with rst_n high and no reset at all, so the ring must leave that
# state by itself. In every mode the ring must then make at least START_CYCLES full-swing
# cycles within START_PERIODS of its free-running period, so a ring that starts and collapses
# again after a few cycles fails too.
# The reset phases are quiet, so the step is limited only by the truncation error there.
RAMP_NS = 5.0
RAMP_HOLD_NS = 1000.0
LATCH_HOLD_NS = 3.0
LATCH_PULSE_NS = 256.0
START_PERIODS = 24
START_CYCLES = 20
START_TMAX_NS = 50.0
START_SWING = (0.2, 0.8)
START_MODES = ('ramp', 'latched', 'held')

# The extracted ring with its feed costs about 70 CPU s a start-up run, so the held start runs
# in the fastest, middle and slowest bands, and the range points start those bands alone.
HELD_BANDS = (0, 8, 15)
RANGE_START_BANDS = (0, 8, 15)

# The nodes that reset presets and the rail each is pulled to (1 for vring, 0 for vss); read
# 1 ns before release
PRESETS = (('ck0', 1), ('ck180', 0), ('xring.na3', 0), ('xring.nb3', 1))
PRESET_READ_NS = 1.0
VRING = 'v(xring.vring)'
START_PROBES = ['v(ck0)', 'v(ck180)', 'v(xring.na3)', 'v(xring.nb3)', VRING]

# Every stage output pair pulled to one level, alternating from stage to stage. The high level
# is the middle of vring's 0.85-1.2 V over the range, and vring starts there too.
LATCHED_NETS = (('ck0', 0), ('ck180', 0), ('xring.na1', 1), ('xring.nb1', 1),
                ('ck90', 0), ('ck270', 0), ('xring.na3', 1), ('xring.nb3', 1),
                ('xring.vring', 1))
LATCHED_HIGH_V = 1.0

# The held run starts ck0 10 mV above ck180, as noise or mismatch would. With the halves exactly
# equal the simulator keeps the balance point even where it is unstable.
HELD_KICK_V = 0.01

# Ends of the specified temperature range
DRIFT_TEMPS = (-40.0, 110.0)

# Ring, DAC and V-to-I fed by the bias cell from the lane's 20 uA, the detector's early and late
# pairs and prop_gear from bench sources (low unless a point sets a pump state), the pump on
# v_int where a point asks for it, and the four clock buffers, each on its phase and the
# opposite one, with about the slicer, detector and deserializer load behind them (110 fF more
# there moves the ring by under 0.001 %), and the lane's wire estimates between the drawn ring
# and those blocks. The CTLE and spare copies of the bias cell stay open: the copies share only
# the pfet gate, so their loads do not move the DAC and V-to-I copies.
DECK = """* ring band and DAC sweep
.include {header}
.include {netlist}
.option num_threads=1 klu
vdd vdd 0 {supply}
vddl vddl 0 {{vdd}}
vddb vddb 0 {supply}
ibias vddb ibias {ibias}
xbias ibias ib_ctle ib_dac ib_vtoi ib_cp ib_spare vddb 0 bias
iprop vdd ictl dc 0
vint v_int 0 dc {v_int}
vrst rst_n 0 {reset}
vpe early 0 dc 0
vpl late 0 dc 0
vpe2 early2 0 dc 0
vpl2 late2 0 dc 0
vgear prop_gear 0 dc 0
{sources}
xring ck0 ck90 ck180 ck270 ictl early late early2 late2 prop_gear band3 band2 band1 band0 rst_n vdd 0 ring
xdac ictl_src dac5 dac4 dac3 dac2 dac1 dac0 ib_dac vdd 0 dac
xvtoi v_int ictl_src ib_vtoi vdd 0 vtoi
vsense ictl_src ictl dc 0
{pump}
cw0 ck0 0 10f
cw90 ck90 0 10f
cw180 ck180 0 10f
cw270 ck270 0 10f
cwictl ictl 0 10f
xl0 ck0 ck180 ckb0 vddl 0 clkbuf
xl1 ck90 ck270 ckb90 vddl 0 clkbuf
xl2 ck180 ck0 ckb180 vddl 0 clkbuf
xl3 ck270 ck90 ckb270 vddl 0 clkbuf
cl0 ckb0 0 40f
cl1 ckb90 0 40f
cl2 ckb180 0 40f
cl3 ckb270 0 40f
{extra}
.control
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""

# The pump's output reaches v_int through a zero-volt source, so its current is read at the
# ring's own operating point.
PUMP = """vhold int_hold 0 dc 0
vpv v_int v_int_cp 0
xcp early late early2 late2 int_hold v_int_cp ib_cp vddb 0 cp"""
PUMP_SOURCES = ('vpe', 'vpl', 'vpe2', 'vpl2')
BUFFERED = ('ckb0', 'ckb90', 'ckb180', 'ckb270')


def code_levels(prefix, width, code, vdd_name='vdd'):
    """Bench sources for one binary code, LSB first in the names."""
    return {f'{prefix}{bit}': ((code >> bit) & 1) for bit in range(width)}


def source_lines(levels):
    return '\n'.join(f'v{name} {name} 0 dc {{vdd*{level}}}' for name, level in sorted(levels.items()))


def alter_lines(levels, vdd):
    return '\n'.join(f'alter v{name} dc={vdd * level:.4f}' for name, level in sorted(levels.items()))


def supply_lines(vdd):
    """Every bench supply at one level; the bias current and v_int stay as they are."""
    return '\n'.join(f'alter {name} dc={vdd:.4f}' for name in ('vdd', 'vddl', 'vddb'))


def pump_lines(state, vdd):
    if state not in PUMP_STATES:
        raise ValueError(f'unknown pump state {state!r}')
    return '\n'.join(f'alter {name} dc={vdd * level:.4f}'
                     for name, level in zip(PUMP_SOURCES, PUMP_STATES[state]))


def point_probes(pump=False, feed=(), buffered=False):
    """Vectors a point writes: the sweep's own, the pump's current into v_int with the pump,
    the feed devices' drain-source and saturation voltages and vring with feed devices, and
    the buffered clocks with buffered."""
    probes = ['v(ck0)', 'v(ck90)', 'i(vdd)', 'i(vsense)']
    if pump:
        probes.append('i(vpv)')
    if feed:
        probes += feed_probes(feed) + [VRING]
    if buffered:
        probes += [f'v({name})' for name in BUFFERED]
    return probes


def point_deck(header, netlist, vdd, points, tstop_ns, v_int=0.9, release_ns=0.3, pump=False,
               tmax_ps=5.0, feed=(), buffered=False):
    """A deck running one transient per point; each point writes its own table.

    A point's 'dvdd' moves every supply and code level by that much, and its 'pump' state sets
    the early and late pairs, which reach the ring and, when it is attached, the pump. Feed
    devices are (role, device) pairs from feed_devices.
    """
    first = points[0]
    levels = {**code_levels('band', 4, first['band']), **code_levels('dac', 6, first['dac'])}
    reset = f'pwl(0 0 {release_ns}n 0 {release_ns + 0.05}n {{vdd}})'
    probes = ' '.join(point_probes(pump, feed, buffered))
    if len({'temp' in point for point in points}) > 1:
        raise ValueError('either every point of a deck sets its temperature or none does')
    runs = [f'save {probes}']
    for index, point in enumerate(points):
        levels = {**code_levels('band', 4, point['band']), **code_levels('dac', 6, point['dac'])}
        if 'temp' in point:
            runs.append(f'option temp={float(point["temp"]):g}')
        level = vdd + point.get('dvdd', 0.0)
        runs.append(supply_lines(level))
        runs.append(alter_lines(levels, level))
        runs.append(pump_lines(point.get('pump', 'idle'), level))
        runs.append(f'alter iprop dc={point.get("iprop", 0.0):.4e}')
        runs.append(f'alter vint dc={point.get("v_int", v_int):.4f}')
        runs.append(f'alter ibias dc={point.get("ibias", IBIAS):.4e}')
        runs.append(f'tran {tmax_ps}p {tstop_ns}n 0 {tmax_ps}p')
        runs.append(f'wrdata point{index}.txt {probes}')
        runs.append('destroy all')
    return DECK.format(header=header, netlist=netlist, v_int=v_int, reset=reset, supply='{vdd}',
                       ibias=f'dc {IBIAS}', sources=source_lines(levels),
                       pump=PUMP if pump else '', extra='', runs='\n'.join(runs))


def frequency(time, wave, level, settle, periods):
    """Mean frequency over the last periods after settle; None when the ring does not run."""
    edges = rising_edges(time, wave, level)
    edges = edges[edges >= settle]
    if edges.size < periods + 1:
        return None
    edges = edges[-(periods + 1):]
    return periods / (edges[-1] - edges[0])


def phase_deg(time, lead, lag, level, settle):
    """Delay of lag's rising edge after lead's, in degrees of the period."""
    lead_edges = rising_edges(time, lead, level)
    lag_edges = rising_edges(time, lag, level)
    lead_edges = lead_edges[lead_edges >= settle]
    if lead_edges.size < 3:
        return None
    period = np.mean(np.diff(lead_edges))
    start = lead_edges[-2]
    after = lag_edges[lag_edges > start]
    if after.size == 0:
        return None
    return (after[0] - start) / period * 360.0


def count_cycles(time, wave, level, after):
    """Rising edges of wave through level after a given time."""
    return int(np.count_nonzero(rising_edges(time, wave, level) > after))


def swing_cycles(time, wave, vring, after):
    """Full-swing cycles after a given time, each a fall below 20 % and a rise above 80 % of
    vring's mean over the same window; vring is its waveform on the same time steps, or a
    level."""
    time, wave = check_wave(time, wave)
    if np.ndim(vring) == 0:
        top = float(vring)
    else:
        time, vring = check_wave(time, vring)
        top = window_mean(time, vring, after)
    if not top > 0:
        raise ValueError(f'vring reads {top!r} V')
    low, high = (fraction * top for fraction in START_SWING)
    keep = time > after
    cycles, armed = 0, False
    for value in wave[keep]:
        if value < low:
            armed = True
        elif value > high and armed:
            cycles += 1
            armed = False
    return cycles


def code_followers(levels):
    """Code inputs that follow vdd up its ramp, so a run can change them with alter."""
    return '\n'.join(f'e{name} {name} 0 vdd 0 {level}' for name, level in sorted(levels.items()))


def latched_nets(netlist, high=LATCHED_HIGH_V, kick=0.0):
    """The .ic line of the equal-node state, ck0 moved by kick; fails when the ring lacks the
    nets it names."""
    text = Path(netlist).read_text()
    body = re.search(r'^\.subckt\s+ring\s.*?^\.ends', text, re.M | re.S | re.I)
    if body is None:
        raise ValueError(f'{netlist} holds no ring subcircuit')
    for net, _ in LATCHED_NETS:
        name = net.split('.')[-1]
        if not re.search(rf'(?<![\w.])({re.escape(name)})(?![\w.])', body.group(0)):
            raise ValueError(f'the ring has no net {name} for the latched state')
    return '.ic ' + ' '.join(f'v({net})={high * level + (kick if net == "ck0" else 0.0):g}'
                             for net, level in LATCHED_NETS)


def startup_release_ns(mode):
    """Release of rst_n in a start-up run; the held run has no reset."""
    if mode == 'ramp':
        return RAMP_HOLD_NS
    if mode == 'latched':
        return LATCH_HOLD_NS + LATCH_PULSE_NS
    if mode == 'held':
        return 0.0
    raise ValueError(f'unknown start-up mode {mode!r}')


def startup_deck(header, netlist, vdd, runs, mode):
    """One start-up transient per run ({band, dac, window_ns}), all in one mode.

    'ramp' brings the supply and bias up with rst_n low; 'latched' starts from the equal-node
    state with the ring enabled and then pulses rst_n; 'held' starts from that state with the
    ring enabled and never resets it.
    """
    if not runs:
        raise ValueError('no start-up runs')
    release = startup_release_ns(mode)
    first = {**code_levels('band', 4, runs[0]['band']), **code_levels('dac', 6, runs[0]['dac'])}
    if mode == 'ramp':
        supply = f'pwl(0 0 {RAMP_NS}n {{vdd}})'
        reset = f'pwl(0 0 {release}n 0 {release + 0.05}n {{vdd}})'
        ibias = f'pwl(0 0 {RAMP_NS}n {IBIAS})'
        extra = ''
    elif mode == 'latched':
        supply = '{vdd}'
        pulse = LATCH_HOLD_NS
        reset = (f'pwl(0 {{vdd}} {pulse}n {{vdd}} {pulse + 0.05}n 0 {release}n 0 '
                 f'{release + 0.05}n {{vdd}})')
        ibias = f'dc {IBIAS}'
        extra = latched_nets(netlist)
    else:
        supply = '{vdd}'
        reset = '{vdd}'
        ibias = f'dc {IBIAS}'
        extra = latched_nets(netlist, kick=HELD_KICK_V)
    probes = ' '.join(START_PROBES)
    lines = [f'save {probes}']
    for index, run in enumerate(runs):
        if run.get('window_ns') is None or not run['window_ns'] > 0:
            raise ValueError(f'start-up window {run.get("window_ns")!r} ns')
        levels = {**code_levels('band', 4, run['band']), **code_levels('dac', 6, run['dac'])}
        lines += [f'alter e{name} gain={level}' for name, level in sorted(levels.items())]
        lines.append(f'tran 20p {release + run["window_ns"]:.3f}n 0 {START_TMAX_NS}n')
        lines.append(f'wrdata start{index}.txt {probes}')
        lines.append('destroy all')
    return DECK.format(header=header, netlist=netlist, v_int=0.9, reset=reset, supply=supply,
                       ibias=ibias, sources=code_followers(first), pump='', extra=extra,
                       runs='\n'.join(lines))


def preset_levels(table, vdd, at):
    """Distance of each preset node from its rail at a time in reset, as a share of vdd: a
    high preset from vring at the same instant, a low one from vss."""
    time = table['time']
    if not time[0] <= at <= time[-1]:
        raise ValueError(f'{at:.3e} s lies outside the start-up run')
    top = float(np.interp(at, time, table[VRING]))
    return {net.split('.')[-1]: abs(float(np.interp(at, time, table[f'v({net})'])) - top * rail)
            / vdd for net, rail in PRESETS}


def startup_result(table, vdd, mode, run):
    """Full-swing cycles after release, the fewer of ck0 and ck180; the presets' distance from
    their rails just before release, where there is a reset; and in the latched run the
    cycles of ck0 before the reset pulse."""
    release = startup_release_ns(mode) * 1e-9
    time, vring = table['time'], table[VRING]
    presets = {} if mode == 'held' else preset_levels(table, vdd,
                                                      release - PRESET_READ_NS * 1e-9)
    cycles = min(swing_cycles(time, table['v(ck0)'], vring, release),
                 swing_cycles(time, table['v(ck180)'], vring, release))
    before = 0
    if mode == 'latched':
        hold = time < LATCH_HOLD_NS * 1e-9
        before = swing_cycles(time[hold], table['v(ck0)'][hold], vring[hold], 0.0)
    return dict(run, mode=mode, cycles=cycles, before=before, presets=presets)


def startup_tasks(header, netlist, workdir, vdd, runs, decks_per_mode=2, held_bands=HELD_BANDS):
    """Callables that each run one start-up deck and return its results, for parallel().

    The held mode runs only the bands in held_bands, or every run with None."""
    workdir = Path(workdir).resolve()
    tasks = []
    for mode in START_MODES:
        mode_runs = runs if mode != 'held' or held_bands is None else \
            [run for run in runs if run['band'] in held_bands]
        for number, chunk in enumerate(split(mode_runs, decks_per_mode)):
            folder = workdir / f'{mode}{number}'

            def task(folder=folder, chunk=chunk, mode=mode):
                folder.mkdir(parents=True, exist_ok=True)
                deck = folder / 'startup.sp'
                deck.write_text(startup_deck(header, netlist, vdd, chunk, mode))
                spice.run(deck, folder)
                return [startup_result(spice.read_table(folder / f'start{index}.txt',
                                                        ['time'] + START_PROBES),
                                       vdd, mode, run)
                        for index, run in enumerate(chunk)]
            tasks.append(task)
    return tasks


def startup_runs(table, extra=()):
    """Every band at mid DAC code, and any extra (band, dac, freq), each with its window.

    A run whose ring did not run in the sweep gets no window; startup_summary counts it as
    failed from every state."""
    runs = []
    for band in sorted(table):
        row = table[band]
        freq = None if row is None else row[DAC_POINTS.index(32)]
        runs.append(dict(band=band, dac=32, freq=freq))
    runs += [dict(band=band, dac=dac, freq=freq) for band, dac, freq in extra]
    for run in runs:
        run['window_ns'] = None if run['freq'] is None else START_PERIODS / run['freq'] * 1e9
    return runs


def worst_preset(results):
    """The run and node whose preset lies farthest from its rail, and that distance."""
    entries = [(result, net, share) for result in results
               for net, share in result['presets'].items()]
    if not entries:
        raise ValueError('no preset levels')
    return worst(entries, key=lambda entry: entry[2], bad='high')


def startup_summary(results, skipped=()):
    """start_ok and the worst run; a run the sweep found stopped counts as no cycles."""
    entries = list(results) + [dict(run, mode=mode, cycles=0, before=0)
                               for run in skipped for mode in START_MODES]
    if not entries:
        raise ValueError('no start-up results')
    for mode in START_MODES:
        if not any(entry['mode'] == mode for entry in entries):
            raise ValueError(f'no start-up result from the {mode} state')
    worst_entry = worst(entries, key=lambda entry: entry['cycles'], bad='low')
    by_mode = {mode: worst([entry for entry in entries if entry['mode'] == mode],
                           key=lambda entry: entry['cycles'], bad='low')
               for mode in START_MODES}
    return {'start_ok': int(worst_entry['cycles'] >= START_CYCLES),
            'worst': worst_entry, 'by_mode': by_mode}


def split(items, parts):
    """Deal items round-robin into at most `parts` non-empty lists."""
    if parts < 1:
        raise ValueError('at least one part')
    return [items[index::parts] for index in range(parts) if items[index::parts]]


def merge(parts):
    """Undo split: the results of each part back in the order of the items."""
    merged = [None] * sum(len(part) for part in parts)
    for number, part in enumerate(parts):
        if len(merged[number::len(parts)]) != len(part):
            raise ValueError('parts of unequal length do not come from split')
        merged[number::len(parts)] = part
    return merged


def parallel(tasks, workers=None):
    """Run zero-argument callables, each one ngspice process, at most `workers` (by default
    WORKERS) at once."""
    tasks = list(tasks)
    if not tasks:
        return []
    workers = workers or WORKERS
    with ThreadPoolExecutor(max_workers=min(workers, len(tasks))) as pool:
        futures = [pool.submit(task) for task in tasks]
        return [future.result() for future in futures]


def check_table(table):
    """Validate {band: (f_dac0, f_dac32, f_dac63)}; a band whose ring did not run is None."""
    if not isinstance(table, dict) or not table:
        raise ValueError('empty band table')
    for band, row in table.items():
        if not isinstance(band, int) or not 0 <= band <= 15:
            raise ValueError(f'band {band!r} is not a 4-bit code')
        if row is None:
            continue
        if len(row) != len(DAC_POINTS):
            raise ValueError(f'band {band} has {len(row)} points, wants {len(DAC_POINTS)}')
        for value in row:
            if value is None:
                continue
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ValueError(f'band {band} has a bad frequency {value!r}')


def band_figures(row, target=TARGET_HZ):
    """Margins, range and DAC step of one band from its three DAC points."""
    low, mid, high = row
    if not low < mid < high:
        raise ValueError(f'frequency does not rise with the DAC code: {row}')
    below = (mid - low) / (DAC_POINTS[1] - DAC_POINTS[0])
    above = (high - mid) / (DAC_POINTS[2] - DAC_POINTS[1])
    return {
        'margin_pct': 100.0 * min(target - low, high - target) / target,
        'range_pct': 100.0 * min(mid - low, high - mid) / mid,
        'step_pct': 100.0 * max(below, above) / mid,
    }


def target_code(row, target=TARGET_HZ):
    """Fractional DAC code at which the band reaches target, interpolated between the three
    points and extrapolated beyond 0 and 63."""
    low, mid, high = row
    if target <= mid:
        return DAC_POINTS[0] + (target - low) / (mid - low) * (DAC_POINTS[1] - DAC_POINTS[0])
    return DAC_POINTS[1] + (target - mid) / (high - mid) * (DAC_POINTS[2] - DAC_POINTS[1])


def dac_code(row, target=TARGET_HZ):
    """DAC code whose interpolated frequency lies nearest the target, clipped to 0..63."""
    return int(min(max(round(target_code(row, target)), DAC_POINTS[0]), DAC_POINTS[2]))


def code_room(row, target=TARGET_HZ):
    """DAC codes left on the nearer side once the band is at target; negative out of reach."""
    if row is None or len(row) != len(DAC_POINTS) or any(value is None for value in row):
        raise ValueError(f'the ring stopped at a DAC point or the row is short: {row}')
    check_table({0: row})
    band_figures(row, target)
    code = target_code(row, target)
    return min(code - DAC_POINTS[0], DAC_POINTS[2] - code), code


def drift_room(rows, target=TARGET_HZ):
    """Worst code room over temperatures, from {temp: (f_dac0, f_dac32, f_dac63)}."""
    if not rows:
        raise ValueError('no temperatures for the drift room')
    rooms = {temp: code_room(row, target) for temp, row in rows.items()}
    temp = worst(sorted(rooms), key=lambda temp: rooms[temp][0], bad='low')
    return {'room': rooms[temp][0], 'temp': temp,
            'codes': {temp: code for temp, (_, code) in rooms.items()}}


def header_temp(header):
    """The .temp of a signoff header."""
    found = re.findall(r'^\s*\.temp\s+(\S+)', Path(header).read_text(), re.M | re.I)
    if len(found) != 1:
        raise ValueError(f'{header} holds {len(found)} .temp lines, wants one')
    return float(found[0])


def choose(table, target=TARGET_HZ):
    """Band with the largest margin around target, and its DAC code and figures."""
    check_table(table)
    best = None
    for band in sorted(table):
        row = table[band]
        if row is None or any(value is None for value in row):
            continue
        figures = band_figures(row, target)
        if best is None or figures['margin_pct'] > best['margin_pct']:
            best = dict(figures, band=band, dac=dac_code(row, target))
    if best is None:
        raise ValueError('no band ran at all three DAC points')
    return best


def band_step_pct(table):
    """Largest step between neighbouring bands at mid DAC code, in percent."""
    check_table(table)
    mids = [(band, table[band][1]) for band in sorted(table)
            if table[band] is not None and table[band][1] is not None]
    steps = [100.0 * abs(fa / fb - 1.0) for (ba, fa), (bb, fb) in zip(mids, mids[1:])
             if bb == ba + 1]
    if not steps:
        raise ValueError('no neighbouring bands to compare')
    return max(steps)


def window_mean(time, value, start):
    """Time average of value from start to the end of the run."""
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise ValueError('nothing to average after the settling time')
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def measure_points(header, netlist, workdir, vdd, points, tstop_ns=8.0, settle_ns=2.0,
                   periods=2, deck_name='ringsweep.sp', pump=False, tmax_ps=5.0, workers=1,
                   feed=(), buffered=False):
    """Run the points in one ngspice call; frequency and ck0-to-ck90 phase of each.

    Each point also gets the DAC and V-to-I current into ictl, and with the pump attached the
    pump's mean current into v_int. With feed devices (feed_devices) a running point gets each
    role's least saturation margin and vring's mean and peak over the settled window, and with
    buffered the duty cycle of each buffered clock. With workers above one, the points are
    split over that many decks run side by side.
    """
    workdir = Path(workdir).resolve()
    settings = dict(tstop_ns=tstop_ns, settle_ns=settle_ns, periods=periods,
                    deck_name=deck_name, pump=pump, tmax_ps=tmax_ps, feed=feed,
                    buffered=buffered)
    if workers > 1 and len(points) > 1:
        return merge(parallel([lambda number=number, chunk=chunk: measure_points(
            header, netlist, workdir / f'part{number}', vdd, chunk, **settings)
            for number, chunk in enumerate(split(points, workers))], workers))
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / deck_name
    deck.write_text(point_deck(header, netlist, vdd, points, tstop_ns, pump=pump,
                               tmax_ps=tmax_ps, feed=feed, buffered=buffered))
    spice.run(deck, workdir)
    names = ['time'] + point_probes(pump, feed, buffered)
    results = []
    for index in range(len(points)):
        table = spice.read_table(workdir / f'point{index}.txt', names)
        time, ck0, ck90 = table['time'], table['v(ck0)'], table['v(ck90)']
        settle = settle_ns * 1e-9
        level = vdd + points[index].get('dvdd', 0.0)
        result = {'freq': frequency(time, ck0, level / 2, settle, periods),
                  'phase': phase_deg(time, ck0, ck90, level / 2, settle),
                  'supply': -window_mean(time, table['i(vdd)'], settle),
                  'ictl': window_mean(time, table['i(vsense)'], settle)}
        if pump:
            result['pump_vint'] = -window_mean(time, table['i(vpv)'], settle)
        if feed and result['freq'] is not None:
            result['feed_margin'] = feed_margins(time, table, feed, settle)
            result['vring_mean'] = window_mean(time, table[VRING], settle)
            result['vring_peak'] = float(np.max(table[VRING][time >= settle]))
        if buffered and result['freq'] is not None:
            result['duty'] = {name: duty_pct(time, table[f'v({name})'], level / 2, settle)
                              for name in BUFFERED}
        results.append(result)
    return results


# The ring's main feed: the pfet cascode whose drain is vring and whose source is the drain of
# a pfet on vdd, the mirror device. The slices' cascodes reach vring only through their
# steering switches, and the stages' pfets sit between vring and the ring nodes, so neither
# fits. Magic's extraction names nets and devices its own way and may swap a device's drain
# and source, so both are found by their nets alone.
FEED_ROLES = ('cascode', 'mirror')


def subcircuits(text):
    """{name: (ports, [card, ...])} of a netlist, continuation lines joined, names lowercased."""
    cards = []
    for line in text.splitlines():
        if line.startswith('+') and cards:
            cards[-1] += ' ' + line[1:]
        else:
            cards.append(line)
    found, current = {}, None
    for card in cards:
        fields = card.split()
        if not fields or fields[0].startswith('*'):
            continue
        keyword = fields[0].lower()
        if keyword == '.subckt':
            ports = [field.lower() for field in fields[2:] if '=' not in field]
            current = found.setdefault(fields[1].lower(), (ports, []))
        elif keyword == '.ends':
            current = None
        elif current is not None:
            current[1].append(card)
    return found


def instance_fields(card):
    """Name, nodes and cell of an X card: every field before the first parameter."""
    fields = card.split()
    positional = []
    for field in fields:
        if '=' in field:
            break
        positional.append(field)
    return positional[0].lower(), [node.lower() for node in positional[1:-1]], \
        positional[-1].lower()


def flat_devices(cells, cell, prefix='', nets=None):
    """(path, model, drain, gate, source) of every fet inside cell, through its subcircuits,
    with nets named as in the top cell (inner nets prefixed with their instance path)."""
    ports, cards = cells[cell]
    nets = nets or {}
    devices = []
    for card in cards:
        if not card[:1].lower() == 'x':
            continue
        name, nodes, model = instance_fields(card)
        local = [nets.get(node, node if not prefix or node in ('vdd', 'vss', '0')
                          else f'{prefix}{node}') for node in nodes]
        if model in cells:
            inner_ports = cells[model][0]
            if len(inner_ports) != len(local):
                raise ValueError(f'{name} gives {len(local)} nodes to {model} with '
                                 f'{len(inner_ports)} ports')
            devices += flat_devices(cells, model, f'{prefix}{name}.',
                                    dict(zip(inner_ports, local)))
        elif 'fet' in model and len(local) == 4:
            devices.append((f'{prefix}{name}', model, *local[:3]))
    return devices


def feed_devices(netlist, cell='ring'):
    """(role, device) of the main feed's cascode and mirror devices in the ring of a netlist,
    the device named as ngspice names its model inside the ring instance."""
    cells = subcircuits(Path(netlist).read_text())
    if cell not in cells:
        raise ValueError(f'{netlist} holds no {cell} subcircuit')
    devices = [device for device in flat_devices(cells, cell) if 'pfet' in device[1]]
    nets = {net for _, _, drain, _, source in devices for net in (drain, source)}
    if 'vring' not in nets:
        raise ValueError(f'no pfet of {cell} in {netlist} has its drain or source on a net '
                         'named vring; the feed cannot be found')
    cascodes, mirrors = [], []
    for path, model, drain, gate, source in devices:
        if 'vring' not in (drain, source) or drain == source:
            continue
        inner = source if drain == 'vring' else drain
        below = [other for other in devices if {other[2], other[4]} == {inner, 'vdd'}]
        if inner in ('vdd', 'vss') or not below or gate in ('vdd', 'vss', 'vring', inner):
            continue
        cascodes.append((path, model, gate))
        mirrors += [(other[0], other[1], other[3]) for other in below]
    if not cascodes:
        raise ValueError(f'{cell} in {netlist} has no pfet from vring to a pfet on vdd, so the '
                         'main feed\'s cascode and mirror were not found')
    for role, found in (('cascode', cascodes), ('mirror', mirrors)):
        gates = sorted({gate for _, _, gate in found})
        if len(gates) != 1:
            raise ValueError(f'the feed {role} devices of {cell} have gates {gates}, want one')
    if cascodes[0][2] == mirrors[0][2]:
        raise ValueError(f'the feed cascode and mirror of {cell} share the gate '
                         f'{cascodes[0][2]}')
    return [(role, f'{path}.m{model}') for role, found in (('cascode', cascodes),
                                                           ('mirror', mirrors))
            for path, model, _ in sorted(set(found))]


def feed_probes(feed, instance='xring'):
    return [f'@m.{instance}.{device}[{quantity}]' for _, device in feed
            for quantity in ('vds', 'vdsat')]


def feed_margins(time, table, feed, start, instance='xring'):
    """Least |Vds| - |Vdsat| of each role's devices from start to the end of the run, in V."""
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise ValueError('nothing to judge after the settling time')
    found = {}
    for role, device in feed:
        vds, vdsat = (np.abs(table[f'@m.{instance}.{device}[{quantity}]'][keep])
                      for quantity in ('vds', 'vdsat'))
        margin = float(np.min(vds - vdsat))
        if not np.isfinite(margin):
            raise ValueError(f'{device} has no finite saturation margin')
        found[role] = min(found.get(role, margin), margin)
    for role in FEED_ROLES:
        if role not in found:
            raise ValueError(f'no feed {role} device to judge')
    return found


def worst_duty(duties):
    """(clock, duty %) of the buffered clock farthest from 50 %."""
    for name, duty in duties.items():
        if isinstance(duty, bool) or not isinstance(duty, (int, float)) \
                or not math.isfinite(duty):
            raise ValueError(f'{name} has a duty cycle of {duty!r}')
    name = worst(sorted(duties), key=lambda name: abs(duties[name] - 50.0), bad='high')
    return name, duties[name]


def sweep_points(bands=BANDS, codes=DAC_POINTS):
    """Sweep points for the given bands and DAC codes."""
    for code in codes:
        if code not in DAC_POINTS:
            raise ValueError(f'DAC code {code} is not a sweep point')
    return [{'band': band, 'dac': code} for band in bands for code in codes]


def fill_table(table, points, results):
    """Put swept frequencies into {band: [f_dac0, f_dac32, f_dac63]}, None where not run."""
    if len(points) != len(results):
        raise ValueError('one result per point')
    for point, result in zip(points, results):
        row = table.setdefault(point['band'], [None] * len(DAC_POINTS))
        row[DAC_POINTS.index(point['dac'])] = result['freq']
    return table


def near_bands(table, target=TARGET_HZ):
    """The bands whose mid-code frequencies lie nearest target on either side."""
    mids = {band: row[1] for band, row in table.items() if row is not None and row[1] is not None}
    if not mids:
        raise ValueError('no band ran at mid DAC code')
    above = [band for band in mids if mids[band] >= target]
    below = [band for band in mids if mids[band] < target]
    near = []
    if above:
        near.append(worst(above, key=lambda band: mids[band], bad='low'))
    if below:
        near.append(worst(below, key=lambda band: mids[band], bad='high'))
    return sorted(near)


def sweep(header, netlist, workdir, vdd, target=TARGET_HZ, bands=BANDS, workers=1):
    """Short sweep of every band at three DAC codes; returns the choice and the table."""
    points = sweep_points(bands)
    found = measure_points(header, netlist, workdir, vdd, points, workers=workers, **SWEEP_RUN)
    table = {band: tuple(row) for band, row in fill_table({}, points, found).items()}
    choice = choose(table, target)
    return {'band': choice['band'], 'dac': choice['dac'], 'figures': choice, 'table': table}


def light_sweep(header, netlist, workdir, vdd, target=TARGET_HZ, bands=BANDS, workers=None,
                side_tasks=None):
    """Every band at mid DAC code, then DAC 0 and 63 only in the bands nearest target.

    The margin is taken over those bands only, so it never reads above the full sweep's.
    side_tasks(table) gives further callables to run beside the second step.
    """
    workdir = Path(workdir).resolve()
    workers = workers or WORKERS
    mid = sweep_points(bands, codes=(32,))
    table = fill_table({}, mid, measure_points(header, netlist, workdir / 'mid', vdd, mid,
                                               workers=workers, **SWEEP_RUN))
    ends = sweep_points(near_bands(table, target), codes=(0, 63))
    side = list(side_tasks(table)) if side_tasks else []
    found = parallel([lambda: measure_points(header, netlist, workdir / 'ends', vdd, ends,
                                             **SWEEP_RUN)] + side, workers)
    table = {band: tuple(row) for band, row in fill_table(table, ends, found[0]).items()}
    choice = choose(table, target)
    return {'band': choice['band'], 'dac': choice['dac'], 'figures': choice, 'table': table,
            'side': found[1:]}


def drift_tasks(header, netlist, workdir, vdd, band, dac, temps=DRIFT_TEMPS):
    """Callables, one a temperature, each giving the band's DAC row and the frequency at the
    acquired code there: {temp: (row, freq)}."""
    workdir = Path(workdir).resolve()
    tasks = []
    for temp in temps:
        points = [{'band': band, 'dac': code, 'temp': temp} for code in DAC_POINTS + (dac,)]

        def task(temp=temp, points=points):
            found = measure_points(header, netlist, workdir / f'temp{temp:g}', vdd, points,
                                   **SWEEP_RUN)
            return {temp: (tuple(result['freq'] for result in found[:-1]), found[-1]['freq'])}
        tasks.append(task)
    return tasks


def drift_figures(found, target=TARGET_HZ):
    """Code room and drift at the acquired codes, from {temp: (row, freq)} and the bench's
    own {'freq': f} at its temperature under the key 'bench'."""
    bench = found['bench']
    temps = {temp: value for temp, value in found.items() if temp != 'bench'}
    room = drift_room({temp: row for temp, (row, _) in temps.items()}, target)
    drift = {}
    for temp, (_, freq) in temps.items():
        if freq is None or bench is None:
            raise ValueError(f'the ring stopped at the acquired codes at {temp} C')
        drift[temp] = 100.0 * (freq / bench - 1.0)
    return dict(room, drift_pct=drift)
