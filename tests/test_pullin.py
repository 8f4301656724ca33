import numpy as np
import pytest

from rxlane.pullin import pull_in, sampling_phase

UI = 800e-12


def instants(phases_ui, origin=1e-9):
    """One sampling instant a bit, each at the given phase in UI."""
    phases = np.asarray(phases_ui, dtype=float)
    return origin + (np.arange(phases.size) + phases) * UI


def test_phase_known_answer():
    times = instants([0.25, -0.1, 0.45])
    assert sampling_phase(times, 1e-9, UI) == pytest.approx([0.25, -0.1, 0.45])


def test_linear_pull_in_known_answer():
    # from 0.5 UI late down to a lock point 0.05 UI early, 0.01 UI a bit
    phases = np.concatenate([0.505 - 0.01 * np.arange(55), np.full(200, -0.05)])
    found = pull_in(instants(phases), 1e-9, UI)
    assert found["lock_ui"] == pytest.approx(-0.05, abs=1e-9)
    # the first phase within 0.1 UI of -0.05 is 0.045, at bit 46
    assert found["bit"] == 46


@pytest.mark.parametrize("sign", [1, -1])
def test_either_direction(sign):
    phases = np.concatenate([sign * (0.4 - 0.01 * np.arange(40)), np.zeros(200)])
    assert pull_in(instants(phases), 1e-9, UI)["bit"] == 31


def test_lock_near_half_a_ui_does_not_split():
    rng = np.random.default_rng(1)
    settled = 0.5 + rng.uniform(-0.03, 0.03, 200)
    found = pull_in(instants(settled), 1e-9, UI)
    assert abs(found["lock_ui"]) > 0.45
    assert found["index"] == 0


def test_a_late_slip_moves_the_pull_in():
    phases = np.zeros(300)
    phases[150] = 0.3
    assert pull_in(instants(phases), 1e-9, UI)["bit"] == 151


def test_no_lock_fails():
    phases = 0.004 * np.arange(300)
    with pytest.raises(ValueError, match="not settled"):
        pull_in(instants(phases), 1e-9, UI)


@pytest.mark.parametrize("bad", [[], [np.nan] * 200, np.zeros((2, 100))])
def test_garbled_instants_fail(bad):
    with pytest.raises(ValueError):
        pull_in(bad, 0.0, UI)


def test_too_few_instants_fail():
    with pytest.raises(ValueError):
        pull_in(instants(np.zeros(100)), 1e-9, UI)


def pattern_wander(count, period=127, mean=-0.06, swing=0.07):
    """Phase that follows a repeating pattern: a sine of `period` instants about `mean`."""
    return mean + swing * np.sin(2 * np.pi * np.arange(count) / period)


def test_lock_point_over_a_whole_pattern_period():
    # 318 instants: over the whole last period the band is -0.13 to +0.01 UI, centred on the
    # mean, and every instant lies within 0.07 UI of it; the last 64 instants are the
    # period's upper half (-0.06 to +0.01 UI), so that tail puts the lock point 0.035 UI
    # high and the lowest instants fall outside 0.1 UI
    phases = pattern_wander(318)
    whole = pull_in(instants(phases), 1e-9, UI, settled=127)
    short = pull_in(instants(phases), 1e-9, UI, settled=64)
    assert whole["lock_ui"] == pytest.approx(-0.06, abs=0.002)
    assert whole["index"] == 0
    assert short["lock_ui"] == pytest.approx(-0.06 + 0.035, abs=0.002)
    assert 225 < short["index"] < 240


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_point_is_the_centre_of_the_band(sign):
    # settled clock that sits at -0.11 UI for 90 of every 127 instants and at +0.02 UI for
    # the rest: the band's centre is -0.045 UI and both levels lie 0.065 UI from it, where
    # the median (-0.11 UI) would leave the upper level 0.13 UI away
    level = np.where(np.arange(400) % 127 < 90, -0.11, 0.02)
    found = pull_in(instants(sign * level), 1e-9, UI, settled=127)
    assert found["lock_ui"] == pytest.approx(sign * -0.045, abs=1e-9)
    assert found["index"] == 0
