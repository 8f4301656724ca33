import numpy as np
import pytest

from rxlane import training
from rxlane.model import logic
from rxlane.prbs import prbs7

PERIOD = prbs7(127 * 8, 0x7F)


class IdealLane:
    """LaneModel stand-in: a ring from a formula and a PRBS7 that arrives only when the
    CDR runs at a code whose eye is open."""

    def __init__(self, closed=(), best_band=5, best_dac=30.3, step=0.0027, seed=1):
        self.closed = set(closed)
        self.best_band = best_band
        self.best_dac = best_dac
        self.step = step
        self.random = np.random.default_rng(seed)
        self.position = 0
        self.band = self.dac = self.ctle = 0
        self.cdr_en = self.int_hold = self.lane_rst_n = 0
        self.win_hi = self.win_lo = False
        self.v_int = 0.9
        self.pairings = {}
        self.used = {}

    def set_codes(self, band, dac, ctle):
        self.band, self.dac, self.ctle = band, dac, ctle

    def set_control(self, cdr_en, int_hold, lane_rst_n):
        self.cdr_en, self.int_hold, self.lane_rst_n = cdr_en, int_hold, lane_rst_n

    def frequency(self):
        return 625e6 * (1 + 0.05 * (self.best_band - self.band)) \
            * (1 + self.step * (self.dac - self.best_dac))

    def word(self):
        if not self.lane_rst_n:
            return 0, None
        if self.cdr_en:
            self.used.setdefault(self.ctle, self.pairings.get(self.ctle))
        if self.cdr_en and self.ctle not in self.closed:
            bits = PERIOD[self.position:self.position + 8]
            self.position = (self.position + 8) % 127
        else:
            bits = self.random.integers(0, 2, 8)
        return int(np.dot(bits, 1 << np.arange(8))), 4 / self.frequency()


def pairing_of(code):
    return {"left_lag": code, "left_offset_ui": 0.0, "right_lag": code, "right_offset_ui": 0.0}


def train(lane):
    pairings = {str(code): pairing_of(code) for code in range(8)}
    return training.train_model(lane, pairings)


def test_checker_table_counts_prbs_and_flips():
    errors, tail, history = logic.checker_table()
    state = 0x7F
    for byte in [0x40, 0x30]:
        assert errors[state][byte] == 0 and tail[state][byte] == 8
        state = history[state][byte]
    assert (errors[0x7F][0xC0], tail[0x7F][0xC0]) == (1, 0)
    assert (errors[0x7F][0x41], tail[0x7F][0x41]) == (3, 0)
    bus = logic.LaneLogic(IdealLane())
    words = [int(np.dot(PERIOD[8 * k:8 * k + 8], 1 << np.arange(8))) for k in range(127)]
    for word in words:
        bus._check(word)
    assert bus.good_run >= 300 and bus.errors <= 7
    clean = bus.errors
    bus._check(words[0] ^ 0x10)
    # a self-synchronising checker counts one flip three times
    assert bus.errors - clean == 1
    for word in words[1:4]:
        bus._check(word)
    assert bus.errors - clean == 3


def test_acquisition_finds_the_nearest_code():
    lane = IdealLane(best_dac=30.3)
    bus = logic.LaneLogic(lane)
    bus.write(logic.CONTROL, logic.START | logic.CENTRE_EN)
    for _ in range(2000):
        if bus.state in (logic.TRACK, logic.ERROR):
            break
        bus.read(logic.STATUS)
    assert bus.state == logic.TRACK and bus.result == logic.LOCKED
    assert (bus.band, bus.acq_dac) == (5, 30)
    assert abs(bus.freq_count - 640) <= 1
    assert 50e-6 < bus.time_s < 70e-6

    lane = IdealLane(best_dac=31.0)
    bus = logic.LaneLogic(lane)
    bus.write(logic.CONTROL, logic.START | logic.CENTRE_EN)
    bus.run(2000)
    assert bus.acq_dac == 31


def start_and_wait(bus, polls=2000):
    bus.write(logic.CONTROL, logic.START | logic.CENTRE_EN)
    for _ in range(polls):
        if bus.state in (logic.TRACK, logic.ERROR):
            break
        bus.read(logic.STATUS)


def mid_count(lane, band):
    """clk_word cycles in the acquisition's gate at this band and dac 32."""
    saved = lane.band, lane.dac
    lane.band, lane.dac = band, 32
    count = lane.frequency() / 4 * logic.GATE_CLOCKS * logic.REF_PERIOD_S
    lane.band, lane.dac = saved
    return count


@pytest.mark.parametrize("position", range(8))
def test_acquisition_keeps_the_nearer_band_across_a_boundary(position):
    # the target lies between band 5 and band 6 at dac 32, at eight positions
    lane = IdealLane(best_band=5 + (position + 0.5) / 8, best_dac=32.0)
    away_faster = mid_count(lane, 5) - 640
    away_slower = 640 - mid_count(lane, 6)
    assert away_faster > 0 and away_slower > 0
    nearer = 5 if away_faster <= away_slower else 6
    bus = logic.LaneLogic(lane)
    start_and_wait(bus)
    assert bus.state == logic.TRACK and bus.result == logic.LOCKED
    assert bus.band == nearer or abs(away_faster - away_slower) < 2
    assert abs(bus.freq_count - 640) <= 2


def test_acquisition_counts_band_0_when_every_band_reads_slow():
    lane = IdealLane(best_band=-0.3)
    assert mid_count(lane, 0) < 640
    bus = logic.LaneLogic(lane)
    start_and_wait(bus)
    assert bus.state == logic.TRACK and bus.band == 0
    assert abs(bus.freq_count - 640) <= 2
    # one count more than the twelve of a search that found a fast band
    reference = logic.LaneLogic(IdealLane())
    start_and_wait(reference)
    measure = logic.MEASURE_SETTLE_CLOCKS + logic.GATE_CLOCKS + logic.HANDSHAKE_CLOCKS
    assert bus.time_s - reference.time_s == pytest.approx(measure * logic.REF_PERIOD_S,
                                                          abs=8 * logic.REF_PERIOD_S)


@pytest.mark.parametrize("end", ["high", "low"])
def test_dac_at_its_end_flags_and_searches_the_band_again(end):
    lane = IdealLane(best_dac=30.3)
    bus = logic.LaneLogic(lane)
    start_and_wait(bus)
    assert bus.state == logic.TRACK and bus.band == 5
    assert not bus.register(logic.STATUS) & 0x4000

    # the window stays on one side, so the centring loop walks the DAC to its end
    if end == "high":
        lane.win_hi = True
    else:
        lane.win_lo = True
    codes = set()
    for _ in range(4000):
        bus.run(4)
        codes.add(bus.dac)
        if bus.state != logic.TRACK:
            break
    assert (63 if end == "high" else 0) in codes
    status = bus.register(logic.STATUS)
    assert status & 0x4000 and status & 0xF == logic.STATE_START and status & 0x400
    assert (bus.band, bus.dac, bus.cdr_en, bus.int_hold) == (8, 32, 0, 1)

    # the ring has drifted a band's worth: the new search keeps the next band over
    lane.win_hi = lane.win_lo = False
    lane.best_band = 4 if end == "high" else 6
    for _ in range(2000):
        if bus.state in (logic.TRACK, logic.ERROR):
            break
        bus.read(logic.STATUS)
    status = bus.register(logic.STATUS)
    assert bus.state == logic.TRACK and bus.result == logic.LOCKED
    assert status & 0x4000
    assert bus.band == lane.best_band and bus.acq_dac == 30
    # START clears the flag
    start_and_wait(bus)
    assert not bus.register(logic.STATUS) & 0x4000


def test_acquisition_out_of_range_ends_in_error():
    lane = IdealLane(best_band=20)
    bus = logic.LaneLogic(lane)
    bus.write(logic.CONTROL, logic.START | logic.CENTRE_EN)
    bus.run(2000)
    assert (bus.state, bus.result) == (logic.ERROR, logic.ACQ_FAILED)
    assert bus.register(logic.STATUS) & 0x200


def test_training_on_ideal_lane_takes_the_middle():
    lane = IdealLane(closed={0, 1})
    result = train(lane)
    assert result["status"] == "ok"
    assert result["range"] == (2, 7) and result["ctle"] == 4
    assert [entry["locked"] for entry in result["per_code"]] == [False] * 2 + [True] * 6
    assert all(entry["errors"] == 0 for entry in result["per_code"][2:])
    assert (result["band"], result["acq_dac"]) == (5, 30)
    assert all(lane.used[code] == pairing_of(code) for code in range(8))
    assert result["pairing"] == pairing_of(4)
    assert result["v_int"] == pytest.approx(0.9)
    assert all(entry["v_int"] == pytest.approx(0.9) for entry in result["per_code"][2:])


def test_training_closed_middle_code_is_counted_against_one_acquisition():
    lane = IdealLane(closed={5})
    result = train(lane)
    assert result["status"] == "ok"
    assert result["range"] == (0, 4) and result["ctle"] == 2
    assert result["acq_dac"] == 30 and result["dac"] == 30
    assert result["per_code"][6]["locked"] and result["per_code"][6]["errors"] == 0


def test_training_with_every_code_closed_fails_at_lock():
    result = train(IdealLane(closed=set(range(8))))
    assert result["status"] == "lane_error"
    assert result["lane_result"] == logic.LOCK_TIMEOUT
    assert result["ctle"] == 4


def test_training_with_no_passing_code_leaves_four():
    lane = IdealLane(closed={0, 1, 2, 3, 5, 6, 7})
    original = lane.word

    def noisy():
        byte, period = original()
        if lane.ctle == 4 and bus.state == logic.TRACK and lane.random.random() < 0.01:
            byte ^= 1
        return byte, period

    lane.word = noisy
    bus = logic.LaneLogic(lane)
    result = training.run(bus)
    assert result["status"] == "no_range"
    assert result["ctle"] == 4 and result["per_code"][4]["errors"] > 0


def test_bad_bus_write_raises():
    bus = logic.LaneLogic(IdealLane())
    with pytest.raises(ValueError):
        bus.write(40, 1)
    with pytest.raises(ValueError):
        bus.write(2, 0x10000)
