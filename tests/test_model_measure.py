import threading
import time
from pathlib import Path

import pytest

from rxlane.model import blocks, channel, lane, loop

MHZ = 1e6


class FakeRing:
    """Ring frequencies and pump currents of a made-up lane, with every deck recorded."""

    def __init__(self, stopped=None, delay=0.002, scale=1.0):
        self.calls = []
        self.scale = scale
        self.lock = threading.Lock()
        self.running = 0
        self.most = 0
        self.stopped = stopped
        self.delay = delay

    @staticmethod
    def frequency(point, temp=27.0, run=blocks.TABLE_RUN, pump=False):
        """The ring slows 0.1 % a degree at dac 0 and 0.05 % at dac 63, and a pump deck reads
        0.001 % faster for every ns it runs."""
        state = {"idle": 1.0, "late": 1.007, "early": 0.993}[point.get("pump", "idle")]
        heat = 1 - (0.001 - 0.0005 * point["dac"] / 63) * (temp - 27.0)
        step = 1 + 1e-5 * run["tstop_ns"] if pump else 1.0
        return (900 * MHZ * 0.97 ** point["band"] * (1 + 0.0027 * (point["dac"] - 32))
                * (1 + 0.034 * (point.get("v_int", 0.9) - 0.9)) * state * heat * step)

    def __call__(self, header, netlist, workdir, vdd, points, run, pump=False,
                 deck_name="ring.sp"):
        own = blocks.header_temp_c(Path(header).read_text())
        with self.lock:
            self.calls.append({"points": tuple((point["band"], point["dac"], point.get("temp"))
                                               for point in points),
                               "stop": run["tstop_ns"], "pump": pump,
                               "states": tuple(point.get("pump", "idle") for point in points)})
            self.running += 1
            self.most = max(self.most, self.running)
        time.sleep(self.delay)
        with self.lock:
            self.running -= 1

        def result(point, run):
            stopped = self.stopped and (point["band"], point["dac"]) == self.stopped
            ictl, vint = {"idle": (0.0, 0.0), "late": (4e-6, 5e-6),
                          "early": (-4e-6, -5e-6)}[point.get("pump", "idle")]
            return {"freq": None if stopped else
                    self.scale * self.frequency(point, point.get("temp", own), run, pump),
                    "phase": 90.0, "supply": 1e-3, "pump_ictl": ictl, "pump_vint": vint}

        return [result(point, run) for point in points]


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


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt_27C_1v80\n.option seed=1\n.temp 27\n.param vdd=1.8\n")
    return path


def refine_at(table):
    band, dac = loop.acquire_codes(table)
    return band, [code for code in range(dac - 1, dac + 3) if 0 <= code <= 63]


def table_points(calls):
    return [point for call in calls if call["stop"] == blocks.TABLE_RUN["tstop_ns"]
            for point in call["points"]]


def test_measure_simulates_the_search_path_and_the_kept_row(fake, tmp_path, header):
    params = blocks.measure(header, "netlist", tmp_path, 1.8, "tt", refine_at=refine_at)
    ring = params["ring"]
    # 900 MHz x 0.97^band at dac 32 passes 625 MHz between bands 11 (count 659) and 12
    # (count 639), and the nearer band 12 is kept
    assert ring["measured_mids"] == [0, 8, 10, 11, 12, 15]
    assert ring["measured_rows"] == [0, 12]
    assert ring["gains_code"]["band"] == 12
    for dac, value in zip(blocks.DAC_POINTS, ring["bands"]["12"]):
        assert value == pytest.approx(FakeRing.frequency({"band": 12, "dac": dac}))
    band, dac = loop.acquire_codes({"ring": {key: value for key, value in ring.items()
                                             if key != "refined"}})
    assert ring["refined"]["band"] == band == 12
    assert sorted(ring["refined"]["dac"]) == [str(code) for code in range(dac - 1, dac + 3)]
    assert params["integrator"]["c_int_f"] == 3.9e-12
    assert params["integrator"]["vref_mid_v"] == 0.9
    assert ring["k_int_per_v"] == pytest.approx(0.034, rel=1e-9)
    assert ring["prop_step"] == pytest.approx(0.007, rel=1e-9)

    points = table_points(fake.calls)
    assert len(points) == len(set(points)) == 6 + 2 * 4 + 2 * 3
    assert fake.most <= blocks.WORKERS
    # four search decks, band 0 and 15, the kept row, temperatures, gains, two refined
    assert len(fake.calls) == 10

    # the gains in one deck, the refined codes in two
    gains = [call for call in fake.calls if call["stop"] == blocks.GAINS_RUN["tstop_ns"]]
    assert [call["states"] for call in gains] == [("idle", "idle", "idle", "late", "early")]
    refined = [call for call in fake.calls if call["stop"] == blocks.REFINE_RUN["tstop_ns"]]
    assert sorted(code for call in refined for _, code, _ in call["points"]) == \
        list(range(dac - 1, dac + 3))

    # the kept band at dac 0, 32 and 63 at -40, 27 and 110 C
    temperature = ring["temperature"]
    assert temperature["band"] == 12 and temperature["own_temp_c"] == 27.0
    assert temperature["temps_c"] == [-40.0, 27.0, 110.0]
    assert temperature["dac_points"] == [0, 32, 63]
    for temp, row in zip(temperature["temps_c"], temperature["hz"]):
        assert row == pytest.approx([FakeRing.frequency({"band": 12, "dac": dac}, temp)
                                     for dac in (0, 32, 63)])
    # 0.1 % a degree at dac 0: 6.7 % faster at -40 C, 8.3 % slower at 110 C
    assert lane.temperature_ratio(params, 0, -40.0) == pytest.approx(1.067)
    assert lane.temperature_ratio(params, 0, 110.0) == pytest.approx(0.917)
    assert lane.temperature_ratio(params, 63, 110.0) == pytest.approx(0.9585)
    assert lane.temperature_ratio(params, 0, 27.0) == 1.0


@pytest.mark.parametrize("scale, band, mids", [(0.7, 0, [0, 1, 2, 4, 8, 15]),
                                               (1.096, 15, [0, 8, 12, 14, 15])])
def test_a_kept_band_at_an_end_of_the_table(fake, tmp_path, header, scale, band, mids):
    fake.scale = scale
    params = blocks.measure(header, "netlist", tmp_path, 1.8, "tt", refine_at=refine_at)
    ring = params["ring"]
    assert ring["refined"]["band"] == band
    assert ring["measured_mids"] == mids
    assert ring["measured_rows"] == sorted({0, band})
    for dac, value in zip(blocks.DAC_POINTS, ring["bands"][str(band)]):
        assert value == pytest.approx(scale * FakeRing.frequency({"band": band, "dac": dac}))
    points = table_points(fake.calls)
    assert len(points) == len(set(points)) == len(mids) + 4 * len({0, band}) + 2 * 3


def test_a_corner_at_an_end_of_the_range_simulates_only_the_other(fake, tmp_path, header):
    header.write_text(header.read_text().replace(".temp 27", ".temp -40"))
    params = blocks.measure(header, "netlist", tmp_path, 1.8, "ff", refine_at=refine_at)
    temperature = params["ring"]["temperature"]
    assert temperature["temps_c"] == [-40.0, 110.0] and temperature["own_temp_c"] == -40.0
    temps = [temp for call in fake.calls for *_, temp in call["points"]]
    assert temps.count(110.0) == 3 and temps.count(-40.0) == 0
    # the corner's own row is taken at -40 C (6.7 % above 27 C at dac 0), 110 C is 8.3 % below
    assert lane.temperature_ratio(params, 0, 110.0) == pytest.approx(0.917 / 1.067)


def test_a_header_without_one_temperature_fails(fake, tmp_path, header):
    for text in ("* no temperature\n", ".temp 27\n.temp 110\n", ".temp hot\n"):
        header.write_text(text)
        with pytest.raises(ValueError, match="temp"):
            blocks.measure(header, "netlist", tmp_path, 1.8, "tt", refine_at=refine_at)


def test_stopped_ring_fails_and_leaves_no_thread(fake, tmp_path, header):
    fake.stopped = (12, 48)
    before = threading.active_count()
    with pytest.raises(ValueError, match="ring stopped"):
        blocks.measure(header, "netlist", tmp_path, 1.8, "tt", refine_at=refine_at)
    assert threading.active_count() == before


def test_refine_at_another_band_fails(fake, tmp_path, header):
    with pytest.raises(ValueError, match="band"):
        blocks.measure(header, "netlist", tmp_path, 1.8, "tt",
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


def test_a_long_urgent_run_leaves_a_thread_for_the_next_urgent_one():
    started, gate = [], threading.Event()

    def job(name, hold):
        started.append(name)
        if hold:
            gate.wait(5)
        return name

    with blocks.Runner(workers=3, reserve=1) as runner:
        held = [runner.submit(blocks.URGENT, job, "long", True)]
        held += [runner.submit(blocks.LATER, job, f"later{index}", True) for index in range(3)]
        runner.start()
        time.sleep(0.05)
        assert sorted(started) == ["later0", "long"]
        try:
            assert runner.submit(blocks.URGENT, job, "next", False).result(timeout=1) == "next"
        finally:
            gate.set()
        assert [future.result() for future in held] == ["long", "later0", "later1", "later2"]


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
