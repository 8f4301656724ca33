import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location('ring_bench', ROOT / 'benches' / 'ring.py')
ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring)

MHZ = 1e6
FEED = [('cascode', 'x7.mp'), ('mirror', 'x6.mp')]


def freqs(*values, ictl=200e-6):
    return [{'freq': value * MHZ, 'ictl': ictl} for value in values]


# base, 4 uA more, v_int low and high, supply up, both pairs late, both pairs early
KNOWN = (625.0, 632.5, 622.5, 627.5, 631.25, 632.5, 618.125)


def test_pushing_splits_into_the_current_and_the_ring():
    # the supply point's current is 2 % higher (40 %/V) and its frequency 1 % (20 %/V)
    points = freqs(*KNOWN)
    points[4]['ictl'] = 204e-6
    figures = ring.gain_figures(points)
    assert figures['ictl_pushing_pct_per_v'] == pytest.approx(40.0)
    gain = math.log(1.012) / math.log(1.02)
    assert figures['ring_pushing_pct_per_v'] == pytest.approx(20.0 - gain * 40.0)
    points[4]['ictl'] = 196e-6
    assert ring.gain_figures(points)['ring_pushing_pct_per_v'] == pytest.approx(20.0 + gain * 40.0)


def test_gain_figures_known_answer():
    figures = ring.gain_figures(freqs(*KNOWN))
    assert figures['prop_step_pct'] == pytest.approx(1.2)
    assert figures['prop_down_pct'] == pytest.approx(1.1)
    assert figures['prop_asymmetry_pct'] == pytest.approx(100 * 0.1 / 1.15)
    assert figures['k_int_pct_per_v'] == pytest.approx(100 * 5 / 625 / 0.2)
    assert figures['pushing_pct_per_v'] == pytest.approx(20.0)
    # 4 uA on 200 uA is 2 %, so a 1.2 % rise is a gain of ln 1.012 / ln 1.02
    assert figures['current_gain'] == pytest.approx(0.6024, abs=1e-4)
    assert 'bias_gain_pct_per_pct' not in figures


def test_proportional_steps_come_from_the_late_and_early_points_in_either_order():
    # a larger step down than up reads as a negative asymmetry
    figures = ring.gain_figures(freqs(625.0, 632.5, 622.5, 627.5, 631.25, 631.875, 617.5))
    assert figures['prop_step_pct'] == pytest.approx(1.1)
    assert figures['prop_down_pct'] == pytest.approx(1.2)
    assert figures['prop_asymmetry_pct'] == pytest.approx(-100 * 0.1 / 1.15)
    # the current gain does not come from the pairs
    assert figures['current_gain'] == pytest.approx(0.6024, abs=1e-4)


def test_proportional_steps_the_wrong_way_give_no_asymmetry():
    figures = ring.gain_figures(freqs(625.0, 632.5, 622.5, 627.5, 631.25, 618.125, 632.5))
    assert figures['prop_step_pct'] == pytest.approx(-1.1)
    assert figures['prop_down_pct'] == pytest.approx(-1.2)
    assert 'prop_asymmetry_pct' not in figures


def test_current_gain_halves_with_twice_the_ictl_current():
    low = ring.gain_figures(freqs(*KNOWN, ictl=100e-6))
    high = ring.gain_figures(freqs(*KNOWN, ictl=200e-6))
    assert high['current_gain'] / low['current_gain'] == pytest.approx(
        math.log(1.04) / math.log(1.02), rel=1e-6)


def test_pushing_and_k_int_keep_their_sign_and_bias_gain_when_measured():
    figures = ring.gain_figures(freqs(625.0, 632.5, 627.5, 622.5, 618.75, 632.5, 618.125,
                                      620.0, 630.0))
    assert figures['k_int_pct_per_v'] == pytest.approx(-4.0)
    assert figures['pushing_pct_per_v'] == pytest.approx(-20.0)
    assert figures['bias_gain_pct_per_pct'] == pytest.approx(10 / 625 / 0.1)


def test_light_bench_drops_the_bias_points():
    light = ring.gain_points(2, 29, light=True)
    assert len(light) == 7 and light[4]['dvdd'] == pytest.approx(0.05)
    assert light[5]['pump'] == 'late' and light[6]['pump'] == 'early'
    assert light[1]['iprop'] == pytest.approx(4e-6)
    assert all(point['band'] == 2 and point['dac'] == 29 for point in light)
    full = ring.gain_points(2, 29, light=False)
    assert len(full) == 9 and full[7]['ibias'] < full[8]['ibias']
    assert full[:7] == light


def test_stopped_ring_fails():
    with pytest.raises(SystemExit):
        ring.gain_figures([{'freq': None, 'ictl': 2e-4}] + freqs(*KNOWN[1:]))
    with pytest.raises(SystemExit):
        ring.gain_figures(freqs(*KNOWN[:5]) + [{'freq': None, 'ictl': 2e-4}]
                          + freqs(KNOWN[6]))


def test_missing_ictl_current_or_a_short_list_fails():
    with pytest.raises(ValueError):
        ring.gain_figures(freqs(*KNOWN, ictl=0.0))
    with pytest.raises(ValueError):
        ring.gain_figures(freqs(*KNOWN[:5]))
    with pytest.raises(ValueError):
        ring.gain_figures(freqs(*KNOWN, 620.0))


def base_point(**changes):
    point = {'freq': 625 * MHZ, 'ictl': 2e-4, 'feed_margin': {'cascode': 0.12, 'mirror': 0.08},
             'vring_mean': 1.05, 'vring_peak': 1.16,
             'duty': {'ckb0': 50.4, 'ckb90': 49.1, 'ckb180': 50.2, 'ckb270': 50.6}}
    point.update(changes)
    return point


def test_base_figures_take_the_least_feed_margin_and_the_worst_duty():
    figures = ring.base_figures(base_point())
    assert figures['feed_margin_mv'] == pytest.approx(80.0)
    assert figures['feed_cascode_margin_mv'] == pytest.approx(120.0)
    assert figures['duty_worst_pct'] == pytest.approx(49.1)
    assert figures['duty_worst_clock'] == 'ckb90'
    swapped = ring.base_figures(base_point(feed_margin={'cascode': 0.03, 'mirror': 0.2}))
    assert swapped['feed_margin_mv'] == pytest.approx(30.0)


def test_base_figures_refuse_a_missing_measurement():
    with pytest.raises(KeyError):
        ring.base_figures(base_point(feed_margin={'cascode': 0.1}))
    point = base_point()
    del point['duty']
    with pytest.raises(KeyError):
        ring.base_figures(point)
    with pytest.raises(ValueError):
        ring.base_figures(base_point(duty={'ckb0': float('nan'), 'ckb90': 50.0}))


def fake_freq(point, temp):
    """A ring whose bands sit 4 % apart, with 0.25 % a DAC code and 0.05 %/C."""
    freq = 700e6 * 0.96 ** point['band'] * (1 + 0.0025 * (point['dac'] - 32))
    freq *= 1 + 0.0005 * (point.get('temp', temp) - temp)
    freq *= 1 + 0.012 * point.get('iprop', 0.0) / 4e-6
    freq *= 1 + 0.3 * point.get('dvdd', 0.0)
    freq *= {'idle': 1.0, 'late': 1.012, 'early': 0.989}[point.get('pump', 'idle')]
    return freq * (1 + 0.025 * (point.get('v_int', 0.9) - 0.9))


@pytest.fixture
def fake_bench(tmp_path, monkeypatch):
    header = tmp_path / 'header.spice'
    header.write_text('* tt\n.temp 27\n.param vdd=1.8\n')
    calls = []

    def measure_points(header_, netlist, workdir, vdd, points, **settings):
        calls.append(points)
        found = []
        for point in points:
            result = {'freq': fake_freq(point, 27.0), 'phase': 90.0, 'supply': 2e-3,
                      'ictl': 2e-4}
            if settings.get('feed'):
                assert settings['feed'] == FEED and settings.get('buffered')
                result.update(feed_margin={'cascode': 0.09, 'mirror': 0.15}, vring_mean=1.05,
                              vring_peak=1.18,
                              duty={'ckb0': 50.5, 'ckb90': 48.6, 'ckb180': 50.0, 'ckb270': 51.2})
            found.append(result)
        return found

    def startup_tasks(header_, netlist, workdir, vdd, runs, decks_per_mode=2, held_bands=()):
        calls.append([dict(run, startup=True) for run in runs])
        cycles = {(8, 'latched'): 3, (15, 'held'): 21}
        return [lambda mode=mode: [dict(run, mode=mode, before=0,
                                        cycles=cycles.get((run['band'], mode), 22),
                                        presets={} if mode == 'held' else
                                        {'ck0': 0.2 if run['band'] == 0 else 0.01, 'na3': 0.02})
                                   for run in runs]
                for mode in ring.ringsweep.START_MODES]

    monkeypatch.setattr(ring.ringsweep, 'measure_points', measure_points)
    monkeypatch.setattr(ring.ringsweep, 'startup_tasks', startup_tasks)
    monkeypatch.setattr(ring.ringsweep, 'feed_devices', lambda netlist: FEED)
    for name, value in (('SIGNOFF_HEADER', header), ('SIGNOFF_NETLIST', tmp_path / 'n.spice'),
                        ('SIGNOFF_DIR', tmp_path), ('SIGNOFF_VDD', '1.8')):
        monkeypatch.setenv(name, str(value))
    return calls


def printed(capsys):
    return {line.split(' = ')[0]: float(line.split(' = ')[1])
            for line in capsys.readouterr().out.splitlines() if not line.startswith('#')}


@pytest.mark.parametrize('light', [False, True])
def test_bench_figures_from_a_known_ring(fake_bench, capsys, monkeypatch, light):
    monkeypatch.setattr(sys, 'argv', ['ring.py'] + (['--range'] if light else []))
    ring.main()
    figures = printed(capsys)
    # band 3 sits at 619.3 MHz at mid code, so 625 MHz needs code 32 + 0.92 / 0.25 = 35.7
    assert figures['band'] == 3 and figures['dac'] == 36
    assert figures['prop_step_pct'] == pytest.approx(1.2)
    assert figures['prop_down_pct'] == pytest.approx(1.1)
    assert figures['prop_asymmetry_pct'] == pytest.approx(100 * 0.1 / 1.15, abs=0.01)
    assert figures['k_int_pct_per_v'] == pytest.approx(2.5)
    assert figures['pushing_pct_per_v'] == pytest.approx(30.0, abs=0.01)
    assert figures['current_gain'] == pytest.approx(math.log(1.012) / math.log(1.02), abs=1e-3)
    assert 'tail_p_saturated_pct' not in figures
    assert figures['feed_margin_mv'] == pytest.approx(90.0)
    assert figures['feed_mirror_margin_mv'] == pytest.approx(150.0)
    assert figures['vring_mean_v'] == pytest.approx(1.05)
    assert figures['vring_peak_v'] == pytest.approx(1.18)
    assert figures['duty_ckb90_pct'] == pytest.approx(48.6)
    assert figures['duty_worst_pct'] == pytest.approx(48.6)
    assert figures['start_ok'] == 0 and figures['start_worst_band'] == 8
    assert figures['start_held_cycles'] == 21 and figures['start_ramp_cycles'] == 22
    assert figures['preset_worst_pct'] == pytest.approx(20.0) and figures['preset_worst_band'] == 0
    assert figures['start_worst_cycles'] == 3
    assert figures['drift_hot_pct'] == pytest.approx(0.05 * 83, rel=1e-3)
    assert figures['drift_cold_pct'] == pytest.approx(-0.05 * 67, rel=1e-3)
    hot_code = 32 + (625e6 / (700e6 * 0.96 ** 3 * (1 + 0.0005 * 83)) - 1) / 0.0025
    assert figures['drift_hot_code'] == pytest.approx(hot_code, abs=0.02)
    cold_code = 32 + (625e6 / (700e6 * 0.96 ** 3 * (1 - 0.0005 * 67)) - 1) / 0.0025
    assert figures['drift_cold_code'] == pytest.approx(cold_code, abs=0.02)
    assert figures['drift_room_codes'] == pytest.approx(63 - cold_code, abs=0.02)
    swept = [point for points in fake_bench for point in points if 'temp' not in point
             and 'iprop' not in point and 'v_int' not in point and 'ibias' not in point
             and 'dvdd' not in point and 'startup' not in point]
    ends = [point for point in swept if point['dac'] in (0, 63)]
    assert sorted((point['band'], point['dac']) for point in ends) == [(2, 0), (2, 63),
                                                                         (3, 0), (3, 63)]
    started = [(point['band'], point['dac']) for points in fake_bench for point in points
               if 'startup' in point]
    bands = ring.ringsweep.RANGE_START_BANDS if light else range(16)
    assert sorted(started) == sorted([(band, 32) for band in bands]
                                     + ([] if light else [(3, 36)]))
