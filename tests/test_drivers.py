import numpy as np
import pytest

from rxlane.drivers import EDGE, UI, nrz_pwl, pwl_text, transitions


def test_levels_and_edge_times():
    points = nrz_pwl([0, 1, 1, 0], swing=1.0, common=1.2)
    times = [time for time, _ in points]
    volts = [level for _, level in points]

    assert volts[0] == pytest.approx(0.7)
    assert (times[1], volts[1]) == pytest.approx((UI, 0.7))
    assert (times[2], volts[2]) == pytest.approx((UI + EDGE, 1.7))
    assert (times[3], volts[3]) == pytest.approx((3 * UI, 1.7))
    assert (times[4], volts[4]) == pytest.approx((3 * UI + EDGE, 0.7))


def test_complement_side_is_mirrored():
    plus = nrz_pwl([1, 0, 1], swing=1.0, common=1.2)
    minus = nrz_pwl([0, 1, 0], swing=1.0, common=1.2)
    for (_, high), (_, low) in zip(plus, minus):
        assert high + low == pytest.approx(2.4)
        assert high != pytest.approx(low)


def test_delay_shifts_edges():
    points = nrz_pwl([0, 1], swing=1.0, common=0.0, delay=400e-12)
    assert points[1][0] == pytest.approx(UI + 400e-12)


def test_transition_count():
    assert transitions([0, 1, 1, 0, 1]) == 3
    assert transitions(np.ones(10)) == 0


def test_pwl_text_format():
    text = pwl_text([(0.0, 0.5), (1e-9, 1.0)])
    assert text.startswith("PWL(")
    assert "1.000000e-09 1.000000" in text


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [[0, 1], [1, 0]]])
def test_garbled_bits_fail(bits):
    with pytest.raises(ValueError):
        nrz_pwl(bits, swing=1.0, common=1.2)


def test_bad_pwl_fails():
    with pytest.raises(ValueError):
        pwl_text([(1e-9, 0.0), (0.0, 1.0)])
    with pytest.raises(ValueError):
        pwl_text([(0.0, 0.0)])
