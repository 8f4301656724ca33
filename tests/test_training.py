import ctypes
import itertools

import pytest

from rxlane import training

STATE_IDLE, STATE_START, STATE_TRACK, STATE_RELOCK, STATE_HOLD, STATE_ERROR = 0, 1, 6, 7, 8, 9
LOCKED = 0x100
BITS_PER_READ = 160


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    path = tmp_path_factory.mktemp("lib") / "libtrain.so"
    return training.load(training.build(path))


class ScriptedLane:
    """Register answers of a lane whose codes pass or fail as scripted.

    errors[code] is the error count over the count, or None for a relock time-out.
    """

    def __init__(self, errors, busy_reads=3):
        self.errors = list(errors)
        self.busy_reads = busy_reads
        self.state = STATE_IDLE
        self.busy = 0
        self.after = STATE_TRACK
        self.ctle = 4
        self.bits = 0
        self.counting = False
        self.writes = []
        self.reads = 0

    def write(self, addr, data):
        self.writes.append((addr, data))
        if addr == 0 and data & 1:
            self.state, self.busy, self.after = STATE_START, self.busy_reads, STATE_TRACK
        elif addr == 0 and data & 2:
            failed = self.errors[self.ctle] is None
            self.state, self.busy = STATE_RELOCK, self.busy_reads
            self.after = STATE_HOLD if failed else STATE_TRACK
        elif addr == 0 and data & 4:
            self.bits = 0
            self.counting = True
        elif addr == 2:
            self.ctle = data & 7

    def status(self):
        if self.busy:
            self.busy -= 1
            if not self.busy:
                self.state = self.after
            else:
                return self.state | 0x400
        result = {STATE_TRACK: 1, STATE_HOLD: 5}.get(self.state, 0)
        locked = LOCKED if self.state == STATE_TRACK else 0
        failed = 0x2000 if self.state == STATE_HOLD else 0
        return self.state | result << 4 | locked | failed

    def read(self, addr):
        self.reads += 1
        if addr == 1:
            return self.status()
        if addr == 2:
            return self.ctle
        if addr == 8:
            if self.counting:
                self.bits = min(0xFFFF, self.bits + BITS_PER_READ)
            return self.bits
        if addr == 7:
            return min(self.errors[self.ctle] or 0, self.bits)
        return {3: 5, 4: 31, 5: 30}.get(addr, 0)


def ctle_writes(lane):
    return [data for addr, data in lane.writes if addr == 2]


# passing-range choice
@pytest.mark.parametrize("passing, code, span", [
    ([1] * 8, 3, (0, 7)),
    ([0, 0, 1, 1, 1, 1, 1, 0], 4, (2, 6)),
    ([1, 1, 0, 1, 1, 1, 0, 0], 4, (3, 5)),
    ([0, 0, 1, 1, 1, 0, 1, 1], 3, (2, 4)),
    ([1, 1, 1, 0, 0, 1, 1, 0], 1, (0, 2)),
    ([0, 1, 1, 1, 0, 1, 1, 1], 2, (1, 3)),
    ([0, 0, 0, 0, 0, 0, 0, 1], 7, (7, 7)),
    ([1, 0, 0, 0, 0, 0, 0, 0], 0, (0, 0)),
])
def test_pick_takes_middle_of_longest_run(library, passing, code, span):
    assert training.pick(passing, library) == (code, span)


def test_pick_longest_run_in_both_orders(library):
    assert training.pick([1, 1, 0, 1, 1, 1, 1, 0], library) == (4, (3, 6))
    assert training.pick([0, 1, 1, 1, 1, 0, 1, 1], library) == (2, (1, 4))


def test_pick_empty_range(library):
    assert training.pick([0] * 8, library) == (None, None)


def test_pick_garbled_flags(library):
    with pytest.raises(ValueError):
        training.pick([1] * 7, library)
    with pytest.raises(ValueError):
        training.pick([1, 2, 1, 1, 1, 1, 1, 1], library)


# C library
def test_library_builds_with_werror(tmp_path):
    output = training.build(tmp_path / "libtrain.so")
    assert output.exists()
    assert {"-Werror", "-Wall", "-Wextra", "-std=c11"} <= set(training.CFLAGS)
    assert not any(flag.startswith("-march") for flag in training.CFLAGS)


def test_warning_fails_the_build(tmp_path):
    source = tmp_path / "train.c"
    text = training.SOURCE.read_text().replace(
        "int train(train_result *out)\n{\n", "int train(train_result *out)\n{\n    int spare;\n")
    source.write_text(text)
    (tmp_path / "lane_io.h").write_text(training.HEADERS[0].read_text())
    (tmp_path / "train.h").write_text(training.HEADERS[1].read_text())
    with pytest.raises(training.TrainingError, match="unused"):
        training.build(tmp_path / "libtrain.so", source)


def test_scripted_sweep(library):
    lane = ScriptedLane([5, None, 0, 0, 0, 0, 0, 12])
    result = training.run(lane, library)
    assert result["status"] == "ok"
    assert result["ctle"] == 4 and result["range"] == (2, 6)
    assert ctle_writes(lane) == [4, 0, 1, 2, 3, 4, 5, 6, 7, 4]
    first = result["per_code"]
    assert [entry["locked"] for entry in first] == [True, False] + [True] * 6
    assert first[0]["errors"] == 5 and first[7]["errors"] == 12
    assert all(entry["bits"] >= 32768 for entry in first if entry["locked"])
    assert (result["band"], result["dac"], result["acq_dac"]) == (5, 31, 30)


def test_scripted_sweep_other_order(library):
    lane = ScriptedLane([0, 0, 0, 0, 0, None, 3, 1])
    result = training.run(lane, library)
    assert result["status"] == "ok"
    assert result["ctle"] == 2 and result["range"] == (0, 4)


def test_failed_relock_in_the_middle_keeps_sweeping(library):
    lane = ScriptedLane([0, 0, 0, None, 0, 0, 0, 0])
    result = training.run(lane, library)
    assert result["status"] == "ok"
    assert result["range"] == (4, 7) and result["ctle"] == 5
    assert [entry["locked"] for entry in result["per_code"]] == [True] * 3 + [False] + [True] * 4


def test_empty_range_leaves_reset_code(library):
    lane = ScriptedLane([1, None, 2, 3, 400, 5, None, 7])
    result = training.run(lane, library)
    assert result["status"] == "no_range"
    assert result["ctle"] == 4 and result["range"] is None
    assert ctle_writes(lane)[-1] == 4


# garbled and missing input
class Garble(ScriptedLane):
    def __init__(self, change):
        super().__init__([0] * 8)
        self.change = change

    def read(self, addr):
        return self.change(addr, super().read(addr))


@pytest.mark.parametrize("change, status", [
    (lambda addr, value: 0xFFFF if addr == 1 else value, "garbled"),
    (lambda addr, value: (value & ~0xF) | 12 if addr == 1 else value, "garbled"),
    (lambda addr, value: 3 if addr == 2 else value, "garbled"),
    (lambda addr, value: 40000 if addr == 7 else value, "garbled"),
    (lambda addr, value: 0xFFFF if addr == 8 else value, "clear_ignored"),
    (lambda addr, value: 0 if addr == 8 else value, "timeout"),
    (lambda addr, value: STATE_IDLE if addr == 1 else value, "ignored"),
    (lambda addr, value: STATE_START | 0x400 if addr == 1 else value, "timeout"),
    (lambda addr, value: STATE_ERROR | 3 << 4 | 0x200 if addr == 1 else value, "lane_error"),
])
def test_garbled_registers_fail(library, change, status):
    result = training.run(Garble(change), library)
    assert result["status"] == status
    assert result["range"] is None


def test_bits_going_backwards_is_garbled(library):
    counter = itertools.count()

    def change(addr, value):
        if addr == 8 and value > 1000:
            return 1000 - next(counter) % 2 * 10
        return value

    assert training.run(Garble(change), library)["status"] == "garbled"


def test_lane_error_reports_its_result(library):
    lane = Garble(lambda addr, value: STATE_ERROR | 2 << 4 | 0x200 if addr == 1 else value)
    result = training.run(lane, library)
    assert result["status"] == "lane_error" and result["lane_result"] == 2


def test_callback_exception_is_raised(library):
    class Broken(ScriptedLane):
        def read(self, addr):
            if self.reads > 20:
                raise OSError("bus gone")
            return super().read(addr)

    lane = Broken([0] * 8)
    with pytest.raises(OSError, match="bus gone"):
        training.run(lane, library)
    assert lane.reads < 30


def test_out_of_range_read_fails(library):
    lane = Garble(lambda addr, value: -1 if addr == 3 else value)
    with pytest.raises(training.TrainingError):
        training.run(lane, library)


def test_status_names_match_the_library(library):
    names = [library.train_status_name(code).decode() for code in range(-1, 10)]
    assert names == ["unknown"] + training.STATUS_NAMES + ["unknown"]


def test_train_without_io(library):
    result = training.TrainResult()
    assert library.train(ctypes.byref(result)) == training.STATUS_NAMES.index("no_io")
