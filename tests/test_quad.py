import math

import numpy as np
import pytest

from benches import quad
from rxlane import quadrature, spice

VDD = 1.8
FREQ = 625e6
TIME = np.arange(0.0, 20e-9, 1e-12)


def clock(delay_deg, duty_deg=0.0, time=TIME):
    """Sine around vdd/2; duty_deg moves the rising crossing earlier and the falling one later."""
    offset = VDD / 2 * math.sin(math.radians(duty_deg))
    return VDD / 2 + VDD / 2 * np.sin(2 * math.pi * FREQ * time - math.radians(delay_deg)) + offset


def test_known_phases_on_both_edges():
    waves = [clock(0), clock(94), clock(181, duty_deg=5), clock(266)]
    phases = quadrature.phases_deg(TIME, waves, VDD / 2, 0.0, 2, 6)
    assert phases['period'] == pytest.approx(1 / FREQ, rel=1e-5)
    assert phases['rise'] == pytest.approx([0, 94, 176, 266], abs=0.05)
    assert phases['fall'] == pytest.approx([0, 94, 186, 266], abs=0.05)

    # rise steps 94 82 90 94, fall steps 94 92 80 94
    error, edge, pair = quadrature.quadrature_error(phases)
    assert error == pytest.approx(10, abs=0.1)
    assert (edge, pair) == ('fall', '180-270')


def test_settling_periods_are_skipped():
    drifting = np.where(TIME < 5e-9, clock(120), clock(90))
    waves = [clock(0), drifting, clock(180), clock(270)]
    settled = quadrature.phases_deg(TIME, waves, VDD / 2, 0.0, 4, 6)
    assert settled['rise'][1] == pytest.approx(90, abs=0.05)
    early = quadrature.phases_deg(TIME, waves, VDD / 2, 0.0, 0, 2)
    assert early['rise'][1] == pytest.approx(120, abs=0.05)


@pytest.mark.parametrize('rise, fall, want', [
    ([0, 91, 180, 270], [0, 90, 177, 269], (3, 'fall', '90-180')),
    ([0, 90, 177, 269], [0, 91, 180, 270], (3, 'rise', '90-180')),
    ([0, 88, 179, 270], [0, 90, 180, 271], (2, 'rise', '0-90')),
    ([0, 90, 180, 271], [0, 88, 179, 270], (2, 'fall', '0-90')),
    ([0, 89, 179, 267], [0, 90, 180, 270], (3, 'rise', '270-360')),
    ([0, 91, 181, 273], [0, 90, 180, 270], (3, 'rise', '270-360')),
])
def test_worst_pair_and_edge(rise, fall, want):
    error, edge, pair = quadrature.quadrature_error({'rise': rise, 'fall': fall})
    assert error == pytest.approx(want[0])
    assert (edge, pair) == want[1:]


def test_stopped_clock_fails():
    stopped = np.where(TIME < 6e-9, clock(90), VDD)
    with pytest.raises(ValueError):
        quadrature.phases_deg(TIME, [clock(0), stopped, clock(180), clock(270)], VDD / 2, 0.0, 4, 6)


def test_too_few_periods_fails():
    with pytest.raises(ValueError, match='needs'):
        quadrature.phases_deg(TIME, [clock(0), clock(90), clock(180), clock(270)], VDD / 2,
                              0.0, 4, 20)


def test_garbled_input_fails():
    broken = clock(90)
    broken[5000] = np.nan
    with pytest.raises(ValueError):
        quadrature.phases_deg(TIME, [clock(0), broken, clock(180), clock(270)], VDD / 2, 0.0, 2, 4)
    with pytest.raises(ValueError):
        quadrature.phases_deg(TIME, [clock(0), clock(90)[:-1], clock(180), clock(270)], VDD / 2,
                              0.0, 2, 4)
    with pytest.raises(ValueError):
        quadrature.quadrature_error({'rise': [0, 90, 180], 'fall': [0, 90, 180, 270]})
    with pytest.raises(ValueError):
        quadrature.quadrature_error({'rise': [0, 90, float('nan'), 270],
                                     'fall': [0, 90, 180, 270]})
    with pytest.raises(KeyError):
        quadrature.quadrature_error({'rise': [0, 90, 180, 270]})


@pytest.mark.parametrize('bands', [(0, 6, 8), (8, 6, 0), (6, 0, 8)])
def test_worst_band_in_any_order(bands):
    found = {0: (1.25, 'rise', '0-90'), 6: (3.5, 'fall', '180-270'), 8: (1.75, 'rise', '270-360')}
    errors = {band: found[band] for band in bands}
    assert quadrature.worst_band(errors) == (3.5, 6, 'fall', '180-270')


def test_worst_band_from_measured_phases():
    errors = {0: quadrature.quadrature_error({'rise': [0, 91, 180, 270],
                                              'fall': [0, 90, 180, 270]}),
              8: quadrature.quadrature_error({'rise': [0, 90, 180, 270],
                                              'fall': [0, 90, 184, 270]})}
    error, band, edge, pair = quadrature.worst_band(errors)
    assert error == pytest.approx(4)
    assert (band, edge, pair) == (8, 'fall', '90-180')


def test_worst_band_garbled_fails():
    with pytest.raises(ValueError):
        quadrature.worst_band({})
    with pytest.raises(ValueError):
        quadrature.worst_band({0: (float('nan'), 'rise', '0-90'), 6: (1.0, 'rise', '0-90')})
    with pytest.raises(ValueError):
        quadrature.worst_band({0: (None, 'rise', '0-90')})


def test_reference_edges_match_what_phases_read():
    assert quadrature.reference_edges(2, 4) == 7
    waves = [clock(0), clock(90), clock(180), clock(270)]
    ends = np.searchsorted(TIME, 8.1e-9)
    quadrature.phases_deg(TIME[:ends], [wave[:ends] for wave in waves], VDD / 2, 0.0, 2, 2)
    with pytest.raises(ValueError, match='needs 6'):
        quadrature.phases_deg(TIME[:ends], [wave[:ends] for wave in waves], VDD / 2, 0.0, 2, 3)
    with pytest.raises(ValueError):
        quadrature.reference_edges(2, 0)


# Four 500 MHz phases. ckb0 starts high (a cosine) or low and crosses first 0.2 ns after
# the start at 0.3 ns, so its 14th crossing after the start falls at 13.5 ns.
def stop_deck(folder, tstop_ns, starts_high=True, edges=14):
    first = 90 if starts_high else -90
    sources = [f'v{name} {name} 0 sin(0.9 0.9 500meg 0 0 {first - 90 * k})'
               for k, name in enumerate(quad.PHASES)]
    vectors = ' '.join(f'v({name})' for name in quad.PHASES)
    lines = (['* stop test'] + sources +
             ['.control', 'set wr_singlescale', 'set wr_vecnames', 'option numdgt=9',
              f'save {vectors}'] +
             quad.stop_lines('v(ckb0)', 0.9, 0.3, edges, tstop_ns, 10.0) +
             [f'wrdata waves.txt {vectors}', '.endc', '.end'])
    deck = folder / 'stop.sp'
    deck.write_text('\n'.join(lines) + '\n')
    log = spice.run(deck, folder)
    names = ['time'] + [f'v({name})' for name in quad.PHASES]
    return spice.read_table(folder / 'waves.txt', names), log


@pytest.mark.parametrize('starts_high', [True, False])
def test_run_stops_after_the_counted_edges(tmp_path, starts_high):
    table, _ = stop_deck(tmp_path, 40.0, starts_high)
    assert 13.5e-9 < table['time'][-1] < 13.52e-9
    assert table['v(ckb90)'].size == table['time'].size
    waves = [table[f'v({name})'] for name in quad.PHASES]
    phases = quadrature.phases_deg(table['time'], waves, 0.9, 0.3e-9, 2, 4)
    assert phases['period'] == pytest.approx(2e-9, rel=1e-3)
    assert phases['rise'] == pytest.approx([0, 90, 180, 270], abs=0.5)
    assert phases['fall'] == pytest.approx([0, 90, 180, 270], abs=0.5)


def test_half_the_edges_stop_half_as_late(tmp_path):
    table, _ = stop_deck(tmp_path, 40.0, edges=7)
    assert 6.5e-9 < table['time'][-1] < 6.52e-9
    waves = [table[f'v({name})'] for name in quad.PHASES]
    with pytest.raises(ValueError, match='needs 7'):
        quadrature.phases_deg(table['time'], waves, 0.9, 0.3e-9, 2, 4)


def test_short_run_ends_at_its_stop_and_fails_the_count(tmp_path):
    table, log = stop_deck(tmp_path, 8.0)
    assert table['time'][-1] == pytest.approx(8e-9)
    assert 'run starting' not in log
    waves = [table[f'v({name})'] for name in quad.PHASES]
    with pytest.raises(ValueError, match='needs 7'):
        quadrature.phases_deg(table['time'], waves, 0.9, 0.3e-9, 2, 4)


@pytest.mark.parametrize('edges, start_ns, tstop_ns', [(0, 0.3, 20.0), (14, 0.0, 20.0),
                                                        (14, 0.3, 0.3)])
def test_stop_lines_refuse_a_garbled_run(edges, start_ns, tstop_ns):
    with pytest.raises(ValueError):
        quad.stop_lines('v(ckb0)', 0.9, start_ns, edges, tstop_ns, 10.0)


def test_edges_after_counts_both_directions():
    wave = clock(0)
    # 625 MHz from 0 to 20 ns: 12.5 periods, a crossing each 0.8 ns after the start at 0
    assert quadrature.edges_after(TIME, wave, VDD / 2, 0.0) == 24
    assert quadrature.edges_after(TIME, wave, VDD / 2, 10.1e-9) == 12
    assert quadrature.edges_after(TIME, np.full_like(TIME, VDD), VDD / 2, 0.0) == 0
    with pytest.raises(ValueError):
        quadrature.edges_after(TIME, wave[:-1], VDD / 2, 0.0)


def test_deck_keeps_the_detector_off_the_ring_pairs():
    deck = quad.deck_text('h', 'n', VDD, quad.BANDS, 20.0)
    assert ('xring ck0 ck90 ck180 ck270 ictl early late early2 late2 prop_gear band3 band2 '
            'band1 band0 rst_n vdd 0 ring') in deck
    assert 'cdr_en pd_early pd_late pd_early2 pd_late2 vddl 0 pd' in deck
    assert 'vpl late 0 dc 0' in deck and 'xl2 ck180 ck0 ckb180 vddl 0 clkbuf' in deck
    assert 'cl0 ckb0 0 40f' not in deck


def fake_run(monkeypatch, tmp_path, stopped):
    """quad.main on made-up waves: bands in `stopped` hold ckb0 high from 1 ns."""
    time = np.arange(0.0, 23e-9, 5e-12)
    tables = []
    for band in quad.BANDS:
        waves = {f'v({name})': clock(90 * k, time=time) for k, name in enumerate(quad.PHASES)}
        if band in stopped:
            waves = {name: np.where(time < 1e-9, wave, VDD) for name, wave in waves.items()}
        else:
            waves['v(ckb90)'] = clock(90 + 2 * quad.BANDS.index(band), time=time)
        tables.append({'time': time, **waves})
    monkeypatch.setattr(quad.spice, 'run', lambda deck, workdir: '')
    monkeypatch.setattr(quad.spice, 'read_table',
                        lambda path, names: tables[int(path.stem.replace('band', ''))])
    for name, value in (('SIGNOFF_HEADER', 'h'), ('SIGNOFF_NETLIST', 'n'),
                        ('SIGNOFF_DIR', tmp_path), ('SIGNOFF_VDD', VDD)):
        monkeypatch.setenv(name, str(value))
    quad.main()


def figures(capsys):
    return {line.split(' = ')[0]: float(line.split(' = ')[1])
            for line in capsys.readouterr().out.splitlines() if not line.startswith('#')}


def test_every_band_running_starts_and_gives_the_worst_error(monkeypatch, tmp_path, capsys):
    fake_run(monkeypatch, tmp_path, stopped=())
    found = figures(capsys)
    assert found['start_ok'] == 1
    assert found['error_deg'] == pytest.approx(4.0, abs=0.05)
    assert found['worst_band'] == quad.BANDS[2]


def test_a_stopped_band_fails_the_start_and_gives_no_error(monkeypatch, tmp_path, capsys):
    fake_run(monkeypatch, tmp_path, stopped=(quad.BANDS[2],))
    found = figures(capsys)
    assert found['start_ok'] == 0
    assert f'error_deg_band{quad.BANDS[2]}' not in found
    assert found['error_deg'] == pytest.approx(2.0, abs=0.05)
    assert found['worst_band'] == quad.BANDS[1]


def test_every_band_stopped_prints_no_error(monkeypatch, tmp_path, capsys):
    fake_run(monkeypatch, tmp_path, stopped=quad.BANDS)
    found = figures(capsys)
    assert found == {'start_ok': 0}
