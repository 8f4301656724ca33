#!/usr/bin/env python3
"""Ring oscillator bench: band and DAC sweep, loop gains and start-up at one corner."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rxlane import ringsweep, spice  # noqa: E402

PROP_UA = 4.0
VINT_STEP = 0.1
BIAS_STEP = 0.05
MIN_CYCLES = 20


def startup(header, netlist, workdir, vdd, band, dac, mode):
    """Cycles of ck0 seen after rst_n is released, and whether the ring stayed latched before."""
    # The DAC mirrors take about a microsecond to come up from a supply ramp.
    release = 2500.0 if mode == 'ramp' else 8.0
    workdir = Path(workdir) / mode
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / 'startup.sp'
    deck.write_text(ringsweep.startup_deck(header, netlist, vdd, band, dac, mode,
                                           release_ns=release, tstop_ns=release + 40.0))
    spice.run(deck, workdir)
    table = spice.read_table(workdir / 'startup.txt', ['time', 'v(ck0)', 'v(ck180)'])
    time = table['time']
    cycles = ringsweep.count_cycles(time, table['v(ck0)'], vdd / 2, release * 1e-9)
    before = ringsweep.count_cycles(time[time < (release - 3.0) * 1e-9],
                                    table['v(ck0)'][time < (release - 3.0) * 1e-9], vdd / 2, 0.0)
    return cycles, before


def main():
    header = os.environ['SIGNOFF_HEADER']
    netlist = os.environ['SIGNOFF_NETLIST']
    workdir = Path(os.environ.get('SIGNOFF_DIR', '.'))
    vdd = float(os.environ['SIGNOFF_VDD'])

    # band and DAC sweep
    found = ringsweep.sweep(header, netlist, workdir / 'sweep', vdd)
    band, dac = found['band'], found['dac']
    figures = found['figures']

    # loop gains at the chosen codes
    points = [dict(band=band, dac=dac),
              dict(band=band, dac=dac, iprop=PROP_UA * 1e-6),
              dict(band=band, dac=dac, v_int=0.9 - VINT_STEP),
              dict(band=band, dac=dac, v_int=0.9 + VINT_STEP),
              dict(band=band, dac=dac, ibias=ringsweep.IBIAS * (1 - BIAS_STEP)),
              dict(band=band, dac=dac, ibias=ringsweep.IBIAS * (1 + BIAS_STEP))]
    gains = ringsweep.measure_points(header, netlist, workdir / 'gains', vdd, points)
    if any(point['freq'] is None for point in gains):
        raise SystemExit('ring stopped at the chosen codes')
    base, prop, low, high, weak, strong = gains
    prop_step = 100.0 * (prop['freq'] / base['freq'] - 1.0)
    k_int = 100.0 * (high['freq'] - low['freq']) / base['freq'] / (2 * VINT_STEP)
    bias_gain = (strong['freq'] - weak['freq']) / base['freq'] / (2 * BIAS_STEP)

    # start-up from a supply ramp and from the latched state
    ramp_cycles, _ = startup(header, netlist, workdir, vdd, band, dac, 'ramp')
    latched_cycles, latched_before = startup(header, netlist, workdir, vdd, band, dac, 'latched')
    start_ok = int(ramp_cycles >= MIN_CYCLES and latched_cycles >= MIN_CYCLES)

    print(f"band_margin_pct = {figures['margin_pct']:.3f}")
    print(f"dac_range_pct = {figures['range_pct']:.3f}")
    print(f"band = {band}")
    print(f"dac = {dac}")
    print(f"dac_step_pct = {figures['step_pct']:.4f}")
    print(f"band_step_pct = {ringsweep.band_step_pct(found['table']):.3f}")
    print(f"k_int_pct_per_v = {k_int:.3f}")
    print(f"prop_step_pct = {prop_step:.3f}")
    print(f"bias_gain_pct_per_pct = {bias_gain:.3f}")
    print(f"freq_mhz = {base['freq'] / 1e6:.2f}")
    print(f"quad_phase_deg = {base['phase']:.3f}")
    print(f"supply_ma = {base['supply'] * 1e3:.3f}")
    print(f"start_ramp_cycles = {ramp_cycles}")
    print(f"start_latched_cycles = {latched_cycles}")
    print(f"latched_cycles_before_reset = {latched_before}")
    print(f"start_ok = {start_ok}")


if __name__ == '__main__':
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f'ring bench failed: {error}', file=sys.stderr)
        sys.exit(1)
