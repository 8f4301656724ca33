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


def freqs(*values, ictl=200e-6):
    return [{'freq': value * MHZ, 'ictl': ictl} for value in values]


def test_pushing_splits_into_the_current_and_the_ring():
    # the supply point's current is 2 % higher (40 %/V) and its frequency 1 % (20 %/V)
    points = freqs(625.0, 632.5, 622.5, 627.5, 631.25)
    points[4]['ictl'] = 204e-6
    figures = ring.gain_figures(points)
    assert figures['ictl_pushing_pct_per_v'] == pytest.approx(40.0)
    gain = math.log(1.012) / math.log(1.02)
    assert figures['ring_pushing_pct_per_v'] == pytest.approx(20.0 - gain * 40.0)
    points[4]['ictl'] = 196e-6
    assert ring.gain_figures(points)['ring_pushing_pct_per_v'] == pytest.approx(20.0 + gain * 40.0)


def test_gain_figures_known_answer():
    figures = ring.gain_figures(freqs(625.0, 632.5, 622.5, 627.5, 631.25))
    assert figures['prop_step_pct'] == pytest.approx(1.2)
    assert figures['k_int_pct_per_v'] == pytest.approx(100 * 5 / 625 / 0.2)
    assert figures['pushing_pct_per_v'] == pytest.approx(20.0)
    # 4 uA on 200 uA is 2 %, so a 1.2 % step is a gain of ln 1.012 / ln 1.02
    assert figures['current_gain'] == pytest.approx(0.6024, abs=1e-4)
    assert 'bias_gain_pct_per_pct' not in figures


def test_current_gain_halves_with_twice_the_ictl_current():
    low = ring.gain_figures(freqs(625.0, 632.5, 622.5, 627.5, 625.0, ictl=100e-6))
    high = ring.gain_figures(freqs(625.0, 632.5, 622.5, 627.5, 625.0, ictl=200e-6))
    assert high['current_gain'] / low['current_gain'] == pytest.approx(
        math.log(1.04) / math.log(1.02), rel=1e-6)


def test_pushing_and_k_int_keep_their_sign_and_bias_gain_when_measured():
    figures = ring.gain_figures(freqs(625.0, 632.5, 627.5, 622.5, 618.75, 620.0, 630.0))
    assert figures['k_int_pct_per_v'] == pytest.approx(-4.0)
    assert figures['pushing_pct_per_v'] == pytest.approx(-20.0)
    assert figures['bias_gain_pct_per_pct'] == pytest.approx(10 / 625 / 0.1)


def test_light_bench_drops_the_bias_points():
    light = ring.gain_points(2, 29, light=True)
    assert len(light) == 5 and light[4]['dvdd'] == pytest.approx(0.05)
    full = ring.gain_points(2, 29, light=False)
    assert len(full) == 7 and full[5]['ibias'] < full[6]['ibias']


def test_stopped_ring_fails():
    with pytest.raises(SystemExit):
        ring.gain_figures([{'freq': None, 'ictl': 2e-4}] + freqs(632.5, 622.5, 627.5, 630.0))


def test_missing_ictl_current_fails():
    with pytest.raises(ValueError):
        ring.gain_figures(freqs(625.0, 632.5, 622.5, 627.5, 630.0, ictl=0.0))


def fake_freq(point, temp):
    """A ring whose bands sit 4 % apart, with 0.25 % a DAC code and 0.05 %/C."""
    freq = 700e6 * 0.96 ** point['band'] * (1 + 0.0025 * (point['dac'] - 32))
    freq *= 1 + 0.0005 * (point.get('temp', temp) - temp)
    freq *= 1 + 0.012 * point.get('iprop', 0.0) / 4e-6
    freq *= 1 + 0.3 * point.get('dvdd', 0.0)
    return freq * (1 + 0.025 * (point.get('v_int', 0.9) - 0.9))


@pytest.fixture
def fake_bench(tmp_path, monkeypatch):
    header = tmp_path / 'header.spice'
    header.write_text('* tt\n.temp 27\n.param vdd=1.8\n')
    calls = []

    def measure_points(header_, netlist, workdir, vdd, points, **settings):
        calls.append(points)
        return [{'freq': fake_freq(point, 27.0), 'phase': 90.0, 'supply': 2e-3, 'ictl': 2e-4,
                 'saturated': {'p': 0.25, 'n': 0.5}}
                for point in points]

    def startup_tasks(header_, netlist, workdir, vdd, runs, decks_per_mode=2):
        calls.append([dict(run, startup=True) for run in runs])
        return [lambda mode=mode: [dict(run, mode=mode, before=0,
                                        cycles=3 if (run['band'], mode) == (11, 'latched') else 5,
                                        presets={'ck0': 0.2 if run['band'] == 7 else 0.01,
                                                 'na3': 0.02})
                                   for run in runs]
                for mode in ring.ringsweep.START_MODES]

    monkeypatch.setattr(ring.ringsweep, 'measure_points', measure_points)
    monkeypatch.setattr(ring.ringsweep, 'startup_tasks', startup_tasks)
    monkeypatch.setattr(ring.ringsweep, 'tail_devices', lambda netlist: [('p', 'x1'), ('n', 'x2')])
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
    assert figures['k_int_pct_per_v'] == pytest.approx(2.5)
    assert figures['pushing_pct_per_v'] == pytest.approx(30.0, abs=0.01)
    assert figures['current_gain'] == pytest.approx(math.log(1.012) / math.log(1.02), abs=1e-3)
    assert figures['tail_p_saturated_pct'] == 25.0 and figures['tail_n_saturated_pct'] == 50.0
    assert figures['start_ok'] == 0 and figures['start_worst_band'] == 11
    assert figures['preset_worst_pct'] == pytest.approx(20.0) and figures['preset_worst_band'] == 7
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
    assert sorted(started) == sorted([(band, 32) for band in range(16)]
                                     + ([] if light else [(3, 36)]))
