#!/usr/bin/env python3
"""Quadrature of the slicer clocks behind the ring and its clock buffers (command bench `quad`)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rxlane.bench import print_cpu  # noqa: E402
from rxlane import quadrature, ringsweep, spice  # noqa: E402

# the middle band, and the lowest and highest band the ring chose over the range (ring and
# ring_range benches: band 0 at ss, -40 C, 1.71 V, band 11 at ff with 1.89 V)
BANDS = (0, 8, 11)
DAC = 32
V_INT = 0.9
RELEASE_NS = 0.3

# Steps of 10 ps read the phases within 0.01 deg of 5 ps steps (schematic ring, tt, band 8).
# The phases hold to 0.02 deg after the first two periods from the release, and an even count
# of periods averages out the divider's alternate loading.
TMAX_PS = 10.0
SETTLE_PERIODS = 2
PERIODS = 4

# Each run ends once ckb0 has made the counted edges. The stop time only bounds a ring slower
# than this one, which then fails the edge count.
SLOWEST_HZ = 400e6

VCM = 1.35
DIFFERENTIAL = 0.01
SOURCE_OHMS = 400

PHASES = ('ckb0', 'ckb90', 'ckb180', 'ckb270')

# The slicers, detector and first divider stand on the buffered clocks as in the lane. Their
# outputs carry the next gates and wires as capacitors: d0 and d1 the detector and two
# flip-flop inputs with 5 fF of wire, e0 and e1 the detector alone, the detector outputs the
# pump's input inverters and the divider outputs the second divider and three flip-flop clocks.
# The lane's dummy gates on ckb90 and ckb270 balance the detector and divider inputs. The
# slicers see a fixed input, so the detector's outputs stay low; the ring's early and late
# pairs are held low by the sweep deck's sources instead.
LOADS = f"""vcmp srcp 0 {VCM + DIFFERENTIAL / 2:.4f}
vcmn srcn 0 {VCM - DIFFERENTIAL / 2:.4f}
rsp srcp eqp {SOURCE_OHMS}
rsn srcn eqn {SOURCE_OHMS}
xd0 eqp eqn ckb0 d0 d0b vddl 0 strongarm
xe0 eqp eqn ckb90 e0 e0b vddl 0 strongarm
xd1 eqp eqn ckb180 d1 d1b vddl 0 strongarm
xe1 eqp eqn ckb270 e1 e1b vddl 0 strongarm
cd0 d0 0 12f
cd1 d1 0 12f
ce0 e0 0 5f
ce1 e1 0 5f
ven cdr_en 0 {{vdd}}
xpd d0 e0 d1 e1 ckb0 ckb180 cdr_en pd_early pd_late pd_early2 pd_late2 vddl 0 pd
cearly pd_early 0 5f
clate pd_late 0 5f
cearly2 pd_early2 0 5f
clate2 pd_late2 0 5f
xdiv ckb0 ckb180 rst_n ck2i ck2ib ck2q ck2qb vddl 0 div2
cck2i ck2i 0 20f
cck2ib ck2ib 0 20f
cck2q ck2q 0 20f
cck2qb ck2qb 0 20f
xdn90 0 ckb90 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdp90 vddl ckb90 vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdn270 0 ckb270 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdp270 vddl ckb270 vddl vddl sky130_fd_pr__pfet_01v8 l=0.15 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58"""

# stand-in clock loads of the sweep deck, replaced by the real ones above
STAND_INS = [f'cl{k} {name} 0 40f' for k, name in enumerate(PHASES)]


def stop_lines(probe, level, start_ns, edges, tstop_ns, step_ps):
    """Control lines of a transient that ends once probe has crossed level `edges` times after
    start_ns, or at tstop_ns.

    The run pauses at start_ns and then at every crossing. A resume after tstop_ns would start
    the whole run again, so the loop ends short of it. The first pause puts a time breakpoint at
    start_ns, which must already be one (the release of reset) or the steps move. It also prints
    'Too many iterations without convergence', left over from the operating point.
    """
    if edges < 1 or not 0 < start_ns < tstop_ns or step_ps <= 0:
        raise ValueError(f'no edge count for {edges} edges from {start_ns} to {tstop_ns} ns')
    last = 'length(time) - 1'
    return [f'stop when time > {start_ns}n',
            f'tran {step_ps}p {tstop_ns}n 0 {step_ps}p',
            'let edges = 0',
            f'let high = {probe}[{last}] ge {level:.6g}',
            f'while edges < {edges} and time[{last}] < {tstop_ns - step_ps / 2000:.4f}n',
            '  delete all',
            '  if high',
            f'    stop when {probe} lt {level:.6g}',
            '  else',
            f'    stop when {probe} ge {level:.6g}',
            '  end',
            '  resume',
            '  let high = 1 - high',
            '  let edges = edges + 1',
            'end',
            'delete all']


def deck_text(header, netlist, vdd, bands, tstop_ns):
    """The sweep deck with the lane's loads, one transient per band."""
    first = {**ringsweep.code_levels('band', 4, bands[0]),
             **ringsweep.code_levels('dac', 6, DAC)}
    reset = f'pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.05}n {{vdd}})'
    edges = 2 * quadrature.reference_edges(SETTLE_PERIODS, PERIODS)
    vectors = ' '.join(f'v({name})' for name in PHASES)
    runs = ['option numdgt=9']
    for index, band in enumerate(bands):
        runs.append(ringsweep.alter_lines(ringsweep.code_levels('band', 4, band), vdd))

        # saved again for each run, since delete all drops the saves too
        runs.append(f'save {vectors}')
        runs += stop_lines(f'v({PHASES[0]})', vdd / 2, RELEASE_NS, edges, tstop_ns, TMAX_PS)
        runs.append(f'wrdata band{index}.txt {vectors}')
        runs.append('destroy all')
    text = ringsweep.DECK.format(header=header, netlist=netlist, v_int=V_INT, reset=reset,
                                 supply='{vdd}', ibias=f'dc {ringsweep.IBIAS}',
                                 sources=ringsweep.source_lines(first), pump='', extra=LOADS,
                                 runs='\n'.join(runs))
    lines = text.splitlines()
    lines[0] = '* slicer clock quadrature at three bands'
    for stand_in in STAND_INS:
        if stand_in not in lines:
            raise ValueError(f'sweep deck no longer holds "{stand_in}"')
        lines.remove(stand_in)
    return '\n'.join(lines) + '\n'


def main():
    header = os.environ['SIGNOFF_HEADER']
    netlist = os.environ['SIGNOFF_NETLIST']
    workdir = Path(os.environ.get('SIGNOFF_DIR', '.')).resolve()
    vdd = float(os.environ['SIGNOFF_VDD'])

    tstop_ns = RELEASE_NS + (SETTLE_PERIODS + PERIODS + 3) / SLOWEST_HZ * 1e9
    deck = workdir / 'quad.sp'
    deck.write_text(deck_text(header, netlist, vdd, BANDS, tstop_ns))
    spice.run(deck, workdir)

    # A mismatch sample whose ring stops fails start_ok; its band gives no error, so the
    # error rows read only the runs that ran and fail when none did.
    names = ['time'] + [f'v({name})' for name in PHASES]
    edges = 2 * quadrature.reference_edges(SETTLE_PERIODS, PERIODS)
    errors = {}
    for index, band in enumerate(BANDS):
        table = spice.read_table(workdir / f'band{index}.txt', names)
        waves = [table[f'v({name})'] for name in PHASES]
        made = quadrature.edges_after(table['time'], waves[0], vdd / 2, RELEASE_NS * 1e-9)
        print(f'# band {band} run ended at {table["time"][-1] * 1e9:.2f} ns')
        if made < edges:
            print(f'# band {band}: {PHASES[0]} made {made} of {edges} edges, the ring stopped')
            continue
        try:
            phases = quadrature.phases_deg(table['time'], waves, vdd / 2, RELEASE_NS * 1e-9,
                                           SETTLE_PERIODS, PERIODS)
        except ValueError as error:
            raise ValueError(f'band {band}: {error}') from error
        errors[band] = quadrature.quadrature_error(phases)
        error, edge, pair = errors[band]
        for edge_name in quadrature.EDGES:
            listed = ', '.join(f'{value:.2f}' for value in phases[edge_name])
            print(f'# band {band} {edge_name}: {listed} deg')
        print(f'error_deg_band{band} = {error:.3f}')
        print(f'freq_mhz_band{band} = {1e-6 / phases["period"]:.2f}')
        print(f'# band {band} worst pair {pair} on {edge} edges')

    print(f'start_ok = {int(len(errors) == len(BANDS))}')
    if errors:
        error, band, edge, pair = quadrature.worst_band(errors)
        print(f'# worst: band {band}, pair {pair}, {edge} edges')
        print(f'error_deg = {error:.3f}')
        print(f'worst_band = {band}')
        print(f'worst_pair_from_deg = {quadrature.PAIRS.index(pair) * 90}')


if __name__ == '__main__':
    try:
        main()
        print_cpu()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f'quad bench failed: {error}', file=sys.stderr)
        sys.exit(1)
