"""Clocks, model coupling and register bus around rx_logic."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Lock, RisingEdge, Timer
from cocotb.utils import get_sim_time

REF_PERIOD_NS = 32
WINDOW_DECISION_NS = 24      # slowest window comparator decision, 0.38 of its 64 ns phase
WINDOW_RESET_NS = 1

CONTROL, STATUS, CTLE, BAND, DAC, ACQ_DAC, FREQ_COUNT, ERRORS, BITS, STEPS = range(10)
START, RELOCK, CLEAR, CENTRE_EN = 1, 2, 4, 8

IDLE, STARTING, ACQ_BAND, ACQ_DAC_STATE, ACQ_FINAL, LOCK_WAIT, TRACK, RELOCKING, HOLD, ERROR = \
    range(10)
NONE, LOCKED, ACQ_FAILED, LOCK_TIMEOUT, NO_CLOCK, RELOCK_TIMEOUT = range(6)

OUTPUTS = ["lane_rst_n", "ctle", "band", "dac", "cdr_en", "int_hold", "win_clk",
           "word", "word_clk", "word_valid", "reg_rdata"]


# outputs at the first reset of the simulation, from power-on
first_reset_outputs = {}


class LimitReached(Exception):
    """A wait ran past its limit in simulated time."""


class Status:
    def __init__(self, value):
        self.value = value
        self.state = value & 0xF
        self.result = (value >> 4) & 0xF
        self.locked = bool(value >> 8 & 1)
        self.error = bool(value >> 9 & 1)
        self.busy = bool(value >> 10 & 1)
        self.relock_failed = bool(value >> 13 & 1)
        self.dac_limit = bool(value >> 14 & 1)

    def __repr__(self):
        return f"Status(state={self.state}, result={self.result}, 0x{self.value:04x})"


def load_params():
    path = os.environ.get("RXLANE_LOGIC_PARAMS")
    if not path:
        raise RuntimeError("RXLANE_LOGIC_PARAMS is not set")
    return json.loads(Path(path).read_text())


def report(name, passed, **figures):
    """One result line for the runner."""
    path = os.environ.get("RXLANE_LOGIC_RESULTS")
    if not path:
        raise RuntimeError("RXLANE_LOGIC_RESULTS is not set")
    fields = " ".join(f"{key}={_field(value)}" for key, value in figures.items())
    line = f"case {name} {'pass' if passed else 'miss'} {fields}".rstrip()
    with open(path, "a") as handle:
        handle.write(line + "\n")
    cocotb.log.info(line)


def _field(value):
    if isinstance(value, bool):
        return int(value)
    if isinstance(value, float):
        return f"{value:.6g}"
    text = str(value)
    return text.replace(" ", "")


def now_us():
    return get_sim_time("ns") * 1e-3


def value_or(signal, default=0):
    try:
        return int(signal.value)
    except ValueError:
        return default


class Lane:
    """rx_logic with the lane model closing its loops."""

    def __init__(self, dut, model):
        self.dut = dut
        self.model = model
        self.bus = Lock()
        self.tasks = []
        self.reset_outputs = {}

    async def begin(self, model):
        """Reset the logic with a fresh model; clocks start on the first call."""
        self.model = model
        if self.tasks:
            await self.reset()
        else:
            await self.start()

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        dut.clk_word.value = 0
        dut.dout.value = 0
        dut.win_hi.value = 0
        dut.win_lo.value = 0
        self.tasks = [Clock(dut.ref_clk, REF_PERIOD_NS, unit="ns").start(),
                      cocotb.start_soon(self._word_clock()),
                      cocotb.start_soon(self._window())]
        await self.reset()

    async def reset(self, cycles=8):
        """Pulse rst_n; the outputs seen at the end of the pulse are kept in reset_outputs."""
        self.dut.rst_n.value = 0
        self.dut.reg_write.value = 0
        self.dut.reg_addr.value = STATUS
        await self.ref_cycles(cycles)
        await FallingEdge(self.dut.ref_clk)
        self.reset_outputs = self.outputs()
        if not first_reset_outputs:
            first_reset_outputs.update(self.reset_outputs)
        self.dut.rst_n.value = 1
        await self.ref_cycles(2)

    async def ref_cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def wait_us(self, microseconds):
        await Timer(round(microseconds * 1e3), "ns")

    # model coupling

    def _feed(self):
        dut = self.dut
        band, dac, ctle, cdr_en, int_hold, lane_rst_n = (
            value_or(signal, default)
            for signal, default in ((dut.band, 0), (dut.dac, 32), (dut.ctle, 4),
                                    (dut.cdr_en, 0), (dut.int_hold, 1), (dut.lane_rst_n, 0)))
        self.model.set_codes(band, dac, ctle)
        self.model.set_control(cdr_en, int_hold, lane_rst_n)
        return lane_rst_n

    async def _word_clock(self):
        """clk_word from the model's ring, one model word a cycle.

        Edges are placed on the exact accumulated time rounded to the picosecond, so
        rounding never builds up into a frequency error of the counted clock.
        """
        dut = self.dut
        exact = None
        while True:
            if not self._feed():
                # the ring starts on the release itself, as in the model's own logic
                exact = None
                await RisingEdge(dut.lane_rst_n)
                continue
            byte, period = self.model.word()
            if period is None:
                exact = None
                await Timer(REF_PERIOD_NS // 4, "ns")
                continue
            start = get_sim_time("ps")
            if exact is None:
                exact = float(start)
            period_ps = period * 1e12
            dut.clk_word.value = 1
            await Timer(max(1, round(exact + period_ps / 2) - start), "ps")
            dut.clk_word.value = 0
            dut.dout.value = int(byte)
            exact += period_ps
            await Timer(max(1, round(exact) - get_sim_time("ps")), "ps")

    async def _window(self):
        """Window comparators: decide after the rising edge of win_clk, reset while it is low."""
        dut = self.dut
        while True:
            await RisingEdge(dut.win_clk)
            await Timer(WINDOW_DECISION_NS, "ns")
            dut.win_hi.value = int(bool(self.model.win_hi))
            dut.win_lo.value = int(bool(self.model.win_lo))
            await FallingEdge(dut.win_clk)
            await Timer(WINDOW_RESET_NS, "ns")
            dut.win_hi.value = 0
            dut.win_lo.value = 0

    # register bus

    async def write(self, address, data):
        dut = self.dut
        async with self.bus:
            await FallingEdge(dut.ref_clk)
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_write.value = 1
            await FallingEdge(dut.ref_clk)
            dut.reg_write.value = 0

    async def read(self, address):
        """Read data one ref_clk after the address, so a registered read port is covered."""
        dut = self.dut
        async with self.bus:
            await FallingEdge(dut.ref_clk)
            dut.reg_addr.value = address
            dut.reg_write.value = 0
            await FallingEdge(dut.ref_clk)
            return value_or(dut.reg_rdata, -1)

    async def status(self):
        return Status(await self.read(STATUS))

    async def control(self, *bits, centre=True):
        value = CENTRE_EN if centre else 0
        for bit in bits:
            value |= bit
        await self.write(CONTROL, value)

    async def wait_status(self, done, limit_us):
        """Poll STATUS until done(status) holds; LimitReached after limit_us."""
        end = now_us() + limit_us
        while True:
            status = await self.status()
            if done(status):
                return status
            if now_us() > end:
                raise LimitReached(f"no ending after {limit_us} us, last {status}")

    async def start_and_wait(self, limit_us=200.0):
        """Write START and wait for TRACK, HOLD or ERROR; (status, microseconds from START)."""
        await self.control(START)
        began = now_us() - REF_PERIOD_NS * 1e-3 / 2
        await self.wait_status(
            lambda s: s.busy or STARTING <= s.state <= LOCK_WAIT or now_us() - began > 2.0,
            limit_us)
        status = await self.wait_status(ended, limit_us)
        return status, now_us() - began

    async def relock(self, limit_us=400.0):
        """Write RELOCK and wait for it to end in TRACK, HOLD or ERROR."""
        await self.control(RELOCK)
        began = now_us()
        status = await self.wait_status(
            lambda s: s.state == RELOCKING or s.busy or now_us() - began > 2.0, limit_us)
        status = await self.wait_status(
            lambda s: s.state in (TRACK, HOLD, ERROR) and not s.busy, limit_us)
        return status, now_us() - began

    async def count_errors(self, bits, limit_us=200.0):
        """CLEAR, wait until BITS reaches `bits`, then (errors, bits)."""
        await self.control(CLEAR)
        end = now_us() + limit_us
        while True:
            counted = await self.read(BITS)
            if counted >= bits:
                break
            if now_us() > end:
                raise LimitReached(f"{counted} bits after {limit_us} us")
            await self.wait_us(0.5)
        return await self.read(ERRORS), await self.read(BITS)

    def outputs(self):
        """Every output as a string, unknown bits shown as x."""
        return {name: str(getattr(self.dut, name).value) for name in OUTPUTS}


def ended(status):
    return status.error or status.state in (HOLD, ERROR, TRACK)
