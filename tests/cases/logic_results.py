"""cocotb tests that write good, garbled or no result lines, or kill the simulator."""

import os

import cocotb
from cocotb.triggers import Timer


def write(line):
    with open(os.environ["RXLANE_LOGIC_RESULTS"], "a") as handle:
        handle.write(line + "\n")


@cocotb.test()
async def good(dut):
    await Timer(10, "ns")
    write("case good pass lock_time_us=55.3 state=6")


@cocotb.test()
async def garbled(dut):
    await Timer(10, "ns")
    write("case garbled passed lock_time_us 55.3")


@cocotb.test()
async def silent(dut):
    await Timer(10, "ns")


@cocotb.test()
async def exits(dut):
    await Timer(10, "ns")
    write("case exits pass")
    os._exit(3)


@cocotb.test()
async def crashes(dut):
    await Timer(10, "ns")
    raise RuntimeError("harness crashed")
