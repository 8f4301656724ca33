from pathlib import Path

import numpy as np
import pytest

from rxlane import latency, spice

CLOCK = 1.6e-9
T0 = 4.8e-9
STEP = 0.0055
CASES = Path(__file__).parent / "cases"


def ramp(times, delay, step=STEP, lag=0.0):
    """Phase after a decision held one clock behind a pure delay and a first-order lag."""
    fine = np.arange(0.0, times[-1] + CLOCK, 1e-12)
    start = T0 + delay * CLOCK
    held = ((fine >= start) & (fine < start + CLOCK)).astype(float)
    if lag:
        share = 1 - np.exp(-1e-12 / lag)
        level = 0.0
        for index, value in enumerate(held):
            level += share * (value - level)
            held[index] = level
    phase = np.concatenate([[0.0], np.cumsum(held[:-1])]) * 1e-12 / CLOCK * step
    return np.interp(times, fine, phase)


def edges(count=160):
    """Eight phase reads a clock, as the ring's four phases give them."""
    return 1e-9 + np.arange(count) * CLOCK / 8


def test_pure_delay_reads_its_delay():
    times = edges()
    found = latency.latency_clocks(times, ramp(times, 0.7), T0, CLOCK)
    assert found["latency_clocks"] == pytest.approx(0.70, abs=0.02)
    assert found["step_clocks"] == pytest.approx(STEP, rel=1e-3)
    found = latency.latency_clocks(times, ramp(times, 1.4), T0, CLOCK)
    assert found["latency_clocks"] == pytest.approx(1.40, abs=0.02)


def test_a_lag_adds_its_time_constant():
    times = edges()
    found = latency.latency_clocks(times, ramp(times, 0.7, lag=0.2 * CLOCK), T0, CLOCK)
    assert found["latency_clocks"] == pytest.approx(0.90, abs=0.02)
    assert found["step_clocks"] == pytest.approx(STEP, rel=1e-3)


def test_an_early_step_reads_the_same_delay_with_its_sign():
    times = edges()
    found = latency.latency_clocks(times, ramp(times, 0.7, step=-STEP), T0, CLOCK)
    assert found["latency_clocks"] == pytest.approx(0.70, abs=0.02)
    assert found["step_clocks"] == pytest.approx(-STEP, rel=1e-3)


def test_no_step_a_moving_end_or_an_early_difference_fails():
    times = edges()
    with pytest.raises(latency.LatencyError, match="no pump step"):
        latency.latency_clocks(times, np.zeros_like(times), T0, CLOCK)
    with pytest.raises(latency.LatencyError, match="still moves"):
        latency.latency_clocks(times, ramp(times, 0.7, lag=10 * CLOCK), T0, CLOCK)
    early = ramp(times, 0.7) + np.where(times < T0, 0.2 * STEP, 0.0)
    with pytest.raises(latency.LatencyError, match="before the decision"):
        latency.latency_clocks(times, early, T0, CLOCK)
    with pytest.raises(latency.LatencyError, match="no room"):
        latency.latency_clocks(times, ramp(times, 0.7), times[-1], CLOCK)


def test_crossings_pair_within_each_series():
    reference = [np.arange(10) * CLOCK + offset for offset in (0.0, 0.4e-9, 0.8e-9)]
    run = [series - np.where(series > 5e-9, 2e-12, 0.0) for series in reference]
    times, phase = latency.phase_difference(reference, run, CLOCK)
    assert np.all(np.diff(times) >= 0)
    assert phase[times > 5e-9] == pytest.approx(2e-12 / CLOCK)
    assert phase[times < 5e-9] == pytest.approx(0.0)
    # a run that lost its first crossing pairs every crossing with the next one
    shifted = [series[1:] for series in reference]
    with pytest.raises(latency.LatencyError, match="pair up"):
        latency.phase_difference(reference, shifted, CLOCK)
    with pytest.raises(latency.LatencyError):
        latency.phase_difference(reference, run[:2], CLOCK)


def write_run(path, vdd, delay=None, outputs=(), step=STEP):
    """A table as the deck writes it: a 625 MHz ring, detector outputs where asked."""
    time = np.arange(0.0, 25e-9, 5e-12)
    phase = time / CLOCK
    if delay is not None:
        phase = phase + ramp(time, delay, step)
    columns = {"time": time}
    for index, name in enumerate(latency.PHASES):
        columns[name] = vdd / 2 * (1 + np.sin(2 * np.pi * (phase - index / 4)))
    columns["v(ckb0)"] = columns[latency.PHASES[0]]
    for name in latency.OUTPUTS:
        columns[name] = np.zeros_like(time)
    for name in outputs:
        start = T0 + 1.1 * CLOCK
        columns[name] = np.where((time > start) & (time < start + CLOCK), vdd, 0.0)
    columns["v(xcdr.ictl)"] = np.full_like(time, 1.0)
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")
    return path


def test_written_runs_read_their_delay(tmp_path):
    vdd = 1.8
    quiet = write_run(tmp_path / "quiet.txt", vdd)
    run = write_run(tmp_path / "decision.txt", vdd, delay=1.3, outputs=["v(xcdr.late)"])
    # the ring's first rise after 4.7 ns is its fourth, at 4.8 ns
    found = latency.response(quiet, run, vdd, 4.7e-9)
    assert found["t0_s"] == pytest.approx(T0, abs=1e-13)
    assert found["clock_s"] == pytest.approx(CLOCK, rel=1e-4)
    assert found["latency_clocks"] == pytest.approx(1.30, abs=0.02)
    assert found["step_clocks"] == pytest.approx(STEP, rel=0.01)


def test_wrong_decisions_fail(tmp_path):
    vdd = 1.8
    quiet = write_run(tmp_path / "quiet.txt", vdd)
    early = write_run(tmp_path / "early.txt", vdd, delay=1.3, outputs=["v(xcdr.early)"])
    with pytest.raises(latency.LatencyError, match="one late decision"):
        latency.response(quiet, early, vdd, 4.7e-9)
    both = write_run(tmp_path / "both.txt", vdd, delay=1.3,
                     outputs=["v(xcdr.late)", "v(xcdr.late2)"])
    with pytest.raises(latency.LatencyError, match="one late decision"):
        latency.response(quiet, both, vdd, 4.7e-9)
    busy = write_run(tmp_path / "busy.txt", vdd, outputs=["v(xcdr.late)"])
    with pytest.raises(latency.LatencyError, match="quiet run"):
        latency.response(busy, both, vdd, 4.7e-9)
    flat = write_run(tmp_path / "flat.txt", vdd, outputs=["v(xcdr.late)"])
    with pytest.raises(latency.LatencyError, match="no pump step"):
        latency.response(quiet, flat, vdd, 4.7e-9)
    slower = write_run(tmp_path / "slower.txt", vdd, delay=1.3, outputs=["v(xcdr.late)"],
                       step=-STEP)
    with pytest.raises(latency.LatencyError, match="slowed"):
        latency.response(quiet, slower, vdd, 4.7e-9)


def test_missing_or_garbled_tables_fail(tmp_path):
    vdd = 1.8
    quiet = write_run(tmp_path / "quiet.txt", vdd)
    with pytest.raises(spice.SimulationError):
        latency.response(quiet, tmp_path / "absent.txt", vdd, 4.7e-9)
    with pytest.raises(ValueError):
        latency.response(quiet, CASES / "latency_garbled.txt", vdd, 4.7e-9)
    short = tmp_path / "short.txt"
    short.write_text("time v(xcdr.ck0)\n0 0\n1e-12 0.1\n")
    with pytest.raises(spice.SimulationError, match="lacks"):
        latency.response(quiet, short, vdd, 4.7e-9)


def test_deck_steps_each_input_once_and_keeps_the_quiet_run_flat():
    steps = latency.step_times(T0, CLOCK)
    delay = latency.CLOCK_TO_INPUT_S
    assert steps == pytest.approx({"d0": T0 + CLOCK + delay, "e0": T0 + CLOCK / 4 + delay,
                                   "d1": T0 + CLOCK / 2 + delay,
                                   "e1": T0 + 3 * CLOCK / 4 + delay})
    run = latency.deck_text("header.spice", "cells.spice", 1.8, 5, 30, 24.5, steps, "decision")
    quiet = latency.deck_text("header.spice", "cells.spice", 1.8, 5, 30, 24.5, name="quiet")
    changed = [(ours, theirs) for ours, theirs in zip(quiet.splitlines(), run.splitlines())
               if ours != theirs]
    # the four input sources and the table's name
    assert len(changed) == 5
    assert sum("pwl(" in line for line in run.splitlines()) == 5
    assert "tran 5.0p 24.5000n 0 5.0p" in run
    with pytest.raises(ValueError):
        latency.deck_text("header.spice", "cells.spice", 1.8, 16, 30, 24.5)
    with pytest.raises(ValueError):
        latency.deck_text("header.spice", "cells.spice", 1.8, 5, 30, 24.5, {"d2": T0})


def test_early_run_reads_a_negative_step(tmp_path):
    vdd = 1.8
    quiet = write_run(tmp_path / "quiet.txt", vdd)
    run = write_run(tmp_path / "early.txt", vdd, delay=1.3, outputs=["v(xcdr.early)"],
                    step=-STEP)
    found = latency.response(quiet, run, vdd, 4.7e-9, decision="early")
    assert found["latency_clocks"] == pytest.approx(1.30, abs=0.02)
    assert found["step_clocks"] == pytest.approx(-STEP, rel=0.01)
    # an early decision that speeds the ring up is the wrong way
    faster = write_run(tmp_path / "faster.txt", vdd, delay=1.3, outputs=["v(xcdr.early)"])
    with pytest.raises(latency.LatencyError, match="wrong way"):
        latency.response(quiet, faster, vdd, 4.7e-9, decision="early")
    late = write_run(tmp_path / "late.txt", vdd, delay=1.3, outputs=["v(xcdr.late)"])
    with pytest.raises(latency.LatencyError, match="one early decision"):
        latency.response(quiet, late, vdd, 4.7e-9, decision="early")


def test_early_inputs_make_one_early_triplet():
    steps = latency.step_times(T0, CLOCK, decision="early")
    delay = latency.CLOCK_TO_INPUT_S
    assert steps["e0"] == pytest.approx(T0 + 5 * CLOCK / 4 + delay)
    assert steps["d1"] == pytest.approx(T0 + CLOCK / 2 + delay)
    with pytest.raises(ValueError):
        latency.step_times(T0, CLOCK, decision="both")


def test_step_asymmetry_known_answers_and_signs():
    assert latency.asymmetry_pct(0.0105, -0.0095) == pytest.approx(10.0)
    assert latency.asymmetry_pct(0.0095, -0.0105) == pytest.approx(10.0)
    assert latency.asymmetry_pct(0.01, -0.01) == pytest.approx(0.0)
    # a factor of two between the steps reads 66.7 %, not a few percent
    assert latency.asymmetry_pct(0.02, -0.01) == pytest.approx(200 / 3)
    with pytest.raises(latency.LatencyError):
        latency.asymmetry_pct(-0.01, 0.01)
    with pytest.raises(latency.LatencyError):
        latency.asymmetry_pct(0.01, float("nan"))
