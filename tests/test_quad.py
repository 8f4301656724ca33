import math

import numpy as np
import pytest

from rxlane import quadrature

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
