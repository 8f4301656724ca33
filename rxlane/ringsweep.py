"""Band and DAC selection for the ring oscillator from a short transistor sweep."""

import math
from pathlib import Path

import numpy as np

from rxlane import spice
from rxlane.wave import rising_edges

TARGET_HZ = 625e6
DAC_POINTS = (0, 32, 63)
BANDS = tuple(range(16))

IBIAS = 20e-6

# The ring's first period after reset runs about 1.5 % slow, so a short run waits 3 ns: at
# 340 MHz (the extracted ring's band 15 at DAC 0 and ss) that still leaves two whole periods
# after the first. The 20 ps step reads about 0.02 % fast against the lane's 10 ps.
SWEEP_RUN = {'tstop_ns': 12.5, 'settle_ns': 3.0, 'periods': 2, 'tmax_ps': 20.0}
PUMP_STATES = {'idle': (0, 0, 0, 0), 'late': (0, 1, 0, 1), 'early': (1, 0, 1, 0)}

# Ring, DAC and V-to-I fed by the bias cell from the lane's 20 uA, the pump on ictl where a
# point asks for it, and the four clock buffers with about the slicer, detector and
# deserializer load behind them (110 fF more there moves the ring by under 0.001 %), and the
# lane's wire estimates between the drawn ring and those blocks. The CTLE
# and spare copies of the bias cell stay open: the copies share only the pfet gate, so their
# loads do not move the DAC and V-to-I copies.
DECK = """* ring band and DAC sweep
.include {header}
.include {netlist}
.option num_threads=1
vdd vdd 0 {supply}
vddl vddl 0 {{vdd}}
vddb vddb 0 {supply}
ibias vddb ibias {ibias}
xbias ibias ib_ctle ib_dac ib_vtoi ib_cp ib_spare vddb 0 bias
iprop vdd ictl dc 0
vint v_int 0 dc {v_int}
vrst rst_n 0 {reset}
{sources}
xring ck0 ck90 ck180 ck270 ictl band3 band2 band1 band0 rst_n vdd 0 ring
xdac ictl dac5 dac4 dac3 dac2 dac1 dac0 ib_dac vdd 0 dac
xvtoi v_int ictl ib_vtoi vdd 0 vtoi
{pump}
cw0 ck0 0 10f
cw90 ck90 0 10f
cw180 ck180 0 10f
cw270 ck270 0 10f
cwictl ictl 0 10f
xl0 ck0 ckb0 vddl 0 clkbuf
xl1 ck90 ckb90 vddl 0 clkbuf
xl2 ck180 ckb180 vddl 0 clkbuf
xl3 ck270 ckb270 vddl 0 clkbuf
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

# The pump's outputs reach ictl and v_int through zero-volt sources, so its currents are read
# at the ring's own operating point.
PUMP = """vpe pe 0 dc 0
vpl pl 0 dc 0
vpe2 pe2 0 dc 0
vpl2 pl2 0 dc 0
vhold int_hold 0 dc 0
vpi ictl ictl_cp 0
vpv v_int v_int_cp 0
xcp pe pl pe2 pl2 int_hold ictl_cp v_int_cp ib_cp vddb 0 cp"""
PUMP_SOURCES = ('vpe', 'vpl', 'vpe2', 'vpl2')


def code_levels(prefix, width, code, vdd_name='vdd'):
    """Bench sources for one binary code, LSB first in the names."""
    return {f'{prefix}{bit}': ((code >> bit) & 1) for bit in range(width)}


def source_lines(levels):
    return '\n'.join(f'v{name} {name} 0 dc {{vdd*{level}}}' for name, level in sorted(levels.items()))


def alter_lines(levels, vdd):
    return '\n'.join(f'alter v{name} dc={vdd * level:.4f}' for name, level in sorted(levels.items()))


def pump_lines(state, vdd):
    if state not in PUMP_STATES:
        raise ValueError(f'unknown pump state {state!r}')
    return '\n'.join(f'alter {name} dc={vdd * level:.4f}'
                     for name, level in zip(PUMP_SOURCES, PUMP_STATES[state]))


def point_deck(header, netlist, vdd, points, tstop_ns, v_int=0.9, release_ns=0.3, pump=False,
               tmax_ps=5.0):
    """A deck running one transient per point; each point writes its own table."""
    first = points[0]
    levels = {**code_levels('band', 4, first['band']), **code_levels('dac', 6, first['dac'])}
    reset = f'pwl(0 0 {release_ns}n 0 {release_ns + 0.05}n {{vdd}})'
    probes = 'v(ck0) v(ck90) i(vdd)' + (' i(vpi) i(vpv)' if pump else '')
    runs = []
    for index, point in enumerate(points):
        levels = {**code_levels('band', 4, point['band']), **code_levels('dac', 6, point['dac'])}
        runs.append(alter_lines(levels, vdd))
        runs.append(f'alter iprop dc={point.get("iprop", 0.0):.4e}')
        runs.append(f'alter vint dc={point.get("v_int", v_int):.4f}')
        runs.append(f'alter ibias dc={point.get("ibias", IBIAS):.4e}')
        if pump:
            runs.append(pump_lines(point.get('pump', 'idle'), vdd))
        elif point.get('pump', 'idle') != 'idle':
            raise ValueError('a pump state needs the deck with the pump')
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


def startup_deck(header, netlist, vdd, band, dac, mode, release_ns, tstop_ns, ramp_ns=5.0):
    """Supply ramp with rst_n held low, or the latched equal-node state with a reset pulse."""
    levels = {**code_levels('band', 4, band), **code_levels('dac', 6, dac)}
    if mode == 'ramp':
        supply = f'pwl(0 0 {ramp_ns}n {{vdd}})'
        reset = f'pwl(0 0 {release_ns}n 0 {release_ns + 0.05}n {{vdd}})'
        sources = '\n'.join(f'v{name} {name} 0 pwl(0 0 {ramp_ns}n {{vdd*{level}}})'
                             for name, level in sorted(levels.items()))
        ibias = f'pwl(0 0 {ramp_ns}n {IBIAS})'
        extra = ''
    elif mode == 'latched':
        supply = '{vdd}'
        pulse = release_ns - 3.0
        reset = (f'pwl(0 {{vdd}} {pulse}n {{vdd}} {pulse + 0.05}n 0 {release_ns}n 0 '
                 f'{release_ns + 0.05}n {{vdd}})')
        sources = source_lines(levels)
        ibias = f'dc {IBIAS}'
        # every stage with both outputs equal, alternating from stage to stage
        extra = (f'.ic v(ck0)=0 v(ck180)=0 v(xring.na1)={vdd} v(xring.nb1)={vdd} '
                 f'v(ck90)=0 v(ck270)=0 v(xring.na3)={vdd} v(xring.nb3)={vdd}')
    else:
        raise ValueError(f'unknown start-up mode {mode!r}')
    runs = f'tran 20p {tstop_ns}n 0 0.2n\nwrdata startup.txt v(ck0) v(ck180) v(ck90)'
    return DECK.format(header=header, netlist=netlist, v_int=0.9, reset=reset, supply=supply,
                       ibias=ibias, sources=sources, pump='', extra=extra, runs=runs)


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


def dac_code(row, target=TARGET_HZ):
    """DAC code whose interpolated frequency lies nearest the target, clipped to 0..63."""
    low, mid, high = row
    if target <= mid:
        code = DAC_POINTS[0] + (target - low) / (mid - low) * (DAC_POINTS[1] - DAC_POINTS[0])
    else:
        code = DAC_POINTS[1] + (target - mid) / (high - mid) * (DAC_POINTS[2] - DAC_POINTS[1])
    return int(min(max(round(code), DAC_POINTS[0]), DAC_POINTS[2]))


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
                   periods=2, deck_name='ringsweep.sp', pump=False, tmax_ps=5.0):
    """Run the points in one ngspice call; frequency and ck0-to-ck90 phase of each.

    With the pump attached, each point also gets the pump's mean current into ictl and v_int.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / deck_name
    deck.write_text(point_deck(header, netlist, vdd, points, tstop_ns, pump=pump,
                               tmax_ps=tmax_ps))
    spice.run(deck, workdir)
    names = ['time', 'v(ck0)', 'v(ck90)', 'i(vdd)'] + (['i(vpi)', 'i(vpv)'] if pump else [])
    results = []
    for index in range(len(points)):
        table = spice.read_table(workdir / f'point{index}.txt', names)
        time, ck0, ck90 = table['time'], table['v(ck0)'], table['v(ck90)']
        settle = settle_ns * 1e-9
        result = {'freq': frequency(time, ck0, vdd / 2, settle, periods),
                  'phase': phase_deg(time, ck0, ck90, vdd / 2, settle),
                  'supply': -window_mean(time, table['i(vdd)'], settle)}
        if pump:
            result['pump_ictl'] = -window_mean(time, table['i(vpi)'], settle)
            result['pump_vint'] = -window_mean(time, table['i(vpv)'], settle)
        results.append(result)
    return results


def sweep(header, netlist, workdir, vdd, target=TARGET_HZ, bands=BANDS):
    """Short sweep of every band at three DAC codes; returns the choice and the table."""
    points = [{'band': band, 'dac': code} for band in bands for code in DAC_POINTS]
    found = measure_points(header, netlist, workdir, vdd, points, **SWEEP_RUN)
    table = {band: [None] * len(DAC_POINTS) for band in bands}
    for point, result in zip(points, found):
        table[point['band']][DAC_POINTS.index(point['dac'])] = result['freq']
    table = {band: tuple(row) for band, row in table.items()}
    choice = choose(table, target)
    return {'band': choice['band'], 'dac': choice['dac'], 'figures': choice, 'table': table}
