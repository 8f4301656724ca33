"""Behavioural register block and sequencer of the lane logic, on top of LaneModel."""

import numpy as np

REF_PERIOD_S = 32e-9
ACCESS_CLOCKS = 4
WIN_CLOCKS = 4

# registers
CONTROL, STATUS, CTLE, BAND, DAC, ACQ_DAC, FREQ_COUNT, ERRORS, BITS, STEPS = range(10)
START, RELOCK, CLEAR, CENTRE_EN = 1, 2, 4, 8

# states
IDLE, STATE_START, ACQ_BAND, ACQ_DAC_SEARCH, ACQ_FINAL, LOCK_WAIT, TRACK, STATE_RELOCK, \
    HOLD, ERROR = range(10)

# results
NONE, LOCKED, ACQ_FAILED, LOCK_TIMEOUT, NO_CLOCK, RELOCK_TIMEOUT = range(6)

# sequencer timing in ref_clk periods
RESET_CLOCKS = 8
SETTLE_CLOCKS = 32
GATE_CLOCKS = 128
# The RTL opens its first gate 38 periods after releasing the lane and measures every 138
# periods; the count is exact only to one cycle, so the gate must open at the same ring phase
# as on the RTL or a near tie can pick another DAC code.
MEASURE_SETTLE_CLOCKS = 6
HANDSHAKE_CLOCKS = 4
PRESET_CLOCKS = 32
LOCK_TIMEOUT_CLOCKS = 1250
LOCK_BITS = 1024
TARGET_COUNT = 640
COUNT_TOLERANCE = 2
CENTRE_PERIODS = 4
SATURATE = 0xFFFF


def _checker_table():
    """Self-synchronising PRBS7 check of one byte from every history.

    The history holds the last 7 received bits, bit 0 newest, and each bit is predicted
    as b[n-6] ^ b[n-7]. The table gives errors, error-free bits at the end of the byte
    and the new history.
    """
    errors = np.zeros((128, 256), dtype=np.int64)
    tail = np.zeros((128, 256), dtype=np.int64)
    history = np.zeros((128, 256), dtype=np.int64)
    for start in range(128):
        for byte in range(256):
            state = start
            wrong = 0
            good = 0
            for bit in range(8):
                value = (byte >> bit) & 1
                if value != (((state >> 5) ^ (state >> 6)) & 1):
                    wrong += 1
                    good = 0
                else:
                    good += 1
                state = ((state << 1) | value) & 0x7F
            errors[start, byte] = wrong
            tail[start, byte] = good
            history[start, byte] = state
    return errors.tolist(), tail.tolist(), history.tolist()


_TABLE = None


def checker_table():
    global _TABLE
    if _TABLE is None:
        _TABLE = _checker_table()
    return _TABLE


class LaneLogic:
    """Register block and sequencer with the bus timing of the RTL.

    Every bus access advances the lane model by four ref_clk periods, so a poll loop
    in the training code costs the same simulated time as on the RTL.
    """

    def __init__(self, model):
        self.model = model
        self.errors_table, self.tail_table, self.history_table = checker_table()

        self.time_s = 0.0
        self.ring_time_s = 0.0
        self.clocks = 0
        self.word_count = 0
        self.history = 0
        self.good_run = 0
        self.errors = 0
        self.bits = 0

        self.ctle = 4
        self.band = 8
        self.dac = 32
        self.acq_dac = 32
        self.acquired = False
        self.freq_count = 0
        self.centre_en = 1
        self.steps_up = 0
        self.steps_down = 0
        self.win_count = 0
        self.win_hi_run = 0
        self.win_lo_run = 0

        self.state = IDLE
        self.result = NONE
        self.checking = False
        self.relock_failed = 0
        self.dac_limit = 0
        self.cdr_en = 0
        self.int_hold = 1
        self.lane_rst_n = 0
        self.sequence = None
        self.wait = 0

        self._codes()
        self._control()

    # outputs to the lane
    def _codes(self):
        self.model.set_codes(self.band, self.dac, self.ctle)

    def _control(self):
        self.model.set_control(self.cdr_en, self.int_hold, self.lane_rst_n)

    def _set(self, band=None, dac=None, cdr_en=None, int_hold=None, lane_rst_n=None):
        if band is not None or dac is not None:
            self.band = self.band if band is None else band
            self.dac = self.dac if dac is None else dac
            self._codes()
        if cdr_en is not None or int_hold is not None or lane_rst_n is not None:
            self.cdr_en = self.cdr_en if cdr_en is None else cdr_en
            self.int_hold = self.int_hold if int_hold is None else int_hold
            self.lane_rst_n = self.lane_rst_n if lane_rst_n is None else lane_rst_n
            self._control()

    # bus
    def read(self, addr):
        self.run(ACCESS_CLOCKS)
        return self.register(addr)

    def write(self, addr, data):
        if not 0 <= addr < 32 or not 0 <= data <= 0xFFFF:
            raise ValueError(f"bad bus write {addr}, {data:#x}")
        if addr == CONTROL:
            self.centre_en = (data >> 3) & 1
            if data & CLEAR:
                self.errors = 0
                self.bits = 0
            if data & START:
                self._begin(self._start())
            elif data & RELOCK and self.acquired and self.state in (TRACK, HOLD, ERROR):
                self._begin(self._relock())
        elif addr == CTLE:
            self.ctle = data & 0x7
            self._codes()
        self.run(ACCESS_CLOCKS)

    def register(self, addr):
        if addr == CONTROL:
            return self.centre_en << 3
        if addr == STATUS:
            busy = self.state in (STATE_START, ACQ_BAND, ACQ_DAC_SEARCH, ACQ_FINAL,
                                  LOCK_WAIT, STATE_RELOCK)
            locked = int(self.checking and self.good_run >= LOCK_BITS)
            return (self.state | self.result << 4 | locked << 8
                    | (self.state == ERROR) << 9 | busy << 10
                    | int(bool(self.model.win_hi)) << 11 | int(bool(self.model.win_lo)) << 12
                    | self.relock_failed << 13 | self.dac_limit << 14)
        values = {CTLE: self.ctle, BAND: self.band, DAC: self.dac, ACQ_DAC: self.acq_dac,
                  FREQ_COUNT: self.freq_count, ERRORS: self.errors, BITS: self.bits,
                  STEPS: self.steps_down << 8 | self.steps_up}
        return values.get(addr, 0)

    # time
    def run(self, clocks):
        for _ in range(clocks):
            self._tick()

    def _tick(self):
        self.time_s += REF_PERIOD_S
        self.clocks += 1
        if not self.lane_rst_n:
            self.ring_time_s = self.time_s
        while self.lane_rst_n and self.ring_time_s < self.time_s:
            byte, period = self.model.word()
            if period is None:
                self.ring_time_s = self.time_s
                break
            self.ring_time_s += period
            self.word_count += 1
            self._check(byte)

        if self.state == TRACK:
            self._centre()
        if self.sequence is not None:
            self.wait -= 1
            if self.wait <= 0:
                try:
                    self.wait = next(self.sequence)
                except StopIteration:
                    self.sequence = None

    def _check(self, byte):
        # PRBS7 never holds eight zeros, and a stuck stream would pass the recurrence
        wrong = 8 if byte == 0 else self.errors_table[self.history][byte]
        if wrong:
            self.good_run = 0 if byte == 0 else self.tail_table[self.history][byte]
        else:
            self.good_run += 8
        self.history = self.history_table[self.history][byte]
        self.errors = min(SATURATE, self.errors + wrong)
        self.bits = min(SATURATE, self.bits + 8)

    def _centre(self):
        self.win_count += 1
        if self.win_count < WIN_CLOCKS:
            return
        self.win_count = 0
        self.win_hi_run = self.win_hi_run + 1 if self.model.win_hi else 0
        self.win_lo_run = self.win_lo_run + 1 if self.model.win_lo else 0
        if not self.centre_en:
            return
        if self.win_hi_run >= CENTRE_PERIODS:
            self.win_hi_run = 0
            if self.dac < 63:
                self._set(dac=self.dac + 1)
                self.steps_up = min(255, self.steps_up + 1)
            else:
                self._begin(self._limit())
        elif self.win_lo_run >= CENTRE_PERIODS:
            self.win_lo_run = 0
            if self.dac > 0:
                self._set(dac=self.dac - 1)
                self.steps_down = min(255, self.steps_down + 1)
            else:
                self._begin(self._limit())

    # sequencer
    def _begin(self, sequence):
        self.sequence = sequence
        self.wait = 0

    def _end(self, state, result):
        self.state = state
        self.result = result
        if state == ERROR:
            self._set(cdr_en=0, int_hold=1)

    def _start(self):
        self.checking = False
        self.acquired = False
        self.relock_failed = 0
        self.dac_limit = 0
        self.state = STATE_START
        self._set(band=8, dac=32, cdr_en=0, int_hold=1, lane_rst_n=0)
        yield RESET_CLOCKS
        self._set(lane_rst_n=1)
        yield SETTLE_CLOCKS
        found = yield from self._acquire()
        if found:
            yield from self._lock(LOCK_WAIT, ERROR, LOCK_TIMEOUT)

    def _limit(self):
        """A step asked past either end of the DAC in tracking: flag it and search again
        from the band, with the lane running."""
        self.checking = False
        self.acquired = False
        self.dac_limit = 1
        self.state = STATE_START
        self.result = NONE
        self._set(band=8, dac=32, cdr_en=0, int_hold=1)
        yield SETTLE_CLOCKS
        found = yield from self._acquire()
        if found:
            yield from self._lock(LOCK_WAIT, ERROR, LOCK_TIMEOUT)

    def _measure(self, band, dac):
        self._set(band=band, dac=dac)
        yield MEASURE_SETTLE_CLOCKS
        first = self.word_count
        yield GATE_CLOCKS
        self.freq_count = self.word_count - first
        yield HANDSHAKE_CLOCKS
        return self.freq_count

    def _acquire(self):
        self.state = ACQ_BAND
        # The search keeps the slowest band that reads above the target, and the last band
        # it reads at or below the target is the next one up; the nearer of the two is kept,
        # the faster on a tie. When no band reads fast, band 0 is counted as well.
        band = 0
        fast = slow = None
        for bit in (8, 4, 2, 1):
            count = yield from self._measure(band | bit, 32)
            if count == 0:
                self._end(ERROR, NO_CLOCK)
                return False
            if count > TARGET_COUNT:
                band |= bit
                fast = count - TARGET_COUNT
            else:
                slow = TARGET_COUNT - count
        if fast is None:
            count = yield from self._measure(0, 32)
            if count == 0:
                self._end(ERROR, NO_CLOCK)
                return False
            if count > TARGET_COUNT:
                fast = count - TARGET_COUNT
            else:
                slow = TARGET_COUNT - count
        if fast is not None and slow is not None and slow < fast:
            band += 1

        self.state = ACQ_DAC_SEARCH
        dac = 0
        for bit in (32, 16, 8, 4, 2, 1):
            count = yield from self._measure(band, dac | bit)
            if count < TARGET_COUNT:
                dac |= bit

        self.state = ACQ_FINAL
        count = yield from self._measure(band, dac)
        if dac < 63:
            above = yield from self._measure(band, dac + 1)
            if abs(above - TARGET_COUNT) < abs(count - TARGET_COUNT):
                dac, count = dac + 1, above
        self._set(band=band, dac=dac)
        self.freq_count = count
        if count == 0:
            self._end(ERROR, NO_CLOCK)
            return False
        if abs(count - TARGET_COUNT) > COUNT_TOLERANCE:
            self._end(ERROR, ACQ_FAILED)
            return False
        self.acq_dac = dac
        self.acquired = True
        return True

    def _lock(self, waiting, fail_state, fail_result):
        self.state = waiting
        self._set(cdr_en=1, int_hold=0)
        self.good_run = 0
        self.checking = True
        for _ in range(LOCK_TIMEOUT_CLOCKS):
            if self.good_run >= LOCK_BITS:
                self.win_count = self.win_hi_run = self.win_lo_run = 0
                self._end(TRACK, LOCKED)
                return
            yield 1
        if fail_state == HOLD:
            self.relock_failed = 1
            self._set(cdr_en=0, int_hold=1)
        self._end(fail_state, fail_result)

    def _relock(self):
        self.checking = False
        self.relock_failed = 0
        self.state = STATE_RELOCK
        self._set(dac=self.acq_dac, cdr_en=0, int_hold=1)
        yield PRESET_CLOCKS
        yield from self._lock(STATE_RELOCK, HOLD, RELOCK_TIMEOUT)
