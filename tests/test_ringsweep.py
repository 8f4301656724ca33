import math

import numpy as np
import pytest

from rxlane import ringsweep

MHZ = 1e6


def table_of(rows):
    return {band: tuple(f * MHZ for f in row) for band, row in rows.items()}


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
