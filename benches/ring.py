#!/usr/bin/env python3
"""Ring oscillator bench: band and DAC sweep, loop gains, start-up and drift at one point."""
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


def gain_points(band, dac, light):
    points = [dict(band=band, dac=dac),
              dict(band=band, dac=dac, iprop=PROP_UA * 1e-6),
              dict(band=band, dac=dac, v_int=0.9 - VINT_STEP),
              dict(band=band, dac=dac, v_int=0.9 + VINT_STEP),
              dict(band=band, dac=dac, dvdd=SUPPLY_STEP)]
    if not light:
        points += [dict(band=band, dac=dac, ibias=ringsweep.IBIAS * (1 - BIAS_STEP)),
                   dict(band=band, dac=dac, ibias=ringsweep.IBIAS * (1 + BIAS_STEP))]
    return points


def gain_figures(gains):
    """Proportional step, K_int, current gain, supply pushing (whole, of the ictl current alone and
    of the ring at fixed current) and, when measured, the bias gain, from gain_points' results.

    The current gain is d ln f / d ln I for the proportional step's added current over the DAC
    and V-to-I current into ictl at the chosen codes.
    """
    if any(point['freq'] is None for point in gains):
        raise SystemExit('ring stopped at the chosen codes')
    base, prop, low, high, supply = gains[:5]
    if not base['ictl'] > 0:
        raise ValueError(f"no current into ictl at the chosen codes ({base['ictl']!r} A)")
    figures = {'prop_step_pct': 100.0 * (prop['freq'] / base['freq'] - 1.0),
               'k_int_pct_per_v': 100.0 * (high['freq'] - low['freq']) / base['freq']
               / (2 * VINT_STEP),
               'current_gain': math.log(prop['freq'] / base['freq'])
               / math.log1p(PROP_UA * 1e-6 / base['ictl']),
               'pushing_pct_per_v': 100.0 * (supply['freq'] / base['freq'] - 1.0) / SUPPLY_STEP,
               'ictl_pushing_pct_per_v': 100.0 * (supply['ictl'] / base['ictl'] - 1.0)
               / SUPPLY_STEP}
    # what is left once the DAC and V-to-I current's own move with the supply is taken out
    figures['ring_pushing_pct_per_v'] = figures['pushing_pct_per_v'] \
        - figures['current_gain'] * figures['ictl_pushing_pct_per_v']
    if len(gains) == 7:
        weak, strong = gains[5:]
        figures['bias_gain_pct_per_pct'] = (strong['freq'] - weak['freq']) / base['freq'] \
            / (2 * BIAS_STEP)
    return figures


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
    found = ringsweep.light_sweep(
        header, netlist, workdir / 'sweep', vdd,
        side_tasks=lambda table: ringsweep.startup_tasks(
            header, netlist, workdir / 'start', vdd,
            [run for run in ringsweep.startup_runs(table) if run['window_ns'] is not None]))
    started = [result for part in found['side'] for result in part]
    band, dac, table = found['band'], found['dac'], found['table']
    figures = found['figures']

    # gains, drift and, in the full bench, start-up at the chosen codes side by side
    runs = ringsweep.startup_runs(table)
    skipped = [run for run in runs if run['window_ns'] is None]
    others = [point for point in ringsweep.DRIFT_TEMPS if abs(point - temp) > 0.01]
    tails = ringsweep.tail_devices(netlist)
    tasks = [lambda: ringsweep.measure_points(header, netlist, workdir / 'gains', vdd,
                                              gain_points(band, dac, light), tails=tails,
                                              **ringsweep.GAINS_RUN)]
    tasks += ringsweep.drift_tasks(header, netlist, workdir / 'drift', vdd, band, dac, others)
    if not light:
        chosen = ringsweep.startup_runs({}, [(band, dac, table[band][1])])
        tasks += ringsweep.startup_tasks(header, netlist, workdir / 'chosen', vdd, chosen,
                                         decks_per_mode=1)
    done = ringsweep.parallel(tasks)
    gains = done[0]
    drift_found = {'bench': gains[0]['freq']}
    for part in done[1:1 + len(others)]:
        drift_found.update(part)
    for part in done[1 + len(others):]:
        started += part
    loop = gain_figures(gains)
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
    print(f"current_gain = {loop['current_gain']:.3f}")
    print(f"pushing_pct_per_v = {loop['pushing_pct_per_v']:.2f}")
    print(f"ictl_pushing_pct_per_v = {loop['ictl_pushing_pct_per_v']:.2f}")
    print(f"ring_pushing_pct_per_v = {loop['ring_pushing_pct_per_v']:.2f}")
    print(f"tail_p_saturated_pct = {100.0 * gains[0]['saturated']['p']:.1f}")
    print(f"tail_n_saturated_pct = {100.0 * gains[0]['saturated']['n']:.1f}")
    if 'bias_gain_pct_per_pct' in loop:
        print(f"bias_gain_pct_per_pct = {loop['bias_gain_pct_per_pct']:.3f}")
    print(f"freq_mhz = {base / 1e6:.2f}")
    if not light:
        print(f"quad_phase_deg = {gains[0]['phase']:.3f}")
        print(f"supply_ma = {gains[0]['supply'] * 1e3:.3f}")
    print(f"start_ramp_cycles = {start['by_mode']['ramp']['cycles']}")
    print(f"start_latched_cycles = {start['by_mode']['latched']['cycles']}")
    print(f"start_worst_band = {worst['band']}")
    print(f"start_worst_dac = {worst['dac']}")
    print(f"start_worst_cycles = {worst['cycles']}")
    preset_run, preset_net, preset_share = ringsweep.worst_preset(started)
    print(f"preset_worst_pct = {100.0 * preset_share:.1f}")
    print(f"preset_worst_band = {preset_run['band']}")
    print(f"# preset farthest from its rail: {preset_net} in band {preset_run['band']}, "
          f"{preset_run['mode']} start")
    held = [result['before'] for result in started if result['mode'] == 'latched']
    print(f"latched_cycles_before_reset = {max(held, default=0)}")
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
