import shutil
import subprocess
from pathlib import Path

import pytest

from rxlane import rtl

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def planted(patch, folder):
    """Sources of the whole logic with a deliberate bug patched into a copy."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    with open(CASES / patch) as handle:
        subprocess.run(["patch", "-s", "-p1"], stdin=handle, cwd=folder, check=True)
    return [folder / "rtl" / path.name for path in rtl.LOGIC_SOURCES]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return rtl.run_logic_bench(tmp_path_factory.mktemp("logic"))


# reset test

def test_reset_leaves_no_unknown_outputs(tmp_path):
    result = rtl.run_reset_test(tmp_path)
    assert result["unknown_outputs"] == 0
    assert result["checks"] > 10000


def test_reset_test_finds_a_register_without_reset(tmp_path):
    result = rtl.run_reset_test(tmp_path, sources=planted("rtl_dac_noreset.patch", tmp_path))
    # dac itself, and reg_rdata when it reads DAC
    assert result["unknown_outputs"] == 2
    assert sorted(result["unknown"]) == ["dac", "reg_rdata"]


def test_reset_test_compile_failure_raises(tmp_path):
    sources = planted("rtl_syntax_error.patch", tmp_path)
    with pytest.raises(rtl.RtlError, match="iverilog failed"):
        rtl.run_reset_test(tmp_path, sources=sources)


def test_reset_test_missing_source_raises(tmp_path):
    with pytest.raises(rtl.RtlError, match="missing source"):
        rtl.run_reset_test(tmp_path, sources=[tmp_path / "absent.sv"])


def test_reset_output_parser():
    text = "checks = 12\nunknown word\nunknown dac\nunknown_outputs = 2\n" \
           "tb_reset.sv:9: $finish called at 5 (1ps)\n"
    assert rtl.parse_reset_output(text) == {"checks": 12, "unknown_outputs": 2,
                                            "unknown": ["word", "dac"]}


@pytest.mark.parametrize("text", [
    "",
    "checks = 12\n",
    "unknown_outputs = 0\n",
    "checks = 0\nunknown_outputs = 0\n",
    "checks = 12\nunknown_outputs = 1\n",
    "checks = 12\nunknown dac\nunknown_outputs = 0\n",
    "checks = 12\nunknown_outputs = 0\nERROR: tb_reset.sv:3: bad\n",
])
def test_garbled_reset_output_raises(text):
    with pytest.raises(rtl.RtlError):
        rtl.parse_reset_output(text)


# sequencer bench

def test_bench_passes_every_check(bench):
    assert bench["failed"] == []
    for name in ("bringup_locks", "five_flips_fifteen_errors", "centring_steps_up",
                 "centring_steps_down", "relock_timeout_holds", "hold_keeps_acquisition",
                 "closed_code_fails", "later_codes_lock", "lock_timeout_error",
                 "acquisition_fails", "no_clock_error", "word_timing"):
        assert name in bench["passed"]


def test_bench_figures(bench):
    figures = bench["figures"]
    # The testbench ring runs 3.5 % fast at band 7 and 1 % slow at band 8 at dac 32, so the
    # nearer band 8 is kept, and it reaches 156.25 MHz between dac 35 and 36.
    assert (figures["band"], figures["acq_dac"]) == (8, 36)
    assert abs(figures["residual_pct"]) < 0.25
    assert 50 < figures["bringup_us"] < 65
    # 20 us at 1.25 Gb/s
    assert 24000 < figures["bits_20us"] < 25000
    # 1250 cycles of 32 ns, and 512 cycles after the lane reset and settling
    assert 40 < figures["relock_timeout_us"] < 42
    assert 17 < figures["no_clock_us"] < 19


def test_target_across_one_dac_step(tmp_path):
    result = rtl.run_logic_bench(tmp_path, sweep=True)
    assert result["failed"] == []
    assert len(result["passed"]) == 32
    assert result["figures"]["sweep_worst_offset_pct"] < 0.4


@pytest.mark.parametrize("patch, caught", [
    ("rtl_word_clk_early.patch", "word_timing"),
    ("rtl_centre_swapped.patch", "centring_steps_up"),
    ("rtl_relock_error.patch", "relock_timeout_holds"),
])
def test_bench_finds_planted_bugs(tmp_path, patch, caught):
    result = rtl.run_logic_bench(tmp_path, sources=planted(patch, tmp_path))
    assert caught in result["failed"]


def test_logic_output_parser():
    text = "check a ok\nFAIL b: status 0239\nbringup_us = 56.32\n" \
           "sweep code 2 state 8 result 5 passed 0\ndone checks=2 failures=1\n"
    result = rtl.parse_logic_output(text)
    assert (result["passed"], result["failed"]) == (["a"], ["b"])
    assert result["figures"] == {"bringup_us": 56.32}


@pytest.mark.parametrize("text", [
    "check a ok\n",
    "check a ok\ndone checks=2 failures=0\n",
    "check a ok\ndone checks=1 failures=1\n",
    "done checks=0 failures=0\n",
    "check a ok\nWARNING: something\ndone checks=1 failures=0\n",
])
def test_garbled_logic_output_raises(text):
    with pytest.raises(rtl.RtlError):
        rtl.parse_logic_output(text)
