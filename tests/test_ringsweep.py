import math
from pathlib import Path

import numpy as np
import pytest

from rxlane import ringsweep
from rxlane.wave import duty_pct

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
    assert 'xcp early late early2 late2 int_hold v_int_cp ib_cp vddb 0 cp' in deck
    assert 'vpv v_int v_int_cp 0' in deck and 'i(vpv)' in deck and 'vpi' not in deck


def test_pump_states_reach_the_ring_without_the_pump_and_unknown_fails():
    deck = ringsweep.point_deck('h', 'n', 1.8, [{'band': 0, 'dac': 0},
                                                {'band': 0, 'dac': 0, 'pump': 'late'}], 8.0)
    rest, late = deck[deck.index('.control'):].split('tran')[:2]
    assert 'alter vpl dc=0.0000' in rest and 'alter vpl2 dc=0.0000' in rest
    assert 'alter vpl dc=1.8000' in late and 'alter vpl2 dc=1.8000' in late
    assert 'xcp ' not in deck and 'i(vpv)' not in deck
    with pytest.raises(ValueError):
        ringsweep.point_deck('h', 'n', 1.8, [{'band': 0, 'dac': 0, 'pump': 'both'}], 8.0,
                             pump=True)


def test_deck_holds_the_current_fed_ring_and_the_buffers_on_both_phases():
    deck = ringsweep.point_deck('h', 'n', 1.8, [{'band': 0, 'dac': 0}], 8.0)
    assert ('xring ck0 ck90 ck180 ck270 ictl early late early2 late2 prop_gear band3 band2 '
            'band1 band0 rst_n vdd 0 ring') in deck
    for source, net in (('vpe', 'early'), ('vpl', 'late'), ('vpe2', 'early2'),
                        ('vpl2', 'late2'), ('vgear', 'prop_gear')):
        assert f'{source} {net} 0 dc 0' in deck
    for buffer in ('xl0 ck0 ck180 ckb0', 'xl1 ck90 ck270 ckb90', 'xl2 ck180 ck0 ckb180',
                   'xl3 ck270 ck90 ckb270'):
        assert f'{buffer} vddl 0 clkbuf' in deck
    assert 'iprop vdd ictl dc 0' in deck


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


def test_swing_cycles_judge_against_the_mean_of_vring():
    time, wave = square(500 * MHZ, 10e-9)
    ring = wave * 1.0 / 1.8
    # 0 to 1 V: full swing against a 1 V vring, not against 1.8 V
    assert ringsweep.swing_cycles(time, ring, 1.8, 0.0) == 0
    assert ringsweep.swing_cycles(time, ring, np.full_like(time, 1.0), 0.0) == 4
    # vring at 1.5 V until 4.1 ns and 1.0 V after: only the window after counts
    vring = np.where(time < 4.1e-9, 1.5, 1.0)
    assert ringsweep.swing_cycles(time, ring, vring, 4.1e-9) == 2
    assert ringsweep.swing_cycles(time, ring, np.full_like(time, 1.3), 0.0) == 0
    with pytest.raises(ValueError):
        ringsweep.swing_cycles(time, ring, vring[:-1], 0.0)
    with pytest.raises(ValueError):
        ringsweep.swing_cycles(time, ring, np.full_like(time, np.nan), 0.0)
    with pytest.raises(ValueError):
        ringsweep.swing_cycles(time, ring, np.zeros_like(time), 0.0)


def startup_entry(band, mode, cycles):
    return {'band': band, 'dac': 32, 'mode': mode, 'cycles': cycles, 'before': 0}


def test_startup_picks_the_worst_band_in_both_orders():
    need = ringsweep.START_CYCLES
    results = [startup_entry(3, 'ramp', need + 2), startup_entry(3, 'latched', need + 1),
               startup_entry(3, 'held', need + 3),
               startup_entry(9, 'ramp', need - 2), startup_entry(9, 'latched', need + 2),
               startup_entry(9, 'held', need + 2)]
    for order in (results, results[::-1]):
        summary = ringsweep.startup_summary(order)
        assert summary['worst']['band'] == 9 and summary['worst']['cycles'] == need - 2
        assert summary['by_mode']['latched']['band'] == 3
        assert summary['by_mode']['held']['band'] == 9
        assert summary['start_ok'] == 0
    good = [dict(entry, cycles=entry['cycles'] + 2) for entry in results]
    assert ringsweep.startup_summary(good)['start_ok'] == 1
    assert ringsweep.startup_summary(good)['worst']['cycles'] == ringsweep.START_CYCLES


def test_startup_fails_when_only_the_held_start_fails():
    need = ringsweep.START_CYCLES
    results = [startup_entry(4, 'ramp', need + 4), startup_entry(4, 'latched', need + 4),
               startup_entry(4, 'held', 1)]
    summary = ringsweep.startup_summary(results)
    assert summary['start_ok'] == 0 and summary['worst']['mode'] == 'held'


def test_startup_counts_a_stopped_band_as_failed():
    results = [startup_entry(0, mode, 6) for mode in ringsweep.START_MODES]
    summary = ringsweep.startup_summary(results, skipped=[{'band': 15, 'dac': 32}])
    assert summary['start_ok'] == 0 and summary['worst']['band'] == 15
    assert {summary['by_mode'][mode]['band'] for mode in ringsweep.START_MODES} == {15}


def test_startup_without_a_mode_or_with_garbled_cycles_fails():
    with pytest.raises(ValueError):
        ringsweep.startup_summary([])
    with pytest.raises(ValueError):
        ringsweep.startup_summary([startup_entry(0, 'ramp', 6)])
    with pytest.raises(ValueError):
        ringsweep.startup_summary([startup_entry(0, 'ramp', 6), startup_entry(0, 'latched', 6)])
    with pytest.raises(ValueError):
        ringsweep.startup_summary([startup_entry(0, 'ramp', None), startup_entry(0, 'latched', 6),
                                   startup_entry(0, 'held', 6)])


def test_startup_runs_take_windows_from_the_sweep():
    table = table_of({0: (None, 700.0, None), 1: (None, None, None)})
    runs = ringsweep.startup_runs(table, [(0, 40, 625 * MHZ)])
    assert [(run['band'], run['dac']) for run in runs] == [(0, 32), (1, 32), (0, 40)]
    assert runs[0]['window_ns'] == pytest.approx(ringsweep.START_PERIODS / 0.7)
    assert runs[1]['window_ns'] is None


def preset_nodes(time, release, na3=0.0, nb3=1.1, vring=1.1):
    return {'v(xring.na3)': np.where(time < release, na3, 0.5),
            'v(xring.nb3)': np.where(time < release, nb3, 0.5),
            'v(xring.vring)': np.full_like(time, vring)}


def test_startup_result_reads_the_window_after_release():
    time, wave = square(500 * MHZ, 1.02e-6, step=10e-12)
    release = ringsweep.RAMP_HOLD_NS * 1e-9
    # the ring's nodes swing 0 to 1.1 V, vring's level
    held = np.where(time < release, 1.1, wave * 1.1 / 1.8)
    table = {'time': time, 'v(ck0)': held, 'v(ck180)': 1.1 - held,
             **preset_nodes(time, release)}
    result = ringsweep.startup_result(table, 1.8, 'ramp', {'band': 4, 'dac': 32})
    assert result['cycles'] == 9 and result['band'] == 4
    assert result['presets']['ck0'] == pytest.approx(0.0)
    stopped = dict(table, **{'v(ck180)': np.full_like(time, 0.05)})
    assert ringsweep.startup_result(stopped, 1.8, 'ramp', {'band': 4, 'dac': 32})['cycles'] == 0
    # the same swing against a vring twice as high is no full swing
    high = dict(table, **{'v(xring.vring)': np.full_like(time, 2.2)})
    assert ringsweep.startup_result(high, 1.8, 'ramp', {'band': 4, 'dac': 32})['cycles'] == 0


def test_held_start_counts_from_time_zero_and_reads_no_presets():
    time, wave = square(500 * MHZ, 20e-9, step=10e-12)
    ring = wave * 1.1 / 1.8
    table = {'time': time, 'v(ck0)': ring, 'v(ck180)': 1.1 - ring,
             **preset_nodes(time, 0.0)}
    result = ringsweep.startup_result(table, 1.8, 'held', {'band': 2, 'dac': 32})
    assert result['mode'] == 'held' and result['presets'] == {} and result['before'] == 0
    # rises at 2, 4, ... 18 ns, each after a fall
    assert result['cycles'] == 9
    stuck = dict(table, **{'v(ck0)': np.full_like(time, 1.1)})
    assert ringsweep.startup_result(stuck, 1.8, 'held', {'band': 2, 'dac': 32})['cycles'] == 0


def test_preset_levels_known_answer_and_worst_in_both_orders():
    time = np.linspace(0.0, 1.1e-6, 1101)
    release = ringsweep.RAMP_HOLD_NS * 1e-9
    # vring at 1.2 V in reset: ck0 held 0.36 V below it, nb3 0.09 V, ck180 and na3 at their
    # rail
    table = {'time': time, 'v(ck0)': np.where(time < release, 0.84, 0.5),
             'v(ck180)': np.zeros_like(time),
             **preset_nodes(time, release, nb3=1.11, vring=1.2)}
    levels = ringsweep.preset_levels(table, 1.8, release - 1e-9)
    assert levels['ck0'] == pytest.approx(0.2) and levels['nb3'] == pytest.approx(0.05)
    assert levels['ck180'] == 0.0 and levels['na3'] == 0.0
    # a high preset at vdd, above vring, is as far off as one below it
    table['v(ck0)'] = np.full_like(time, 1.56)
    assert ringsweep.preset_levels(table, 1.8, release - 1e-9)['ck0'] == pytest.approx(0.2)
    # vring is read at the same instant
    table['v(xring.vring)'] = np.where(time < release - 0.5e-9, 1.56, 1.2)
    assert ringsweep.preset_levels(table, 1.8, release - 1e-9)['ck0'] == pytest.approx(0.0)
    good = {'band': 1, 'presets': {'ck0': 0.01, 'nb3': 0.03}}
    bad = {'band': 2, 'presets': {'ck0': 0.2, 'nb3': 0.0}}
    held = {'band': 3, 'presets': {}}
    for results in ([good, bad, held], [held, bad, good]):
        run, net, share = ringsweep.worst_preset(results)
        assert run['band'] == 2 and net == 'ck0' and share == pytest.approx(0.2)


def test_preset_levels_refuse_a_time_outside_the_run_or_a_missing_node():
    time = np.linspace(0.0, 1e-6, 101)
    table = {'time': time, 'v(ck0)': np.ones_like(time), 'v(ck180)': np.zeros_like(time),
             **preset_nodes(time, 2e-6)}
    with pytest.raises(ValueError):
        ringsweep.preset_levels(table, 1.8, 2e-6)
    without_vring = {name: value for name, value in table.items() if name != 'v(xring.vring)'}
    with pytest.raises(KeyError):
        ringsweep.preset_levels(without_vring, 1.8, 0.5e-6)
    del table['v(xring.nb3)']
    with pytest.raises(KeyError):
        ringsweep.preset_levels(table, 1.8, 0.5e-6)
    with pytest.raises(ValueError):
        ringsweep.worst_preset([])
    with pytest.raises(ValueError):
        ringsweep.worst_preset([{'band': 3, 'presets': {}}])


RING = """.subckt ring ck0 ck90 ck180 ck270 ictl early late early2 late2 prop_gear band3 band2 band1
+ band0 rst_n vdd vss
xfeed ictl early late early2 late2 prop_gear vring vdd vss ring_feed
x1 ck0 ck180 na1 nb1 vdd vss vdd vss vdd vss vring vss ring_stage
x3 ck90 ck270 na3 nb3 run rst vdd rst rst_n vss vring vss ring_stage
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
    assert 'v(xring.vring)' in ramp[ramp.index('.control'):]
    high = ringsweep.LATCHED_HIGH_V
    state = (f'.ic v(ck0)=0 v(ck180)=0 v(xring.na1)={high:g} v(xring.nb1)={high:g} v(ck90)=0 '
             f'v(ck270)=0 v(xring.na3)={high:g} v(xring.nb3)={high:g} v(xring.vring)={high:g}')
    latched = ringsweep.startup_deck('h', netlist, 1.71, runs, 'latched')
    assert state in latched
    release = ringsweep.LATCH_HOLD_NS + ringsweep.LATCH_PULSE_NS
    assert f'{release}n 0 {release + 0.05}n {{vdd}}' in latched
    held = ringsweep.startup_deck('h', netlist, 1.71, runs, 'held')
    assert state.replace('v(ck0)=0 ', 'v(ck0)=0.01 ') in held
    assert 'vrst rst_n 0 {vdd}' in held and 'pwl' not in held
    assert 'tran 20p 10.000n' in held and 'tran 20p 20.000n' in held
    netlist.write_text(RING.replace('na3', 'nx3'))
    for mode in ('latched', 'held'):
        with pytest.raises(ValueError):
            ringsweep.startup_deck('h', netlist, 1.71, runs, mode)
    netlist.write_text(RING.replace('vring', 'vtop'))
    with pytest.raises(ValueError):
        ringsweep.startup_deck('h', netlist, 1.71, runs, 'held')
    with pytest.raises(ValueError):
        ringsweep.startup_deck('h', netlist, 1.71, runs, 'warm')
    with pytest.raises(ValueError):
        ringsweep.startup_deck('h', netlist, 1.71, [dict(runs[0], window_ns=None)], 'ramp')


def test_startup_tasks_run_every_mode(tmp_path):
    runs = [{'band': band, 'dac': 32, 'window_ns': 10.0} for band in range(5)]
    # the held start runs only its bands: band 0 of these five, in one deck
    tasks = ringsweep.startup_tasks('h', tmp_path / 'n.spice', tmp_path, 1.8, runs)
    assert len(tasks) == 2 + 2 + 1
    tasks = ringsweep.startup_tasks('h', tmp_path / 'n.spice', tmp_path, 1.8, runs,
                                    held_bands=None)
    assert len(tasks) == 2 * len(ringsweep.START_MODES)
    assert ringsweep.START_MODES == ('ramp', 'latched', 'held')


# the main feed's devices and their saturation

CASES = Path(__file__).resolve().parent / 'cases'
PFET = 'msky130_fd_pr__pfet_01v8'


def test_feed_devices_of_a_flat_extracted_ring():
    # the cascode fingers sit with drain and source either way round, as Magic writes them
    feed = ringsweep.feed_devices(CASES / 'ring_feed_flat.spice')
    assert feed == [('cascode', f'x7.{PFET}'), ('cascode', f'x9.{PFET}'),
                    ('mirror', f'x6.{PFET}'), ('mirror', f'x8.{PFET}')]


def test_feed_devices_of_the_schematic_ring_through_its_subcircuits():
    feed = ringsweep.feed_devices(CASES / 'ring_feed_schematic.spice')
    assert feed == [('cascode', f'xfeed.xm7.{PFET}'), ('mirror', f'xfeed.xm6.{PFET}')]
    assert ringsweep.feed_probes(feed) == [
        f'@m.xring.xfeed.xm7.{PFET}[vds]', f'@m.xring.xfeed.xm7.{PFET}[vdsat]',
        f'@m.xring.xfeed.xm6.{PFET}[vds]', f'@m.xring.xfeed.xm6.{PFET}[vdsat]']


def test_feed_devices_refuse_a_ring_without_its_feed(tmp_path):
    text = (CASES / 'ring_feed_flat.spice').read_text()
    cases = {
        'no_vring': text.replace('vring', 'a_5_5#'),
        'no_mirror': '\n'.join(line for line in text.splitlines()
                               if not line.startswith(('X6 ', 'X8 '))),
        'two_cascode_gates': text.replace('X9 vring a_50_60#', 'X9 vring a_51_61#'),
        'shared_gate': text.replace('a_50_60#', 'a_10_20#'),
        'other_cell': text.replace('.subckt ring ', '.subckt rung '),
    }
    for name, body in cases.items():
        netlist = tmp_path / f'{name}.spice'
        netlist.write_text(body)
        with pytest.raises(ValueError):
            ringsweep.feed_devices(netlist)
    schematic = (CASES / 'ring_feed_schematic.spice').read_text()
    netlist = tmp_path / 'short_instance.spice'
    netlist.write_text(schematic.replace('xfeed ictl early', 'xfeed early'))
    with pytest.raises(ValueError):
        ringsweep.feed_devices(netlist)


def feed_table(time, cascode_vds, mirror_vds):
    table = {}
    for device, vds, vdsat in (('x7.mp', cascode_vds, -0.2), ('x6.mp', mirror_vds, -0.15)):
        table[f'@m.xring.{device}[vds]'] = vds
        table[f'@m.xring.{device}[vdsat]'] = np.full_like(time, vdsat)
    return table


FEED = [('cascode', 'x7.mp'), ('mirror', 'x6.mp')]


def test_feed_margins_known_answer_over_the_window():
    time = np.linspace(0.0, 10e-9, 1001)
    # the cascode dips to 0.21 V before 2 ns and to 0.3 V after; the mirror holds 0.4 V
    cascode = np.where(time < 2e-9, -0.21, -0.3 - 0.05 * np.sin(2 * np.pi * 5e9 * time))
    mirror = np.full_like(time, -0.4)
    found = ringsweep.feed_margins(time, feed_table(time, cascode, mirror), FEED, 0.0)
    assert found['cascode'] == pytest.approx(0.01) and found['mirror'] == pytest.approx(0.25)
    after = ringsweep.feed_margins(time, feed_table(time, cascode, mirror), FEED, 3e-9)
    assert after['cascode'] == pytest.approx(0.05, abs=1e-3)


def test_feed_margins_take_the_worst_device_in_both_orders():
    time = np.linspace(0.0, 10e-9, 1001)
    table = feed_table(time, np.full_like(time, 0.35), np.full_like(time, -0.4))
    table['@m.xring.x9.mp[vds]'] = np.full_like(time, -0.22)
    table['@m.xring.x9.mp[vdsat]'] = np.full_like(time, -0.2)
    for order in ([('cascode', 'x7.mp'), ('cascode', 'x9.mp'), ('mirror', 'x6.mp')],
                  [('mirror', 'x6.mp'), ('cascode', 'x9.mp'), ('cascode', 'x7.mp')]):
        found = ringsweep.feed_margins(time, table, order, 0.0)
        assert found['cascode'] == pytest.approx(0.02)
        assert found['mirror'] == pytest.approx(0.25)


def test_feed_margins_refuse_a_missing_vector_role_or_window():
    time = np.linspace(0.0, 10e-9, 1001)
    table = feed_table(time, np.full_like(time, -0.3), np.full_like(time, -0.4))
    with pytest.raises(KeyError):
        ringsweep.feed_margins(time, table, [('cascode', 'x9.mp'), ('mirror', 'x6.mp')], 0.0)
    with pytest.raises(ValueError):
        ringsweep.feed_margins(time, table, [('cascode', 'x7.mp')], 0.0)
    with pytest.raises(ValueError):
        ringsweep.feed_margins(time, table, FEED, 11e-9)
    table['@m.xring.x6.mp[vds]'][500] = np.nan
    with pytest.raises(ValueError):
        ringsweep.feed_margins(time, table, FEED, 0.0)


def test_supply_point_moves_every_supply_and_code_level():
    points = [{'band': 9, 'dac': 35}, {'band': 9, 'dac': 35, 'dvdd': 0.05}]
    deck = ringsweep.point_deck('h.spice', 'n.spice', 1.8, points, 8.0, feed=FEED,
                                buffered=True)
    base, supply = deck[deck.index('.control'):].split('tran')[:2]
    assert 'alter vdd dc=1.8000' in base and 'alter vddb dc=1.8000' in base
    for name in ('vdd', 'vddl', 'vddb', 'vband0', 'vdac0', 'vpl', 'vpe2'):
        assert f'alter {name} dc=' in supply
    for name in ('vdd', 'vddl', 'vddb', 'vband0', 'vdac0'):
        assert f'alter {name} dc=1.8500' in supply
    assert 'alter vint dc=0.9000' in supply and 'alter ibias dc=2.0000e-05' in supply
    assert 'i(vsense)' in deck and '@m.xring.x7.mp[vdsat]' in deck
    assert 'v(xring.vring)' in deck and 'v(ckb270)' in deck
    assert 'vsense ictl_src ictl dc 0' in deck


def test_probes_follow_what_a_deck_measures():
    assert ringsweep.point_probes() == ['v(ck0)', 'v(ck90)', 'i(vdd)', 'i(vsense)']
    assert ringsweep.point_probes(pump=True)[-1] == 'i(vpv)'
    probes = ringsweep.point_probes(feed=FEED, buffered=True)
    assert probes[4:] == ['@m.xring.x7.mp[vds]', '@m.xring.x7.mp[vdsat]', '@m.xring.x6.mp[vds]',
                          '@m.xring.x6.mp[vdsat]', 'v(xring.vring)', 'v(ckb0)', 'v(ckb90)',
                          'v(ckb180)', 'v(ckb270)']


# duty cycle of the buffered clocks

def duty_wave(duty, freq=625 * MHZ, duration=12e-9, step=1e-12, level=1.8):
    time = np.arange(0.0, duration, step)
    phase = (time * freq) % 1.0
    return time, np.where((phase > 0.1) & (phase < 0.1 + duty), level, 0.0)


def test_duty_of_a_known_wave():
    for duty in (0.4, 0.5, 0.53):
        time, wave = duty_wave(duty)
        assert duty_pct(time, wave, 0.9, 2e-9) == pytest.approx(100 * duty, abs=0.1)
    # a settling stretch before start does not count
    time, wave = duty_wave(0.4)
    wave = np.where(time < 3e-9, 1.8, wave)
    assert duty_pct(time, wave, 0.9, 3.5e-9) == pytest.approx(40.0, abs=0.1)


def test_duty_refuses_a_stopped_short_or_garbled_wave():
    time, wave = duty_wave(0.5)
    with pytest.raises(ValueError):
        duty_pct(time, np.full_like(time, 1.8), 0.9, 2e-9)
    with pytest.raises(ValueError):
        duty_pct(time, wave, 0.9, 10.5e-9)
    with pytest.raises(ValueError):
        duty_pct(time, wave[:-1], 0.9, 2e-9)
    broken = wave.copy()
    broken[5000] = np.nan
    with pytest.raises(ValueError):
        duty_pct(time, broken, 0.9, 2e-9)


@pytest.mark.parametrize('duties, want', [
    ({'ckb0': 49.5, 'ckb90': 52.5, 'ckb180': 50.2, 'ckb270': 47.9}, ('ckb90', 52.5)),
    ({'ckb0': 52.5, 'ckb90': 49.5, 'ckb180': 47.9, 'ckb270': 50.2}, ('ckb0', 52.5)),
    ({'ckb0': 50.0, 'ckb90': 51.0, 'ckb180': 50.5, 'ckb270': 47.0}, ('ckb270', 47.0)),
    ({'ckb270': 47.0, 'ckb180': 50.5, 'ckb90': 51.0, 'ckb0': 50.0}, ('ckb270', 47.0)),
])
def test_worst_duty_is_the_farthest_from_half_either_way(duties, want):
    assert ringsweep.worst_duty(duties) == want


def test_worst_duty_refuses_garbled_values():
    with pytest.raises(ValueError):
        ringsweep.worst_duty({})
    with pytest.raises(ValueError):
        ringsweep.worst_duty({'ckb0': 50.0, 'ckb90': float('nan')})
    with pytest.raises(ValueError):
        ringsweep.worst_duty({'ckb0': 50.0, 'ckb90': None})


def test_held_state_starts_ck0_a_little_above_ck180(tmp_path):
    netlist = tmp_path / 'ring.spice'
    netlist.write_text('.subckt ring ck0 ck90 ck180 ck270 vdd vss\n'
                       'x1 ck0 ck180 na1 nb1 ck90 ck270 na3 nb3 vring stage\n.ends\n')
    line = ringsweep.latched_nets(netlist, kick=ringsweep.HELD_KICK_V)
    assert 'v(ck0)=0.01 ' in line and 'v(ck180)=0 ' in line
    assert 'v(xring.na1)=1 ' in line
    assert ringsweep.latched_nets(netlist).count('=0 ') == 4
