from pathlib import Path

import numpy as np
import pytest

from benches import slicer_quad as quad

CASES = Path(__file__).parent / "cases"
PS = 1e-12


def retime_case():
    data = np.loadtxt(CASES / "slicer_retime.csv", delimiter=",", skiprows=1)
    return data[:, 0], data[:, 1], data[:, 2]


def test_retime_slack_of_the_case():
    time, clock, master = retime_case()
    slack = quad.retime_slack(time, master, clock, 1.8, 0.0, 4e-9)
    assert slack == pytest.approx([250 * PS, 350 * PS], abs=1 * PS)


def test_retime_slack_takes_the_last_move_before_the_close():
    time = np.arange(0, 3e-9, 1 * PS)
    clock = np.where(time >= 2e-9, 1.8, 0.0)
    early_then_late = np.where((time >= 1.4e-9) & (time < 1.7e-9), 1.8, 0.0)
    assert quad.retime_slack(time, early_then_late, clock, 1.8, 0, 3e-9) == \
        pytest.approx([300 * PS], abs=2 * PS)
    late_only = np.where(time >= 1.8e-9, 1.8, 0.0)
    assert quad.retime_slack(time, late_only, clock, 1.8, 0, 3e-9) == \
        pytest.approx([200 * PS], abs=2 * PS)


def test_retime_slack_skips_a_quiet_master_and_moves_outside_the_window():
    time = np.arange(0, 3e-9, 1 * PS)
    clock = np.where(time >= 2e-9, 1.8, 0.0)
    quiet = np.full_like(time, 1.8)
    assert quad.retime_slack(time, quiet, clock, 1.8, 0, 3e-9).size == 0
    # a move before the master opens is not the slicer's
    early = np.where(time >= 1.0e-9, 1.8, 0.0)
    assert quad.retime_slack(time, early, clock, 1.8, 0, 3e-9).size == 0


def test_retime_slack_rejects_a_garbled_wave():
    time, clock, master = retime_case()
    with pytest.raises(ValueError):
        quad.retime_slack(time[::-1], master, clock, 1.8, 0.0, 4e-9)
    with pytest.raises(ValueError):
        quad.retime_slack(time, master[:-3], clock, 1.8, 0.0, 4e-9)
    bad = master.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        quad.retime_slack(time, bad, clock, 1.8, 0.0, 4e-9)


def test_disturbance_known_answer_and_sign():
    time = np.arange(0, 2e-9, 1 * PS)
    source = np.full_like(time, 0.005)
    bump = 0.004 * np.exp(-((time - 1.01e-9) / 10e-12) ** 2)
    worst = quad.disturbance(time, source - bump, source, [1.0e-9])
    assert worst == pytest.approx([0.004], rel=0.01)
    worst = quad.disturbance(time, source + bump, source, [1.0e-9])
    assert worst == pytest.approx([0.004], rel=0.01)


def test_disturbance_picks_the_larger_bump_in_either_order():
    time = np.arange(0, 2e-9, 1 * PS)
    small = 0.001 * np.exp(-((time - 0.995e-9) / 5e-12) ** 2)
    large = 0.003 * np.exp(-((time - 1.03e-9) / 5e-12) ** 2)
    zero = np.zeros_like(time)
    assert quad.disturbance(time, small - large, zero, [1e-9])[0] == pytest.approx(0.003, rel=0.01)
    assert quad.disturbance(time, large - small, zero, [1e-9])[0] == pytest.approx(0.003, rel=0.01)
    # outside the aperture
    late = 0.01 * np.exp(-((time - 1.2e-9) / 5e-12) ** 2)
    assert quad.disturbance(time, late, zero, [1e-9])[0] < 1e-6


def test_disturbance_reads_the_ramp_at_the_aperture_edge():
    # coarse points at -15, +35 and +45 ps around a kick rising 0.1 mV/ps through the edge
    time = np.array([0.0, 0.985e-9, 1.035e-9, 1.045e-9, 2e-9])
    ramp = np.array([0.0, 0.0, 0.002, 0.003, 0.003])
    zero = np.zeros_like(time)
    assert quad.disturbance(time, ramp, zero, [1e-9])[0] == pytest.approx(0.0025)
    assert quad.disturbance(time, -ramp, zero, [1e-9])[0] == pytest.approx(0.0025)


def test_disturbance_fails_without_points_in_the_aperture():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(ValueError):
        quad.disturbance(time, np.zeros(3), np.zeros(3), [0.5e-9])


def test_input_pwl_holds_each_level_at_its_instant():
    instants = np.array([1e-9, 1.4e-9, 1.8e-9, 2.2e-9])
    levels = [5.0, -5.0, 1.0, -1.0]
    positive, negative = quad.input_pwl(instants, levels)
    for text, sign in ((positive, 1), (negative, -1)):
        values = np.array(text.split(), dtype=float)
        t, v = values[0::2], values[1::2]
        assert np.all(np.diff(t) > 0)
        at = np.interp(instants, t, v)
        assert at == pytest.approx(quad.VCM + sign * np.array(levels) * 1e-3 / 2, abs=1e-7)
        # the change from 5 to -5 mV is centred half-way between the first two instants
        assert t[1:3] == pytest.approx([1.2e-9 - 25 * PS, 1.2e-9 + 25 * PS])


def test_input_pwl_rejects_a_garbled_plan():
    with pytest.raises(ValueError):
        quad.input_pwl([1e-9, 1.4e-9], [5.0])
    with pytest.raises(ValueError):
        quad.input_pwl([1e-9, 1.05e-9], [5.0, -5.0])
    with pytest.raises(ValueError):
        quad.input_pwl([1e-9, 1.4e-9], [5.0, np.nan])


def test_sampling_instants_add_each_phase_delay():
    instants = quad.sampling_instants(np.array([190, 180, 170, 160]) * PS, 6)
    delays = np.array([190, 180, 170, 160, 190, 180]) * PS
    # each phase crosses its complement half-way up its 570 ps rise
    expected = 1e-9 + 285 * PS + np.arange(6) * 400 * PS + delays
    assert instants == pytest.approx(expected, abs=1e-3 * PS)


@pytest.mark.parametrize("delays", [[190, 180, 170], [190, -180, 170, 160],
                                    [190, np.nan, 170, 160]])
def test_sampling_instants_reject_garbled_delays(delays):
    with pytest.raises(ValueError):
        quad.sampling_instants(np.array(delays) * PS, 8)


def test_kick_events_and_the_last_victim():
    events = quad.kick_events(4 * quad.CYCLES)
    # seven cycles of two edge samples, three victims each
    assert len(events) == 42
    assert events[:3] == [(41, 42), (41, 43), (41, 44)]
    assert quad.last_victim(4 * quad.CYCLES) == 70


def test_measure_fails_on_a_short_run():
    levels = quad.sample_plan()
    delays = np.array([195, 187, 195, 187]) * PS
    time = np.arange(0, 20e-9, 5 * PS)
    table = {name: np.full_like(time, quad.VCM) for name in quad.VECTORS}
    table["time"] = time
    with pytest.raises(quad.SimulationError, match="run covers"):
        quad.measure(table, delays, levels, 1.8)


def test_plan_stops_after_the_last_aperture():
    delays = np.array([190, 180, 170, 160]) * PS
    instants = quad.sampling_instants(delays, 4 * quad.CYCLES)
    # sample 70 is clocked by ckb180
    expected = 1e-9 + 285 * PS + 70 * 400 * PS + 170 * PS + 40 * PS + 100 * PS
    assert quad.plan_stop(instants) == pytest.approx(expected, abs=1e-3 * PS)


def test_sample_plan_levels():
    levels = quad.sample_plan()
    assert levels.size == 4 * quad.CYCLES
    for n, level in enumerate(levels):
        expected = quad.KICK_MV if n // 4 in quad.KICK_CYCLES else quad.SLACK_MV
        assert abs(level) == expected
    assert np.any(levels > 0) and np.any(levels < 0)
    assert np.array_equal(levels, quad.sample_plan())


@pytest.mark.parametrize("old, edge, new, late, early", [
    (0, 0, 0, False, False), (1, 1, 1, False, False), (0, 0, 1, False, True),
    (0, 1, 1, True, False), (1, 0, 0, True, False), (1, 1, 0, False, True),
    (0, 1, 0, False, False), (1, 0, 1, False, False)])
def test_alexander_triplets(old, edge, new, late, early):
    assert quad.alexander(bool(old), bool(edge), bool(new)) == (late, early)


def test_captures_pair_each_close_with_its_sample():
    instants = 1e-9 + np.arange(16) * 0.4e-9 + 0.2e-9
    closes = instants[[8, 12]] + 5e-12
    assert [index for _, index in quad.captures(closes, instants, 0)] == [8, 12]
    with pytest.raises(ValueError):
        quad.captures(closes, instants, 2)
    with pytest.raises(ValueError):
        quad.captures(closes + 0.1e-9, instants, 0)


@pytest.mark.parametrize("delays", [[120, 135, 128, 131], [135, 131, 128, 120]])
def test_slack_window_waits_for_the_latest_buffer(delays):
    start, stop = quad.slack_window(np.array(delays) * PS)
    assert start == pytest.approx(quad.CLOCK_START + 2 * quad.PERIOD)
    # 1 ns + half the 570 ps phase rise + 135 ps + 10 periods + a quarter period
    assert stop == pytest.approx(1e-9 + 285 * PS + 135 * PS + 16e-9 + 400 * PS, abs=0.01 * PS)


def test_slack_window_garbled_fails():
    with pytest.raises(ValueError):
        quad.slack_window(np.array([120, np.nan, 128, 131]) * PS)
    with pytest.raises(ValueError):
        quad.slack_window([])


@pytest.mark.parametrize("first, second", [([250, 180, 300], [420, 390]),
                                           ([300, 250, 180], [390, 420])])
def test_least_slack_of_each_master(first, second):
    slacks = {"xpd.late_a_mb": np.array(first) * PS, "xpd.early_a_mb": np.array([]),
              "xpd.late_b_mb": np.array(second) * PS}
    least = quad.least_slack(slacks)
    assert list(least) == ["xpd.late_a_mb", "xpd.late_b_mb"]
    assert least["xpd.late_a_mb"] == pytest.approx(180 * PS)
    assert least["xpd.late_b_mb"] == pytest.approx(390 * PS)


def test_least_slack_garbled_fails():
    with pytest.raises(ValueError):
        quad.least_slack({"xpd.late_a_mb": np.array([250 * PS, np.nan])})


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_figures_in_either_order(reverse):
    slack = np.array([250, 180, 310]) * PS
    kick = np.array([0.21, 0.64, 0.35]) * 1e-3
    tcq = [95 * PS, 142 * PS, 118 * PS]
    if reverse:
        slack, kick, tcq = slack[::-1], kick[::-1], tcq[::-1]
    figures = quad.worst_figures(slack, kick, tcq)
    assert figures["slack"] == pytest.approx(180 * PS)
    assert figures["kick"] == pytest.approx(0.64e-3)
    assert figures["tcq"] == pytest.approx(142 * PS)


def test_worst_figures_without_a_decision_time():
    figures = quad.worst_figures(np.array([250 * PS]), np.array([0.2e-3]), [])
    assert figures["tcq"] is None


def test_worst_figures_garbled_fails():
    with pytest.raises(ValueError):
        quad.worst_figures(np.array([]), np.array([0.2e-3]), [])
    with pytest.raises(ValueError):
        quad.worst_figures(np.array([250 * PS]), np.array([np.nan, 0.2e-3]), [])
    with pytest.raises(ValueError):
        quad.worst_figures(np.array([250 * PS]), np.array([0.2e-3]), [95 * PS, None])


def test_disturbance_garbled_wave_fails():
    time = np.arange(0, 2e-9, 1 * PS)
    garbled = np.zeros_like(time)
    garbled[1005] = np.nan
    with pytest.raises(ValueError):
        quad.disturbance(time, garbled, np.zeros_like(time), [1e-9])
