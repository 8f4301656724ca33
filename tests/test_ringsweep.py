import math
from pathlib import Path

import numpy as np
import pytest

from rxlane import ringsweep

MHZ = 1e6


def table_of(rows):
    return {band: tuple(None if f is None else f * MHZ for f in row) for band, row in rows.items()}


# band 1 holds 625 MHz near its centre, band 0 only near its lower end
TABLE = table_of({0: (620.0, 680.0, 740.0), 1: (580.0, 630.0, 680.0), 2: (540.0, 590.0, 640.0)})


def test_known_choice():
    best = ringsweep.choose(TABLE)
    assert best['band'] == 1
    assert best['margin_pct'] == pytest.approx(100 * 45 / 625)
    assert best['range_pct'] == pytest.approx(100 * 50 / 630)
    assert best['step_pct'] == pytest.approx(100 * (50 / 31) / 630)
    assert best['dac'] == 29


def test_margin_takes_the_smaller_side_in_both_orders():
    low_tight = ringsweep.band_figures((615 * MHZ, 660 * MHZ, 700 * MHZ))
    high_tight = ringsweep.band_figures((560 * MHZ, 600 * MHZ, 635 * MHZ))
    assert low_tight['margin_pct'] == pytest.approx(100 * 10 / 625)
    assert high_tight['margin_pct'] == pytest.approx(100 * 10 / 625)


def test_range_and_step_take_the_worse_half_in_both_orders():
    wide_low = ringsweep.band_figures((560 * MHZ, 620 * MHZ, 650 * MHZ))
    wide_high = ringsweep.band_figures((590 * MHZ, 620 * MHZ, 680 * MHZ))
    assert wide_low['range_pct'] == pytest.approx(100 * 30 / 620)
    assert wide_high['range_pct'] == pytest.approx(100 * 30 / 620)
    assert wide_low['step_pct'] == pytest.approx(100 * (60 / 32) / 620)
    assert wide_high['step_pct'] == pytest.approx(100 * (60 / 31) / 620)


def test_choice_does_not_depend_on_band_order():
    reordered = {band: TABLE[band] for band in (2, 0, 1)}
    assert ringsweep.choose(reordered)['band'] == 1


def test_dac_code_clips_and_rounds():
    row = (600 * MHZ, 650 * MHZ, 700 * MHZ)
    assert ringsweep.dac_code(row) == 16
    assert ringsweep.dac_code(row, target=550 * MHZ) == 0
    assert ringsweep.dac_code(row, target=750 * MHZ) == 63
    assert ringsweep.dac_code(row, target=675 * MHZ) == 48


def test_band_that_stopped_is_skipped():
    table = dict(TABLE)
    table[1] = (580 * MHZ, None, 680 * MHZ)
    assert ringsweep.choose(table)['band'] == 2


def test_band_step():
    assert ringsweep.band_step_pct(TABLE) == pytest.approx(100 * (680 / 630 - 1))


@pytest.mark.parametrize('table', [
    {},
    {0: (600 * MHZ, 650 * MHZ)},
    {0: (600 * MHZ, -650 * MHZ, 700 * MHZ)},
    {0: (600 * MHZ, math.nan, 700 * MHZ)},
    {0: (600 * MHZ, '650', 700 * MHZ)},
    {16: (600 * MHZ, 650 * MHZ, 700 * MHZ)},
    {0: None},
])
def test_garbled_table_raises(table):
    with pytest.raises(ValueError):
        ringsweep.choose(table)


def test_falling_dac_law_raises():
    with pytest.raises(ValueError):
        ringsweep.choose({0: (700 * MHZ, 650 * MHZ, 600 * MHZ)})


def square(freq, duration, step=1e-12, delay=0.0):
    time = np.arange(0.0, duration, step)
    wave = np.where(np.sin(2 * np.pi * freq * (time - delay)) > 0, 1.8, 0.0)
    return time, wave


def test_frequency_and_phase_of_a_known_wave():
    time, lead = square(625 * MHZ, 10e-9)
    _, lag = square(625 * MHZ, 10e-9, delay=0.4e-9)
    assert ringsweep.frequency(time, lead, 0.9, 2e-9, 3) == pytest.approx(625 * MHZ, rel=1e-3)
    assert ringsweep.phase_deg(time, lead, lag, 0.9, 2e-9) == pytest.approx(90.0, abs=0.5)
    assert ringsweep.count_cycles(time, lead, 0.9, 2e-9) == 5


def test_stopped_ring_reads_none():
    time = np.linspace(0.0, 10e-9, 1001)
    assert ringsweep.frequency(time, np.full_like(time, 1.8), 0.9, 2e-9, 2) is None
    assert ringsweep.count_cycles(time, np.zeros_like(time), 0.9, 0.0) == 0


def test_garbled_waveform_raises():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        ringsweep.rising_edges(time, np.zeros(5), 0.9)
    with pytest.raises(ValueError):
        ringsweep.rising_edges(time, np.full(11, np.nan), 0.9)


def test_window_mean_known_answer():
    time = np.linspace(0.0, 10e-9, 1001)
    current = np.where(time < 4e-9, 5e-3, 2e-3)
    assert ringsweep.window_mean(time, current, 4e-9) == pytest.approx(2e-3, rel=1e-3)
    assert ringsweep.window_mean(time, current, 0.0) == pytest.approx(3.2e-3, rel=1e-2)
    with pytest.raises(ValueError):
        ringsweep.window_mean(time, current, 11e-9)


def test_deck_takes_its_bias_from_the_bias_cell():
    points = [{'band': 9, 'dac': 35}, {'band': 9, 'dac': 35, 'ibias': 19e-6}]
    deck = ringsweep.point_deck('h.spice', 'n.spice', 1.8, points, 8.0)
    assert 'xbias ibias ib_ctle ib_dac ib_vtoi ib_cp ib_spare' in deck
    assert 'ib_dac vdd 0 dac' in deck and 'ib_vtoi vdd 0 vtoi' in deck
    assert 'alter ibias dc=1.9000e-05' in deck and 'alter ibias dc=2.0000e-05' in deck
    assert ' 10u' not in deck
    assert 'xcp ' not in deck


def test_pump_states_drive_both_pairs():
    deck = ringsweep.point_deck('h.spice', 'n.spice', 1.8,
                                [{'band': 0, 'dac': 0, 'pump': 'late'},
                                 {'band': 0, 'dac': 0, 'pump': 'early'}], 8.0, pump=True)
    runs = deck[deck.index('.control'):]
    late, early = runs.split('tran')[:2]
    assert 'alter vpl dc=1.8000' in late and 'alter vpl2 dc=1.8000' in late
    assert 'alter vpe dc=0.0000' in late and 'alter vpe2 dc=0.0000' in late
    assert 'alter vpe dc=1.8000' in early and 'alter vpl dc=0.0000' in early
    assert 'xcp pe pl pe2 pl2 int_hold ictl_cp v_int_cp ib_cp' in deck


def test_pump_state_without_the_pump_or_unknown_fails():
    with pytest.raises(ValueError):
        ringsweep.point_deck('h', 'n', 1.8, [{'band': 0, 'dac': 0, 'pump': 'late'}], 8.0)
    with pytest.raises(ValueError):
        ringsweep.point_deck('h', 'n', 1.8, [{'band': 0, 'dac': 0, 'pump': 'both'}], 8.0,
                             pump=True)


# drift room

def test_target_code_interpolates_and_extrapolates():
    row = (600 * MHZ, 650 * MHZ, 700 * MHZ)
    assert ringsweep.target_code(row) == pytest.approx(16.0)
    assert ringsweep.target_code(row, target=675 * MHZ) == pytest.approx(32 + 31 / 2)
    assert ringsweep.target_code(row, target=590 * MHZ) == pytest.approx(-32 / 5)
    assert ringsweep.target_code(row, target=710 * MHZ) == pytest.approx(63 + 31 / 5)


def test_code_room_takes_the_nearer_end():
    low_side, low_code = ringsweep.code_room((600 * MHZ, 650 * MHZ, 700 * MHZ))
    high_side, high_code = ringsweep.code_room((560 * MHZ, 610 * MHZ, 641 * MHZ))
    assert (low_side, low_code) == (pytest.approx(16.0), pytest.approx(16.0))
    assert high_code == pytest.approx(32 + 15)
    assert high_side == pytest.approx(63 - 47)


@pytest.mark.parametrize('row, room', [
    ((625 * MHZ, 650 * MHZ, 700 * MHZ), 0.0),
    ((575 * MHZ, 600 * MHZ, 625 * MHZ), 0.0),
    ((630 * MHZ, 660 * MHZ, 700 * MHZ), -32 * 5 / 30),
    ((560 * MHZ, 590 * MHZ, 621 * MHZ), -4.0),
])
def test_code_room_at_the_ends_and_out_of_reach(row, room):
    assert ringsweep.code_room(row)[0] == pytest.approx(room)


def test_drift_room_is_the_worse_temperature_in_both_orders():
    cold = (560 * MHZ, 610 * MHZ, 641 * MHZ)
    hot = (600 * MHZ, 650 * MHZ, 700 * MHZ)
    tight_cold = (560 * MHZ, 600 * MHZ, 630 * MHZ)
    first = ringsweep.drift_room({-40.0: cold, 110.0: hot})
    second = ringsweep.drift_room({-40.0: hot, 110.0: tight_cold})
    assert first['room'] == pytest.approx(16.0)
    assert second['room'] == pytest.approx(63 - (32 + 31 * 25 / 30))
    assert second['temp'] == 110.0
    third = ringsweep.drift_room({-40.0: tight_cold, 110.0: hot})
    assert third['temp'] == -40.0 and third['room'] == pytest.approx(second['room'])
    assert first['codes'] == {-40.0: pytest.approx(47.0), 110.0: pytest.approx(16.0)}


def test_drift_room_goes_negative_when_625_is_out_of_reach():
    slow = (520 * MHZ, 550 * MHZ, 571 * MHZ)
    room = ringsweep.drift_room({-40.0: slow, 110.0: (600 * MHZ, 650 * MHZ, 700 * MHZ)})
    assert room['room'] == pytest.approx(63 - (32 + 31 * 75 / 21))
    assert room['room'] < -70


@pytest.mark.parametrize('rows', [
    {},
    {-40.0: None},
    {-40.0: (600 * MHZ, None, 700 * MHZ)},
    {-40.0: (600 * MHZ, 650 * MHZ)},
    {-40.0: (600 * MHZ, math.nan, 700 * MHZ)},
    {-40.0: (700 * MHZ, 650 * MHZ, 600 * MHZ)},
])
def test_drift_room_refuses_garbled_rows(rows):
    with pytest.raises(ValueError):
        ringsweep.drift_room(rows)


def test_drift_figures_known_answer():
    found = {'bench': 625 * MHZ,
             -40.0: ((560 * MHZ, 610 * MHZ, 641 * MHZ), 600 * MHZ),
             110.0: ((600 * MHZ, 650 * MHZ, 700 * MHZ), 650 * MHZ)}
    figures = ringsweep.drift_figures(found)
    assert figures['drift_pct'][-40.0] == pytest.approx(-4.0)
    assert figures['drift_pct'][110.0] == pytest.approx(4.0)
    assert figures['room'] == pytest.approx(16.0)
    with pytest.raises(ValueError):
        ringsweep.drift_figures({**found, 110.0: (found[110.0][0], None)})
    with pytest.raises(KeyError):
        ringsweep.drift_figures({-40.0: found[-40.0]})


def test_header_temperature(tmp_path):
    header = tmp_path / 'header.spice'
    header.write_text('* ss\n.option seed=1\n.temp -40\n.param vdd=1.71\n')
    assert ringsweep.header_temp(header) == -40.0
    header.write_text('* ss\n.param vdd=1.71\n')
    with pytest.raises(ValueError):
        ringsweep.header_temp(header)
    header.write_text('.temp 27\n.temp 110\n')
    with pytest.raises(ValueError):
        ringsweep.header_temp(header)


def test_deck_sets_the_temperature_of_every_point_or_none():
    points = [{'band': 2, 'dac': code, 'temp': -40.0} for code in (0, 63)]
    deck = ringsweep.point_deck('h', 'n', 1.8, points, 12.5)
    runs = deck[deck.index('.control'):].split('tran')
    assert 'option temp=-40' in runs[0] and 'option temp=-40' in runs[1]
    assert 'option temp' not in ringsweep.point_deck('h', 'n', 1.8, [{'band': 2, 'dac': 0}], 8.0)
    with pytest.raises(ValueError):
        ringsweep.point_deck('h', 'n', 1.8, [points[0], {'band': 2, 'dac': 0}], 8.0)


# light sweep

def test_near_bands_bracket_the_target():
    table = table_of({0: (None, 700.0, None), 1: (None, 660.0, None), 2: (None, 615.0, None),
                      3: (None, 590.0, None)})
    assert ringsweep.near_bands(table) == [1, 2]
    assert ringsweep.near_bands({band: table[band] for band in (3, 0, 2, 1)}) == [1, 2]
    assert ringsweep.near_bands(table_of({0: (None, 571.0, None), 1: (None, 540.0, None)})) == [0]
    assert ringsweep.near_bands(table_of({14: (None, 700.0, None), 15: (None, 650.0, None)})) \
        == [15]
    with pytest.raises(ValueError):
        ringsweep.near_bands({0: (None, None, None)})


def test_fill_table_places_codes_and_refuses_a_short_result():
    points = ringsweep.sweep_points(bands=(3,), codes=(0, 63))
    table = ringsweep.fill_table({3: [None, 620 * MHZ, None]}, points,
                                 [{'freq': 590 * MHZ}, {'freq': 660 * MHZ}])
    assert table[3] == [590 * MHZ, 620 * MHZ, 660 * MHZ]
    with pytest.raises(ValueError):
        ringsweep.fill_table({}, points, [{'freq': 590 * MHZ}])
    with pytest.raises(ValueError):
        ringsweep.sweep_points(bands=(3,), codes=(16,))


def test_split_and_merge_keep_the_order():
    for count in range(1, 10):
        for parts in range(1, 6):
            items = list(range(count))
            chunks = ringsweep.split(items, parts)
            assert len(chunks) == min(count, parts) and all(chunks)
            assert ringsweep.merge(chunks) == items
    with pytest.raises(ValueError):
        ringsweep.merge([[1], [2, 3]])


# start-up

def test_swing_cycles_counts_full_swings_only():
    time, wave = square(500 * MHZ, 10e-9)
    # rises at 2, 4, 6 and 8 ns; the one at zero has no fall before it
    assert ringsweep.swing_cycles(time, wave, 1.8, 0.0) == 4
    assert ringsweep.swing_cycles(time, wave, 1.8, 4.1e-9) == 2
    small = 0.9 + 0.3 * np.sin(2 * np.pi * 500 * MHZ * time)
    assert ringsweep.swing_cycles(time, small, 1.8, 0.0) == 0
    with pytest.raises(ValueError):
        ringsweep.swing_cycles(time, wave[:-1], 1.8, 0.0)


def startup_entry(band, mode, cycles):
    return {'band': band, 'dac': 32, 'mode': mode, 'cycles': cycles, 'before': 0}


def test_startup_picks_the_worst_band_in_both_orders():
    need = ringsweep.START_CYCLES
    results = [startup_entry(3, 'ramp', need + 2), startup_entry(3, 'latched', need + 1),
               startup_entry(9, 'ramp', need - 2), startup_entry(9, 'latched', need + 2)]
    for order in (results, results[::-1]):
        summary = ringsweep.startup_summary(order)
        assert summary['worst']['band'] == 9 and summary['worst']['cycles'] == need - 2
        assert summary['by_mode']['latched']['band'] == 3
        assert summary['start_ok'] == 0
    good = [dict(entry, cycles=entry['cycles'] + 2) for entry in results]
    assert ringsweep.startup_summary(good)['start_ok'] == 1
    assert ringsweep.startup_summary(good)['worst']['cycles'] == ringsweep.START_CYCLES


def test_startup_counts_a_stopped_band_as_failed():
    results = [startup_entry(0, 'ramp', 6), startup_entry(0, 'latched', 6)]
    summary = ringsweep.startup_summary(results, skipped=[{'band': 15, 'dac': 32}])
    assert summary['start_ok'] == 0 and summary['worst']['band'] == 15


def test_startup_without_a_mode_or_with_garbled_cycles_fails():
    with pytest.raises(ValueError):
        ringsweep.startup_summary([])
    with pytest.raises(ValueError):
        ringsweep.startup_summary([startup_entry(0, 'ramp', 6)])
    with pytest.raises(ValueError):
        ringsweep.startup_summary([startup_entry(0, 'ramp', None), startup_entry(0, 'latched', 6)])


def test_startup_runs_take_windows_from_the_sweep():
    table = table_of({0: (None, 700.0, None), 1: (None, None, None)})
    runs = ringsweep.startup_runs(table, [(0, 40, 625 * MHZ)])
    assert [(run['band'], run['dac']) for run in runs] == [(0, 32), (1, 32), (0, 40)]
    assert runs[0]['window_ns'] == pytest.approx(ringsweep.START_PERIODS / 0.7)
    assert runs[1]['window_ns'] is None


def preset_nodes(time, release, na3=0.0, nb3=1.8):
    return {'v(xring.na3)': np.where(time < release, na3, 0.9),
            'v(xring.nb3)': np.where(time < release, nb3, 0.9)}


def test_startup_result_reads_the_window_after_release():
    time, wave = square(500 * MHZ, 1.02e-6, step=10e-12)
    release = ringsweep.RAMP_HOLD_NS * 1e-9
    held = np.where(time < release, 1.8, wave)
    table = {'time': time, 'v(ck0)': held, 'v(ck180)': 1.8 - held,
             **preset_nodes(time, release)}
    result = ringsweep.startup_result(table, 1.8, 'ramp', {'band': 4, 'dac': 32})
    assert result['cycles'] == 9 and result['band'] == 4
    stopped = dict(table, **{'v(ck180)': np.full_like(time, 0.05)})
    assert ringsweep.startup_result(stopped, 1.8, 'ramp', {'band': 4, 'dac': 32})['cycles'] == 0


def test_preset_levels_known_answer_and_worst_in_both_orders():
    time = np.linspace(0.0, 1.1e-6, 1101)
    release = ringsweep.RAMP_HOLD_NS * 1e-9
    # ck0 held at 0.8 of vdd, nb3 at 0.95, ck180 and na3 at their rail
    table = {'time': time, 'v(ck0)': np.where(time < release, 1.44, 0.9),
             'v(ck180)': np.zeros_like(time), **preset_nodes(time, release, nb3=1.71)}
    levels = ringsweep.preset_levels(table, 1.8, release - 1e-9)
    assert levels['ck0'] == pytest.approx(0.2) and levels['nb3'] == pytest.approx(0.05)
    assert levels['ck180'] == 0.0 and levels['na3'] == 0.0
    good = {'band': 1, 'presets': {'ck0': 0.01, 'nb3': 0.03}}
    bad = {'band': 2, 'presets': {'ck0': 0.2, 'nb3': 0.0}}
    for results in ([good, bad], [bad, good]):
        run, net, share = ringsweep.worst_preset(results)
        assert run['band'] == 2 and net == 'ck0' and share == pytest.approx(0.2)


def test_preset_levels_refuse_a_time_outside_the_run_or_a_missing_node():
    time = np.linspace(0.0, 1e-6, 101)
    table = {'time': time, 'v(ck0)': np.ones_like(time), 'v(ck180)': np.zeros_like(time),
             **preset_nodes(time, 2e-6)}
    with pytest.raises(ValueError):
        ringsweep.preset_levels(table, 1.8, 2e-6)
    del table['v(xring.nb3)']
    with pytest.raises(KeyError):
        ringsweep.preset_levels(table, 1.8, 0.5e-6)
    with pytest.raises(ValueError):
        ringsweep.worst_preset([])


RING = """.subckt ring ck0 ck90 ck180 ck270 ictl band3 band2 band1 band0 rst_n vdd vss
x1 ck0 ck180 na1 nb1 ictl pbias vdd vss vdd vss vdd vss vdd vss ring_stage
x3 ck90 ck270 na3 nb3 ictl pbias run rst vdd rst rst_n vss vdd vss ring_stage
.ends
"""


def test_startup_decks(tmp_path):
    netlist = tmp_path / 'cells.spice'
    netlist.write_text(RING)
    runs = [{'band': 5, 'dac': 32, 'window_ns': 10.0}, {'band': 12, 'dac': 32, 'window_ns': 20.0}]
    ramp = ringsweep.startup_deck('h', netlist, 1.71, runs, 'ramp')
    assert 'eband0 band0 0 vdd 0 1' in ramp and 'edac5 dac5 0 vdd 0 1' in ramp
    second = ramp[ramp.index('destroy all'):]
    assert 'alter eband2 gain=1' in second and 'alter eband0 gain=0' in second
    assert 'alter eband3 gain=1' in second
    assert f'tran 20p {ringsweep.RAMP_HOLD_NS + 20:.3f}n' in second
    assert '.ic' not in ramp
    latched = ringsweep.startup_deck('h', netlist, 1.71, runs, 'latched')
    assert '.ic v(ck0)=0 v(ck180)=0 v(xring.na1)=1.71 v(xring.nb1)=1.71' in latched
    release = ringsweep.LATCH_HOLD_NS + ringsweep.LATCH_PULSE_NS
    assert f'{release}n 0 {release + 0.05}n {{vdd}}' in latched
    netlist.write_text(RING.replace('na3', 'nx3'))
    with pytest.raises(ValueError):
        ringsweep.startup_deck('h', netlist, 1.71, runs, 'latched')
    with pytest.raises(ValueError):
        ringsweep.startup_deck('h', netlist, 1.71, runs, 'warm')
    with pytest.raises(ValueError):
        ringsweep.startup_deck('h', netlist, 1.71, [dict(runs[0], window_ns=None)], 'ramp')


# tail devices and their saturation

CASES = Path(__file__).resolve().parent / 'cases'


def test_tail_devices_of_a_known_ring():
    tails = ringsweep.tail_devices(CASES / 'ring_tails.spice')
    assert sorted(tails) == [('n', 'x4.msky130_fd_pr__nfet_01v8'),
                             ('n', 'x8.msky130_fd_pr__nfet_01v8'),
                             ('p', 'x3.msky130_fd_pr__pfet_01v8_lvt'),
                             ('p', 'x7.msky130_fd_pr__pfet_01v8_lvt')]


def test_tail_devices_refuse_a_ring_without_its_bias_or_tails(tmp_path):
    text = (CASES / 'ring_tails.spice').read_text()
    no_diode = tmp_path / 'no_diode.spice'
    no_diode.write_text(text.replace('X0 pb pb vdd', 'X0 pb vss vdd'))
    no_n = tmp_path / 'no_n.spice'
    no_n.write_text('\n'.join(line for line in text.splitlines()
                              if not line.startswith(('X4 ', 'X8 '))))
    other = tmp_path / 'other.spice'
    other.write_text(text.replace('.subckt ring ', '.subckt rung '))
    for netlist in (no_diode, no_n, other):
        with pytest.raises(ValueError):
            ringsweep.tail_devices(netlist)


def tail_table(time, vds_p, vds_n):
    table = {}
    for device, vds, vdsat in (('x3.mp', vds_p, -0.4), ('x4.mn', vds_n, 0.25)):
        table[f'@m.xring.{device}[vds]'] = vds
        table[f'@m.xring.{device}[vdsat]'] = np.full_like(time, vdsat)
    return table


def test_saturated_fractions_known_answer():
    time = np.linspace(0.0, 10e-9, 1001)
    # p tail past its saturation voltage for 30 % of the window, n tail for 80 %
    vds_p = np.where((time >= 2e-9) & (time < 5e-9), -0.6, -0.1)
    vds_n = np.where(time < 8e-9, 0.3, 0.1)
    found = ringsweep.saturated_fractions(time, tail_table(time, vds_p, vds_n),
                                          [('p', 'x3.mp'), ('n', 'x4.mn')], 0.0)
    assert found['p'] == pytest.approx(0.3, abs=0.005)
    assert found['n'] == pytest.approx(0.8, abs=0.005)
    after = ringsweep.saturated_fractions(time, tail_table(time, vds_p, vds_n),
                                          [('p', 'x3.mp'), ('n', 'x4.mn')], 5e-9)
    assert after['p'] == pytest.approx(0.0, abs=0.005)
    assert after['n'] == pytest.approx(0.6, abs=0.01)


def test_saturated_fractions_take_the_worst_device_in_both_orders():
    time = np.linspace(0.0, 10e-9, 1001)
    table = tail_table(time, np.full_like(time, -0.6), np.full_like(time, 0.3))
    table['@m.xring.x8.mn[vds]'] = np.where(time < 5e-9, 0.3, 0.1)
    table['@m.xring.x8.mn[vdsat]'] = np.full_like(time, 0.25)
    for order in ([('n', 'x4.mn'), ('n', 'x8.mn')], [('n', 'x8.mn'), ('n', 'x4.mn')]):
        found = ringsweep.saturated_fractions(time, table, order, 0.0)
        assert found['n'] == pytest.approx(0.5, abs=0.005)


def test_saturated_fractions_refuse_a_missing_vector_or_window():
    time = np.linspace(0.0, 10e-9, 1001)
    table = tail_table(time, np.full_like(time, -0.6), np.full_like(time, 0.3))
    with pytest.raises(KeyError):
        ringsweep.saturated_fractions(time, table, [('n', 'x9.mn')], 0.0)
    with pytest.raises(ValueError):
        ringsweep.saturated_fractions(time, table, [('n', 'x4.mn')], 11e-9)


def test_supply_point_moves_every_supply_and_code_level():
    points = [{'band': 9, 'dac': 35}, {'band': 9, 'dac': 35, 'dvdd': 0.05}]
    deck = ringsweep.point_deck('h.spice', 'n.spice', 1.8, points, 8.0,
                                tails=[('p', 'x3.mp')])
    base, supply = deck[deck.index('.control'):].split('tran')[:2]
    assert 'alter vdd dc=1.8000' in base and 'alter vddb dc=1.8000' in base
    for name in ('vdd', 'vddl', 'vddb', 'vband0', 'vdac0'):
        assert f'alter {name} dc=1.8500' in supply
    assert 'alter vint dc=0.9000' in supply and 'alter ibias dc=2.0000e-05' in supply
    assert 'i(vsense)' in deck and '@m.xring.x3.mp[vdsat]' in deck
    assert 'vsense ictl_src ictl dc 0' in deck


def charged_tail(time, vds, current):
    return {'@m.xring.x1.mn[vds]': vds, '@m.xring.x1.mn[vdsat]': np.full_like(time, 0.2),
            '@m.xring.x1.mn[id]': current}


def test_saturated_fractions_by_charge_weigh_by_current():
    time = np.linspace(0.0, 10e-9, 1001)
    # saturated for the first 20 % of the time but carrying 80 % of the charge
    vds = np.where(time < 2e-9, 0.3, 0.1)
    current = np.where(time < 2e-9, 4e-3, 0.25e-3)
    found = ringsweep.saturated_fractions(time, charged_tail(time, vds, current), [('n', 'x1.mn')],
                                          0.0, by_charge=True)
    assert found['n'] == pytest.approx(0.8, abs=0.01)


def test_saturated_fractions_by_charge_refuse_a_tail_without_current():
    time = np.linspace(0.0, 10e-9, 1001)
    table = charged_tail(time, np.full_like(time, 0.3), np.zeros_like(time))
    with pytest.raises(ValueError):
        ringsweep.saturated_fractions(time, table, [('n', 'x1.mn')], 0.0, by_charge=True)
    with pytest.raises(KeyError):
        ringsweep.saturated_fractions(time, table, [('n', 'x2.mn')], 0.0, by_charge=True)
