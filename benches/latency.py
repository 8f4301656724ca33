#!/usr/bin/env python3
"""Detector latency as the running ring's phase response to one decision (bench `latency`)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rxlane.bench import environment, print_cpu  # noqa: E402
from rxlane import latency, ringsweep, spice  # noqa: E402
from rxlane.model import blocks, loop  # noqa: E402

# A decision's phase step reads 6 to 26 % below the static step held for one clock (extracted
# ring, six points of the range). A wrong pairing of the runs or a wrong scale would read off
# by a factor of two.
STEP_AGREEMENT = (0.5, 1.5)


def mid_codes(header, netlist, workdir, vdd, bands):
    points = [{'band': band, 'dac': blocks.MID_DAC} for band in bands]
    found = ringsweep.measure_points(header, netlist, workdir, vdd, points,
                                     **ringsweep.SWEEP_RUN)
    return blocks.frequencies(points, found, 'mid codes')


def acquire(header, netlist, workdir, vdd):
    """Band and DAC near 625 MHz as the model picks them for its gains: the nearest of the
    bands that the acquisition's search reads and bands 0 and 15, at the DAC code the mean
    step gives."""
    mids = {}

    def mid_of(band):
        if band not in mids:
            found = mid_codes(header, netlist, workdir / f'mid{band:02d}', vdd, [band])
            mids[band] = found[(band, blocks.MID_DAC)]
        return mids[band]

    loop.search_band(mid_of)
    ends = [band for band in (0, 15) if band not in mids]
    if ends:
        found = mid_codes(header, netlist, workdir / 'ends', vdd, ends)
        mids.update({band: freq for (band, _), freq in found.items()})
    code = blocks.gains_code(mids)
    return code['band'], code['dac'], mids


def static_step(header, netlist, workdir, vdd, band, dac):
    """Ring frequency step with both detector pairs held late, v_int held."""
    found = ringsweep.measure_points(header, netlist, workdir, vdd,
                                     [{'band': band, 'dac': dac},
                                      {'band': band, 'dac': dac, 'pump': 'late'}],
                                     pump=True, **blocks.GAINS_RUN)
    if any(point['freq'] is None for point in found):
        raise ValueError('ring stopped in the static step run')
    return found[1]['freq'] / found[0]['freq'] - 1.0


def main():
    env = environment('latency')
    header, netlist, workdir, vdd = (str(env['header']), str(env['netlist']), env['workdir'],
                                     env['vdd'])
    band, dac, mids = acquire(header, netlist, workdir / 'acquire', vdd)
    for key in sorted(mids):
        print(f'# band {key} at mid code: {mids[key] / 1e6:.2f} MHz')
    both = static_step(header, netlist, workdir / 'static', vdd, band, dac)
    both_ways = latency.measure(header, netlist, workdir / 'response', vdd, band, dac,
                                decisions=('late', 'early'))
    found, early = both_ways['late'], both_ways['early']

    # one pair holds its step for one clock
    expected = both / 2
    ratio = found['step_clocks'] / expected
    print(f'# sampling edge {found["t0_s"] * 1e9:.3f} ns, half step at '
          f'{found["t_half_s"] * 1e9:.3f} ns')
    print(f'band = {band}')
    print(f'dac = {dac}')
    print(f'freq_mhz = {found["freq_hz"] / 1e6:.2f}')
    print(f'phase_step_pct = {100 * found["step_clocks"]:.4f}')
    print(f'static_step_pct = {100 * expected:.4f}')
    print(f'step_ratio = {ratio:.3f}')
    print(f'tail_spread_pct = {100 * found["spread_clocks"]:.5f}')
    print(f'latency_clocks = {found["latency_clocks"]:.3f}')
    print(f'early_phase_step_pct = {100 * early["step_clocks"]:.4f}')
    print(f'early_latency_clocks = {early["latency_clocks"]:.3f}')
    print(f'step_asymmetry_pct = '
          f'{latency.asymmetry_pct(found["step_clocks"], early["step_clocks"]):.2f}')
    if not STEP_AGREEMENT[0] <= ratio <= STEP_AGREEMENT[1]:
        raise ValueError(f'phase step {ratio:.2f} times the static step held one clock')


if __name__ == '__main__':
    try:
        main()
        print_cpu()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f'latency bench failed: {error}', file=sys.stderr)
        sys.exit(1)
