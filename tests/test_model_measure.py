import threading
import time

import pytest

from rxlane.model import blocks, channel, loop

MHZ = 1e6


class FakeRing:
    """Ring frequencies and pump currents of a made-up lane, with every call recorded."""

    def __init__(self, stopped=None, delay=0.002):
        self.calls = []
        self.lock = threading.Lock()
        self.running = 0
        self.most = 0
        self.stopped = stopped
        self.delay = delay

    @staticmethod
    def frequency(point):
        pump = {"idle": 1.0, "late": 1.007, "early": 0.993}[point.get("pump", "idle")]
        return (900 * MHZ * 0.97 ** point["band"] * (1 + 0.0027 * (point["dac"] - 32))
                * (1 + 0.034 * (point.get("v_int", 0.9) - 0.9)) * pump)

    def __call__(self, header, netlist, workdir, vdd, points, run, pump=False,
                 deck_name="ring.sp"):
        with self.lock:
            self.calls.append((tuple((point["band"], point["dac"]) for point in points),
                               run["tstop_ns"], pump))
            self.running += 1
            self.most = max(self.most, self.running)
        time.sleep(self.delay)
        with self.lock:
            self.running -= 1
        currents = {"idle": (0.0, 0.0), "late": (4e-6, 5e-6), "early": (-4e-6, -5e-6)}
        found = []
        for point in points:
            stopped = self.stopped and (point["band"], point["dac"]) == self.stopped
            ictl, vint = currents[point.get("pump", "idle")]
            found.append({"freq": None if stopped else self.frequency(point), "phase": 90.0,
                          "supply": 1e-3, "pump_ictl": ictl, "pump_vint": vint})
        return found


@pytest.fixture
def fake(monkeypatch):
    ring = FakeRing()
    monkeypatch.setattr(blocks, "ring_points", ring)
    monkeypatch.setattr(blocks, "run_slicer", lambda *args: {
        "clk_to_q_s": 200e-12, "sensitivity_v": 1e-3, "offset_sigma_v": 5e-3,
        "kickback_v": 3e-3})
    monkeypatch.setattr(blocks, "run_integrator", lambda *args: 3.9e-12)
    monkeypatch.setattr(blocks, "run_latency", lambda *args: 1.2)
    return ring


def refine_at(table):
    band, dac = loop.acquire_codes(table)
    return band, [code for code in range(dac - 1, dac + 3) if 0 <= code <= 63]


def test_measure_simulates_the_search_path_and_the_kept_row(fake, tmp_path):
    params = blocks.measure("header", "netlist", tmp_path, 1.8, "tt", refine_at=refine_at)
    ring = params["ring"]
    # 900 MHz x 0.97^band at dac 32 passes 625 MHz between bands 11 and 12
    assert ring["measured_mids"] == [0, 8, 10, 11, 12, 15]
    assert ring["measured_rows"] == [0, 11]
    assert ring["gains_code"]["band"] == 12
    for dac, value in zip(blocks.DAC_POINTS, ring["bands"]["11"]):
        assert value == pytest.approx(FakeRing.frequency({"band": 11, "dac": dac}))
    band, dac = loop.acquire_codes({"ring": {key: value for key, value in ring.items()
                                             if key != "refined"}})
    assert ring["refined"]["band"] == band == 11
    assert sorted(ring["refined"]["dac"]) == [str(code) for code in range(dac - 1, dac + 3)]
    assert params["integrator"]["c_int_f"] == 3.9e-12
    assert params["integrator"]["vref_mid_v"] == 0.9
    assert ring["k_int_per_v"] == pytest.approx(0.034, rel=1e-9)
    assert ring["prop_step"] == pytest.approx(0.007, rel=1e-9)

    table_points = [point for points, stop, pump in fake.calls
                    if stop == blocks.TABLE_RUN["tstop_ns"] for point in points]
    assert len(table_points) == len(set(table_points)) == 6 + 2 * 4
    assert fake.most <= blocks.WORKERS


def test_stopped_ring_fails_and_leaves_no_thread(fake, tmp_path):
    fake.stopped = (11, 48)
    before = threading.active_count()
    with pytest.raises(ValueError, match="ring stopped"):
        blocks.measure("header", "netlist", tmp_path, 1.8, "tt", refine_at=refine_at)
    assert threading.active_count() == before


def test_refine_at_another_band_fails(fake, tmp_path):
    with pytest.raises(ValueError, match="band"):
        blocks.measure("header", "netlist", tmp_path, 1.8, "tt",
                       refine_at=lambda table: (3, [30]))


def test_runner_takes_urgent_jobs_first_and_keeps_the_reserve():
    order, lock = [], threading.Lock()
    running = {"below": 0, "most": 0}

    def job(name, urgency):
        with lock:
            order.append(name)
            if urgency != blocks.URGENT:
                running["below"] += 1
                running["most"] = max(running["most"], running["below"])
        time.sleep(0.02)
        with lock:
            if urgency != blocks.URGENT:
                running["below"] -= 1
        return name

    with blocks.Runner(workers=3, reserve=1) as runner:
        jobs = [runner.submit(urgency, job, name, urgency) for name, urgency in
                [("late1", blocks.LATER), ("late2", blocks.LATER), ("late3", blocks.LATER),
                 ("soon", blocks.SOON), ("urgent", blocks.URGENT)]]
        runner.start()
        assert [future.result() for future in jobs] == ["late1", "late2", "late3", "soon",
                                                        "urgent"]
    assert order[0] == "urgent"
    assert order.index("soon") < order.index("late1")
    assert running["most"] <= 2


def test_runner_passes_a_failure_on_and_cancels_the_rest():
    def fail():
        raise RuntimeError("ngspice exited 1")

    with pytest.raises(RuntimeError, match="exited"):
        with blocks.Runner(workers=1, reserve=0) as runner:
            first = runner.submit(blocks.URGENT, fail)
            rest = runner.submit(blocks.LATER, time.sleep, 0.01)
            runner.start()
            first.result()
    assert rest.cancelled() or rest.done()
    with pytest.raises(RuntimeError, match="closed"):
        runner.submit(blocks.URGENT, time.sleep, 0)


def fake_group(header, netlist, workdir, vdd, vref_ir, ibias, codes):
    return {str(code): {drive: [float(code)] * 16 for drive in channel.DRIVERS}
            for code in codes}


def test_pulse_groups_come_back_in_code_order(monkeypatch, tmp_path):
    monkeypatch.setattr(channel, "group_pulses", fake_group)
    alone = channel.measure_pulses("header", "netlist", tmp_path, 1.8)
    with blocks.Runner() as runner:
        runner.start()
        beside = channel.measure_pulses("header", "netlist", tmp_path, 1.8,
                                        submit=lambda *job: runner.submit(blocks.SOON, *job))
    assert alone == beside
    assert list(alone["codes"]) == [str(code) for code in channel.CODES]
    assert alone["codes"]["5"]["left"][0] == 5.0
    channel.check_pulses(alone)


def test_a_failed_pulse_group_fails_the_pulses(monkeypatch, tmp_path):
    def group(*args):
        if 4 in args[-1]:
            raise RuntimeError("ngspice exited 1")
        return fake_group(*args)

    monkeypatch.setattr(channel, "group_pulses", group)
    with pytest.raises(RuntimeError):
        with blocks.Runner() as runner:
            runner.start()
            channel.measure_pulses("header", "netlist", tmp_path, 1.8,
                                   submit=lambda *job: runner.submit(blocks.SOON, *job))
