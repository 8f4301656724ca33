#!/usr/bin/env python3
"""Ring stage variants at one point: frequency, current gain, pushing and slice step."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rxlane import ringsweep, spice, stagestudy  # noqa: E402
from rxlane.bench import print_cpu  # noqa: E402


def main():
    header = os.environ['SIGNOFF_HEADER']
    netlist = os.environ['SIGNOFF_NETLIST']
    workdir = Path(os.environ.get('SIGNOFF_DIR', '.')).resolve()
    vdd = float(os.environ['SIGNOFF_VDD'])
    names = list(stagestudy.VARIANTS)
    found = ringsweep.parallel([lambda name=name: stagestudy.run(header, netlist, workdir / name,
                                                                 vdd, name)
                                for name in names])
    for name, figures in zip(names, found):
        for key, value in figures.items():
            print(f'{name}_{key} = {value:.3f}')


if __name__ == '__main__':
    try:
        main()
        print_cpu()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f'ring study failed: {error}', file=sys.stderr)
        sys.exit(1)
