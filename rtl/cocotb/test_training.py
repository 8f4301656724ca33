"""The C training code on rx_logic around the lane model."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import FallingEdge

from harness import STATUS, Lane, load_params, now_us, report, value_or
from rxlane import training
from rxlane.model.lane import LaneModel

ACCESS_CLOCKS = 4


class Bus:
    """Register accesses of four ref_clk periods each, as the model's logic takes them."""

    def __init__(self, lane):
        self.lane = lane

    async def access(self, address, data=None):
        dut = self.lane.dut
        async with self.lane.bus:
            await FallingEdge(dut.ref_clk)
            dut.reg_addr.value = address
            dut.reg_write.value = int(data is not None)
            if data is not None:
                dut.reg_wdata.value = data
            await FallingEdge(dut.ref_clk)
            dut.reg_write.value = 0
            for _ in range(ACCESS_CLOCKS - 2):
                await FallingEdge(dut.ref_clk)
            return value_or(dut.reg_rdata, -1)

    async def read(self, address):
        return await self.access(address)

    async def write(self, address, data):
        await self.access(address, data)


class Blocking:
    """The bus seen from the training thread: each call waits for its bus cycle."""

    def __init__(self, bus):
        self.read = resume(bus.read)
        self.write = resume(bus.write)


def field(values):
    return ",".join("x" if value is None else
                    f"{value:.4f}" if isinstance(value, float) else str(value)
                    for value in values)


def lane_model():
    """The lane model with each code's aggressor pairing, as the bench's drivers set them."""
    params = load_params()
    pairings = training.pairing_map(
        json.loads(Path(os.environ["RXLANE_TRAINING_PAIRINGS"]).read_text()))
    model = LaneModel(params, ppm=float(os.environ.get("RXLANE_TRAINING_PPM", "1000")),
                      seed=int(os.environ.get("RXLANE_TRAINING_SEED", "1")))
    model.pairings = dict(pairings)
    return model


@cocotb.test()
async def training_on_rtl(dut):
    await train(dut, lane_model())


async def train(dut, model):
    library = training.load(os.environ.get("RXLANE_TRAINING_LIBRARY") or None)

    lane = Lane(dut, model)
    await lane.begin(model)
    bus = Bus(lane)
    recorder = training.Recorder(Blocking(bus), lambda: model.v_int, lambda: model.ctle)
    began = now_us()
    result = await bridge(training.run)(recorder, library)
    took = now_us() - began

    samples = []
    for _ in range(training.SETTLE_READS):
        await bus.read(STATUS)
        samples.append(model.v_int)
    per_code = result["per_code"]
    span = result["range"]
    report("training", result["status"] == "ok",
           status=result["status"], lane_result=result["lane_result"], ctle=result["ctle"],
           range="x" if span is None else f"{span[0]}-{span[1]}",
           band=result["band"], dac=result["dac"], acq_dac=result["acq_dac"],
           errors=field(entry["errors"] for entry in per_code),
           bits=field(entry["bits"] for entry in per_code),
           v_int_codes=field(recorder.v_int_per_code.get(code) for code in range(8)),
           v_int=sum(samples) / len(samples), time_us=took)
