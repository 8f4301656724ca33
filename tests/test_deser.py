import numpy as np
import pytest

from rxlane import deser

PS = 1e-12


def trapezoid(edges, high=1.8, stop=10e-9, step=1 * PS):
    """Logic waveform from (start, ramp, new level) edges, on a 1 ps grid."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    level = 0.0
    for start, ramp, new in edges:
        span = np.clip((time - start) / ramp, 0.0, 1.0)
        value = np.where(time >= start, level + (new * high - level) * span, value)
        level = new * high
    return time, value


def clock(period, stop, high=1.8, ramp=50 * PS, first=1e-9):
    edges = []
    start = first
    while start < stop:
        edges += [(start, ramp, 1), (start + period / 2, ramp, 0)]
        start += period
    return trapezoid(edges, high, stop)


def test_crossings_of_a_ramp():
    time = np.linspace(0.0, 1e-9, 101)
    value = 1.8 * time / 1e-9
    assert deser.crossings(time, value, 0.9, "rise") == pytest.approx([0.5e-9])
    assert deser.crossings(time, value, 0.9, "fall").size == 0


def test_edge_times_known_answer():
    time, value = trapezoid([(1e-9, 100 * PS, 1), (3e-9, 200 * PS, 0)])
    edges = deser.edge_times(time, value, 0.0, 1.8)
    assert edges["rise"] == pytest.approx([80 * PS], abs=1 * PS)
    assert edges["fall"] == pytest.approx([160 * PS], abs=1 * PS)


def test_sample_and_stream_order():
    time, ck = clock(2e-9, 10e-9)
    # bit 0 high from the start, bit 1 goes high at 2 ns, everything else low
    bits = [trapezoid([(0.0, 10 * PS, 1)])[1], trapezoid([(2e-9, 10 * PS, 1)])[1]]
    bits += [np.zeros_like(time)] * 6
    words = deser.sample(time, ck, bits, 0.9)
    assert words.shape == (5, 8)
    assert words[:, 0].tolist() == [1, 1, 1, 1, 1]
    assert words[:, 1].tolist() == [0, 1, 1, 1, 1]
    stream = deser.words_to_stream(words)
    assert stream[:10].tolist() == [1, 0, 0, 0, 0, 0, 0, 0, 1, 1]


def test_align_finds_offset_and_counts_errors():
    rng = np.random.default_rng(1234)
    sent = rng.integers(0, 2, 300).astype(np.uint8)
    received = sent[37:237].copy()
    assert deser.align(received, sent, 120) == (0, 200, 37)
    received[[5, 50]] ^= 1
    assert deser.align(received, sent, 120) == (2, 200, 37)


def test_align_rejects_garbage():
    with pytest.raises(ValueError):
        deser.align(np.array([0, 2, 1]), np.array([0, 1, 1]), 1)
    with pytest.raises(ValueError):
        deser.align(np.ones(50, dtype=int), np.ones(60, dtype=int), 120)


@pytest.mark.parametrize("early, late, setup, hold", [
    (1.2e-9, 2.7e-9, 0.8e-9, 0.7e-9),   # data 800 ps before and 700 ps after the edge at 2 ns
    (1.7e-9, 3.4e-9, 0.3e-9, 1.4e-9),
])
def test_slack_picks_the_nearest_moves(early, late, setup, hold):
    time, ck = clock(4e-9, 8e-9, first=2e-9 - 25 * PS)
    _, data = trapezoid([(early - 25 * PS, 50 * PS, 1), (late - 25 * PS, 50 * PS, 0)], stop=8e-9)
    got = deser.slack(time, data, ck, 0.9, after=1e-9)
    assert got == pytest.approx((setup, hold), abs=2 * PS)


def test_slack_worst_over_edges_in_both_orders():
    # two edges, one tight on setup and one tight on hold, in either order
    for tight_first in (True, False):
        moves = [(1.9e-9, 1), (4.6e-9, 0)] if tight_first else [(1.4e-9, 1), (6.05e-9, 0)]
        time, ck = clock(2e-9, 8e-9, first=2e-9 - 25 * PS)
        _, data = trapezoid([(t - 25 * PS, 50 * PS, v) for t, v in moves], stop=8e-9)
        setup, hold = deser.slack(time, data, ck, 0.9, after=1e-9)
        if tight_first:
            assert setup == pytest.approx(0.1e-9, abs=2 * PS)
            assert hold == pytest.approx(0.6e-9, abs=2 * PS)
        else:
            assert setup == pytest.approx(0.6e-9, abs=2 * PS)
            assert hold == pytest.approx(0.05e-9, abs=2 * PS)


def test_constraint_reads_the_pass_boundary_in_any_order():
    offsets = np.array([-20, -10, 0, 10, 20, 30]) * PS
    passed = np.array([False, False, True, False, True, True])
    assert deser.constraint(offsets, passed) == pytest.approx(20 * PS)
    order = np.array([5, 2, 0, 4, 1, 3])
    assert deser.constraint(offsets[order], passed[order]) == pytest.approx(20 * PS)


def test_constraint_needs_a_boundary():
    offsets = np.array([0, 10, 20]) * PS
    with pytest.raises(ValueError):
        deser.constraint(offsets, [True, True, False])
    with pytest.raises(ValueError):
        deser.constraint(offsets, [True, True, True])


def test_garbled_waveforms_raise():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError):
        deser.crossings(time, np.full(11, np.nan), 0.9, "rise")
    with pytest.raises(ValueError):
        deser.crossings(time, np.zeros(10), 0.9, "rise")
    with pytest.raises(ValueError):
        deser.crossings(time[::-1], np.zeros(11), 0.9, "rise")
    with pytest.raises(ValueError):
        deser.sample(time, np.zeros(11), [np.zeros(11)], 0.9)
    with pytest.raises(ValueError):
        deser.edge_times(time, np.zeros(11), 0.0, 1.8)
    with pytest.raises(ValueError):
        deser.words_to_stream(np.zeros((3, 7)))


@pytest.mark.parametrize("names", [("xe0", "xo1", "xp2"), ("xp2", "xo1", "xe0")])
def test_tightest_flop_in_either_order(names):
    found = {"xe0": (310 * PS, 95 * PS), "xo1": (140 * PS, 420 * PS), "xp2": (260 * PS, 180 * PS)}
    slacks = {name: found[name] for name in names}
    assert deser.tightest(slacks) == ((140 * PS, "xo1"), (95 * PS, "xe0"))


def test_tightest_tie_goes_to_the_first_name():
    slacks = {"xr1": (200 * PS, 300 * PS), "xn0": (200 * PS, 300 * PS)}
    assert deser.tightest(slacks) == ((200 * PS, "xn0"), (300 * PS, "xn0"))


def test_tightest_garbled_fails():
    with pytest.raises(ValueError):
        deser.tightest({})
    with pytest.raises(ValueError):
        deser.tightest({"xe0": (np.nan, 95 * PS), "xo1": (140 * PS, 420 * PS)})
    with pytest.raises(ValueError):
        deser.tightest({"xe0": (np.inf, 95 * PS)})


def test_slowest_edge_over_outputs_in_either_order():
    time, fast = trapezoid([(1e-9, 100 * PS, 1), (3e-9, 200 * PS, 0)])
    _, slow = trapezoid([(1e-9, 300 * PS, 1), (3e-9, 100 * PS, 0)])
    fast_edges = deser.edge_times(time, fast, 0.0, 1.8)
    slow_edges = deser.edge_times(time, slow, 0.0, 1.8)
    for edges in ([fast_edges, slow_edges], [slow_edges, fast_edges]):
        assert deser.slowest_edge(edges) == pytest.approx(240 * PS, abs=1 * PS)


def test_slowest_edge_garbled_fails():
    with pytest.raises(ValueError):
        deser.slowest_edge([])
    with pytest.raises(ValueError):
        deser.slowest_edge([{"rise": np.array([80 * PS]), "fall": np.array([np.nan])}])
    with pytest.raises(KeyError):
        deser.slowest_edge([{"rise": np.array([80 * PS])}])


def test_average_known_answers():
    time = np.linspace(0.0, 10e-9, 11)
    # window ends between samples are interpolated
    assert deser.average(time, time / 1e-9, 2.5e-9, 6.5e-9) == pytest.approx(4.5)
    assert deser.average(time, -2.0 * time / 1e-9, 0.0, 10e-9) == pytest.approx(-10.0)
    time, square = clock(2e-9, 9e-9, first=1e-9)
    assert deser.average(time, square, 1e-9, 7e-9) == pytest.approx(0.9, rel=1e-3)


def test_average_needs_its_window_inside_the_run():
    time = np.linspace(0.0, 10e-9, 11)
    assert deser.average(time, np.ones(11), 0.0, 10e-9 * (1 + 1e-12)) == pytest.approx(1.0)
    for start, stop in ((0.0, 10.5e-9), (-1e-9, 5e-9), (6e-9, 4e-9), (3e-9, 3e-9), (0.0, np.nan)):
        with pytest.raises(ValueError):
            deser.average(time, np.ones(11), start, stop)
    with pytest.raises(ValueError):
        deser.average(time, np.full(11, np.nan), 0.0, 5e-9)
    with pytest.raises(ValueError):
        deser.average(time[::-1], np.ones(11), 0.0, 5e-9)


@pytest.mark.parametrize("rise, fall", [
    ([100, 130, 110, 120], [100, 150, 105, 110]),
    ([100, 150, 105, 110], [100, 130, 110, 120])])
def test_skew_is_the_larger_spread(rise, fall):
    delays = {"rise": np.array(rise) * PS, "fall": np.array(fall) * PS}
    assert deser.skew(delays) == pytest.approx(50 * PS)


def test_skew_garbled_fails():
    with pytest.raises(ValueError):
        deser.skew({"rise": [100 * PS, np.nan, 110 * PS], "fall": [100 * PS, 120 * PS]})
    with pytest.raises(ValueError):
        deser.skew({"rise": [100 * PS], "fall": [100 * PS, 120 * PS]})
    with pytest.raises(KeyError):
        deser.skew({"rise": [100 * PS, 120 * PS]})


@pytest.mark.parametrize("times", [[50 * PS, 75 * PS], [75 * PS, 50 * PS]])
def test_constraint_is_the_longer_of_the_levels(times):
    assert deser.worst_constraint(times) == 75 * PS


def test_constraint_of_garbled_levels_fails():
    with pytest.raises(ValueError):
        deser.worst_constraint([])
    with pytest.raises(ValueError):
        deser.worst_constraint([50 * PS, np.nan])


def deser_run(errors, bits, setup, hold, current, word):
    return {"errors": errors, "bits": bits, "offset": 0, "setup": setup, "hold": hold,
            "current": current, "word": word}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_the_start_phases(order):
    from benches import deser as bench

    runs = [deser_run(0, 128, (410 * PS, "xp0"), (95 * PS, "xe1"), 1.2e-3, (650 * PS, 700 * PS)),
            deser_run(2, 120, (380 * PS, "xr3"), (180 * PS, "xo0"), 1.5e-3, (720 * PS, 610 * PS))]
    found = bench.worst_runs([runs[index] for index in order])
    assert found == {"errors": 2, "bits": 120, "setup": (380 * PS, "xr3"),
                     "hold": (95 * PS, "xe1"), "current": 1.5e-3,
                     "word_setup": 650 * PS, "word_hold": 610 * PS}


def test_worst_of_garbled_start_phases_fails():
    from benches import deser as bench

    good = deser_run(0, 128, (410 * PS, "xp0"), (95 * PS, "xe1"), 1.2e-3, (650 * PS, 700 * PS))
    with pytest.raises(ValueError):
        bench.worst_runs([])
    with pytest.raises(ValueError):
        bench.worst_runs([good, dict(good, current=np.nan)])
    with pytest.raises(KeyError):
        bench.worst_runs([good, {key: value for key, value in good.items() if key != "bits"}])
