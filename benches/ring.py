#!/usr/bin/env python3
"""Ring oscillator bench: band and DAC sweep, loop gains, feed margin, duty cycle, start-up
and drift at one point."""
import argparse
import math
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rxlane.bench import print_cpu  # noqa: E402
from rxlane import ringsweep, spice  # noqa: E402

PROP_UA = 4.0
VINT_STEP = 0.1
BIAS_STEP = 0.05
SUPPLY_STEP = 0.05

# The gains' points in order; the light bench leaves out the bias points
GAINS = ('base', 'current', 'v_int_low', 'v_int_high', 'supply', 'late', 'early')
BIAS_GAINS = ('bias_low', 'bias_high')


def gain_points(band, dac, light):
    settings = {'base': {}, 'current': {'iprop': PROP_UA * 1e-6},
                'v_int_low': {'v_int': 0.9 - VINT_STEP}, 'v_int_high': {'v_int': 0.9 + VINT_STEP},
                'supply': {'dvdd': SUPPLY_STEP}, 'late': {'pump': 'late'},
                'early': {'pump': 'early'},
                'bias_low': {'ibias': ringsweep.IBIAS * (1 - BIAS_STEP)},
                'bias_high': {'ibias': ringsweep.IBIAS * (1 + BIAS_STEP)}}
    names = GAINS + (() if light else BIAS_GAINS)
    return [dict(band=band, dac=dac, **settings[name]) for name in names]


def gain_figures(gains):
    """Proportional steps, K_int, current gain, supply pushing (whole, of the ictl current alone
    and of the ring at fixed current) and, when measured, the bias gain, from gain_points'
    results.

    The proportional step up is both detector pairs late against rest, the step down both
    early. The current gain is d ln f / d ln I for PROP_UA more into ictl over the DAC and
    V-to-I current into ictl at the chosen codes.
    """
    if len(gains) not in (len(GAINS), len(GAINS) + len(BIAS_GAINS)):
        raise ValueError(f'{len(gains)} gains points, want {len(GAINS)} or '
                         f'{len(GAINS) + len(BIAS_GAINS)}')
    if any(point['freq'] is None for point in gains):
        raise SystemExit('ring stopped at the chosen codes')
    found = dict(zip(GAINS + BIAS_GAINS, gains))
    base, supply = found['base'], found['supply']
    if not base['ictl'] > 0:
        raise ValueError(f"no current into ictl at the chosen codes ({base['ictl']!r} A)")
    figures = {'prop_step_pct': 100.0 * (found['late']['freq'] / base['freq'] - 1.0),
               'prop_down_pct': 100.0 * (1.0 - found['early']['freq'] / base['freq']),
               'k_int_pct_per_v': 100.0 * (found['v_int_high']['freq']
                                           - found['v_int_low']['freq']) / base['freq']
               / (2 * VINT_STEP),
               'current_gain': math.log(found['current']['freq'] / base['freq'])
               / math.log1p(PROP_UA * 1e-6 / base['ictl']),
               'pushing_pct_per_v': 100.0 * (supply['freq'] / base['freq'] - 1.0) / SUPPLY_STEP,
               'ictl_pushing_pct_per_v': 100.0 * (supply['ictl'] / base['ictl'] - 1.0)
               / SUPPLY_STEP}
    # only meaningful when both steps go the right way
    mean = (figures['prop_step_pct'] + figures['prop_down_pct']) / 2
    if mean > 0:
        figures['prop_asymmetry_pct'] = 100.0 * (figures['prop_step_pct']
                                                 - figures['prop_down_pct']) / mean
    # what is left once the DAC and V-to-I current's own move with the supply is taken out
    figures['ring_pushing_pct_per_v'] = figures['pushing_pct_per_v'] \
        - figures['current_gain'] * figures['ictl_pushing_pct_per_v']
    if 'bias_low' in found:
        figures['bias_gain_pct_per_pct'] = (found['bias_high']['freq']
                                            - found['bias_low']['freq']) / base['freq'] \
            / (2 * BIAS_STEP)
    return figures


def base_figures(base):
    """Feed margin, vring and duty cycles of the buffered clocks at the gains' base point."""
    margins = base['feed_margin']
    clock, duty = ringsweep.worst_duty(base['duty'])
    return {'feed_margin_mv': 1e3 * min(margins[role] for role in ringsweep.FEED_ROLES),
            'feed_cascode_margin_mv': 1e3 * margins['cascode'],
            'feed_mirror_margin_mv': 1e3 * margins['mirror'],
            'vring_mean_v': base['vring_mean'], 'vring_peak_v': base['vring_peak'],
            'duty': base['duty'], 'duty_worst_pct': duty, 'duty_worst_clock': clock}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--range', action='store_true',
                        help='light bench for the supply and temperature points: every band at '
                             'mid DAC code and the ends only in the bands nearest 625 MHz')
    light = parser.parse_args().range

    header = os.environ['SIGNOFF_HEADER']
    netlist = os.environ['SIGNOFF_NETLIST']
    workdir = Path(os.environ.get('SIGNOFF_DIR', '.')).resolve()
    vdd = float(os.environ['SIGNOFF_VDD'])
    temp = ringsweep.header_temp(header)

    # Every band at mid DAC code, then both DAC ends in the two bands around 625 MHz, with
    # every band's start-up beside the second step. The bands' DAC ranges are steps of one
    # ordered ladder, so the best margin lies in one of those two; the full three-point
    # sweep of all sixteen bands gave the same choice and figures.
    def start_runs(table):
        runs = ringsweep.startup_runs(table)
        if light:
            runs = [run for run in runs if run['band'] in ringsweep.RANGE_START_BANDS]
        return runs

    found = ringsweep.light_sweep(
        header, netlist, workdir / 'sweep', vdd,
        side_tasks=lambda table: ringsweep.startup_tasks(
            header, netlist, workdir / 'start', vdd,
            [run for run in start_runs(table) if run['window_ns'] is not None]))
    started = [result for part in found['side'] for result in part]
    band, dac, table = found['band'], found['dac'], found['table']
    figures = found['figures']

    # gains, drift and, in the full bench, start-up at the chosen codes side by side
    runs = start_runs(table)
    skipped = [run for run in runs if run['window_ns'] is None]
    others = [point for point in ringsweep.DRIFT_TEMPS if abs(point - temp) > 0.01]
    feed = ringsweep.feed_devices(netlist)
    tasks = [lambda: ringsweep.measure_points(header, netlist, workdir / 'gains', vdd,
                                              gain_points(band, dac, light), feed=feed,
                                              buffered=True, **ringsweep.GAINS_RUN)]
    tasks += ringsweep.drift_tasks(header, netlist, workdir / 'drift', vdd, band, dac, others)
    if not light:
        chosen = ringsweep.startup_runs({}, [(band, dac, table[band][1])])
        tasks += ringsweep.startup_tasks(header, netlist, workdir / 'chosen', vdd, chosen,
                                         decks_per_mode=1, held_bands=None)
    done = ringsweep.parallel(tasks)
    gains = done[0]
    drift_found = {'bench': gains[0]['freq']}
    for part in done[1:1 + len(others)]:
        drift_found.update(part)
    for part in done[1 + len(others):]:
        started += part
    loop = gain_figures(gains)
    measured = base_figures(gains[0])
    start = ringsweep.startup_summary(started, skipped)

    # At the bench's own temperature the drift is nil and the room is the sweep's own row; the
    # gains' 5 ps step reads about 0.02 % below the 20 ps of the other temperature's runs.
    base = gains[0]['freq']
    for point in ringsweep.DRIFT_TEMPS:
        drift_found.setdefault(point, (table[band], base))
    drift = ringsweep.drift_figures(drift_found)

    worst = start['worst']
    print(f"band_margin_pct = {figures['margin_pct']:.3f}")
    print(f"dac_range_pct = {figures['range_pct']:.3f}")
    print(f"band = {band}")
    print(f"dac = {dac}")
    print(f"dac_step_pct = {figures['step_pct']:.4f}")
    print(f"band_step_pct = {ringsweep.band_step_pct(table):.3f}")
    print(f"k_int_pct_per_v = {loop['k_int_pct_per_v']:.3f}")
    print(f"prop_step_pct = {loop['prop_step_pct']:.3f}")
    print(f"prop_down_pct = {loop['prop_down_pct']:.3f}")
    if 'prop_asymmetry_pct' in loop:
        print(f"prop_asymmetry_pct = {loop['prop_asymmetry_pct']:.2f}")
    else:
        print('# the proportional steps up and down do not add up to a rise')
    print(f"current_gain = {loop['current_gain']:.3f}")
    print(f"pushing_pct_per_v = {loop['pushing_pct_per_v']:.2f}")
    print(f"ictl_pushing_pct_per_v = {loop['ictl_pushing_pct_per_v']:.2f}")
    print(f"ring_pushing_pct_per_v = {loop['ring_pushing_pct_per_v']:.2f}")
    print(f"feed_margin_mv = {measured['feed_margin_mv']:.1f}")
    print(f"feed_cascode_margin_mv = {measured['feed_cascode_margin_mv']:.1f}")
    print(f"feed_mirror_margin_mv = {measured['feed_mirror_margin_mv']:.1f}")
    print(f"vring_mean_v = {measured['vring_mean_v']:.4f}")
    print(f"vring_peak_v = {measured['vring_peak_v']:.4f}")
    for clock in ringsweep.BUFFERED:
        print(f"duty_{clock}_pct = {measured['duty'][clock]:.2f}")
    print(f"duty_worst_pct = {measured['duty_worst_pct']:.2f}")
    print(f"# duty cycle farthest from 50 %: {measured['duty_worst_clock']}")
    if 'bias_gain_pct_per_pct' in loop:
        print(f"bias_gain_pct_per_pct = {loop['bias_gain_pct_per_pct']:.3f}")
    print(f"freq_mhz = {base / 1e6:.2f}")
    if not light:
        print(f"quad_phase_deg = {gains[0]['phase']:.3f}")
        print(f"supply_ma = {gains[0]['supply'] * 1e3:.3f}")
    print(f"start_ramp_cycles = {start['by_mode']['ramp']['cycles']}")
    print(f"start_latched_cycles = {start['by_mode']['latched']['cycles']}")
    print(f"start_held_cycles = {start['by_mode']['held']['cycles']}")
    print(f"start_worst_band = {worst['band']}")
    print(f"start_worst_dac = {worst['dac']}")
    print(f"start_worst_cycles = {worst['cycles']}")
    preset_run, preset_net, preset_share = ringsweep.worst_preset(started)
    print(f"preset_worst_pct = {100.0 * preset_share:.1f}")
    print(f"preset_worst_band = {preset_run['band']}")
    print(f"# preset farthest from its rail: {preset_net} in band {preset_run['band']}, "
          f"{preset_run['mode']} start")
    before = [result['before'] for result in started if result['mode'] == 'latched']
    print(f"latched_cycles_before_reset = {max(before, default=0)}")
    print(f"start_ok = {start['start_ok']}")
    print(f"drift_cold_code = {drift['codes'][ringsweep.DRIFT_TEMPS[0]]:.2f}")
    print(f"drift_hot_code = {drift['codes'][ringsweep.DRIFT_TEMPS[1]]:.2f}")
    print(f"drift_cold_pct = {drift['drift_pct'][ringsweep.DRIFT_TEMPS[0]]:.3f}")
    print(f"drift_hot_pct = {drift['drift_pct'][ringsweep.DRIFT_TEMPS[1]]:.3f}")
    print(f"drift_room_codes = {drift['room']:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"spice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == '__main__':
    try:
        main()
        print_cpu()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f'ring bench failed: {error}', file=sys.stderr)
        sys.exit(1)
