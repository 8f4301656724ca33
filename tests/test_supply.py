import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rxlane.spice import transient

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location('lane_bench', ROOT / 'benches' / 'lane.py')
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

CODES = {'ctle': 4, 'band': 5, 'dac': 29}
PAIRING = {'left_lag': 57, 'right_lag': 57, 'left_offset_ui': 0.75, 'right_offset_ui': 0.75}
NETWORK = [
    '* vdd: ideal DC plus a 15 mV sine at 10 MHz, behind 1 nH and 0.5 ohm',
    'vdd_supply vdd_source 0 DC 1.8 SIN(1.8 0.015 1e+07 0 0 0)',
    'lsupply vdd_source vdd_series 1e-09',
    'rsupply vdd_series vdd 0.5',
]


def deck_lines(folder, ripple):
    env = {'corner': 'tt_27C_1v80', 'header': Path('/kit/header.spice'),
           'netlist': Path('/kit/netlist.spice'), 'vdd': 1.8}
    folder.mkdir()
    deck = lane.write_deck(env, folder, CODES, 0.915, PAIRING, ripple)[0]
    return deck.read_text().splitlines()


def test_ripple_puts_exactly_the_network_in_place_of_the_supply(tmp_path):
    plain = deck_lines(tmp_path / 'plain', None)
    rippled = deck_lines(tmp_path / 'ripple', lane.supply_ripple('0.03,10e6'))
    at = plain.index('vdd_supply vdd 0 1.8')
    assert rippled == plain[:at] + NETWORK + plain[at + 1:]


def test_unset_option_leaves_the_deck_unchanged(tmp_path):
    assert lane.supply_ripple(None) is None
    plain = deck_lines(tmp_path / 'plain', None)
    unset = deck_lines(tmp_path / 'unset', lane.supply_ripple(None))
    assert unset == plain
    assert plain.count('vdd_supply vdd 0 1.8') == 1
    assert not any(line.startswith(('lsupply', 'rsupply')) or 'vdd_source' in line
                   for line in plain)


def test_network_ripple_reaches_the_loaded_node(tmp_path):
    load = 90.0
    lines = ['* ripple network'] + NETWORK[1:] + [f'rload vdd 0 {load}']
    table = transient(lines, 300e-9, 50e-12, ['v(vdd)', 'i(vdd_supply)'], tmp_path, 'ripple')
    share = load / (load + 0.5)
    late = table['time'] >= 100e-9
    node = table['v(vdd)'][late]
    assert np.ptp(node) == pytest.approx(0.03 * share, rel=0.02)
    assert np.mean(node) == pytest.approx(1.8 * share, abs=1e-3)
    # sine phase 0, so the node is high a quarter period in
    quarter = np.interp(125e-9, table['time'], table['v(vdd)'])
    assert quarter - 1.8 * share == pytest.approx(0.015 * share, rel=0.05)
    assert np.mean(table['i(vdd_supply)'][late]) == pytest.approx(-1.8 / (load + 0.5), rel=0.01)


def test_option_parses_volts_and_hertz():
    assert lane.supply_ripple('0.03,10e6') == {'vpp': 0.03, 'hertz': 1e7}
    assert lane.supply_ripple('0.05,2e6') == {'vpp': 0.05, 'hertz': 2e6}


@pytest.mark.parametrize('text', ['', '0.03', '0.03,10e6,1', '30mV,10MHz', '0.03;10e6',
                                  'nan,10e6', '0.03,inf', '-0.03,10e6', '0.03,0'])
def test_garbled_option_fails(text):
    with pytest.raises(ValueError, match='LANE_SUPPLY_RIPPLE'):
        lane.supply_ripple(text)


def test_bench_stops_on_a_garbled_option_before_simulating(tmp_path):
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / 'header.spice'),
               SIGNOFF_NETLIST=str(tmp_path / 'netlist.spice'), SIGNOFF_CORNER='tt_27C_1v80',
               SIGNOFF_VDD='1.8', SIGNOFF_DIR=str(tmp_path / 'run'),
               LANE_SUPPLY_RIPPLE='30mVpp')
    result = subprocess.run([sys.executable, str(ROOT / 'benches' / 'lane.py')], cwd=ROOT,
                            env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert 'LANE_SUPPLY_RIPPLE' in result.stderr
    assert result.stdout == ''
