import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rxlane import rtl
from rxlane.prbs import compare_words, prbs7

CASES = Path(__file__).resolve().parent / "cases"
SENT = prbs7(400, 0x7F)
ROOT = Path(__file__).resolve().parents[1]


def planted(patch, folder):
    """Sources of the data path with a deliberate bug patched into a copy."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    with open(CASES / patch) as handle:
        subprocess.run(["patch", "-s", "-p1"], stdin=handle, cwd=folder, check=True)
    return [folder / "rtl" / path.name for path in rtl.SOURCES]


def test_case_file_is_the_prbs():
    words = rtl.read_case(CASES / "prbs7_7f.hex")
    bits = [(word >> bit) & 1 for word in words for bit in range(8)]
    assert np.array_equal(bits, SENT)


def test_word_order_and_latency():
    words = rtl.run_datapath(CASES / "count_40.hex")
    # bytes 0 and 1 are lost in the reset synchroniser
    assert [f"{word:010x}" for word in words] == [
        "0605040302", "0b0a090807", "100f0e0d0c", "1514131211",
        "1a19181716", "1f1e1d1c1b", "2423222120"]


def test_prbs_through_the_datapath_has_no_errors(tmp_path):
    words = rtl.run_datapath(CASES / "prbs7_7f.hex", tmp_path)
    result = compare_words(words, SENT)
    assert (result["errors"], result["offset"], result["bits"]) == (0, 16, 280)


def test_one_flipped_bit_is_one_error():
    words = rtl.run_datapath(CASES / "prbs7_7f_flip203.hex")
    result = compare_words(words, SENT)
    assert (result["errors"], result["offset"]) == (1, 16)


def test_reset_mid_stream_leaves_no_unknowns():
    # rst_n falls between edges with the data unknown; the checks live in the testbench
    words = rtl.run_datapath(CASES / "prbs7_7f.hex", reset_at=20)
    result = compare_words(words, SENT, offsets=range(100, 227))
    assert (result["errors"], result["offset"]) == (0, 176)


def test_register_without_reset_is_caught(tmp_path):
    sources = planted("rx_word_noreset.patch", tmp_path)
    hex_path = tmp_path / "bytes.hex"
    hex_path.write_text("00\n" * 30)
    with pytest.raises(rtl.RtlError, match="reset word="):
        rtl.simulate(hex_path, 30, tmp_path, sources=sources)


def test_unknown_data_is_caught(tmp_path):
    hex_path = tmp_path / "bytes.hex"
    hex_path.write_text("00\n" * 10 + "xx\n" + "00\n" * 19)
    with pytest.raises(rtl.RtlError, match="unknown"):
        rtl.simulate(hex_path, 30, tmp_path)


def test_compile_failure_raises(tmp_path):
    sources = planted("rtl_syntax_error.patch", tmp_path)
    hex_path = tmp_path / "bytes.hex"
    hex_path.write_text("00\n" * 30)
    with pytest.raises(rtl.RtlError, match="iverilog failed"):
        rtl.simulate(hex_path, 30, tmp_path, sources=sources)


def test_missing_tools_raise(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(rtl.RtlError, match="not found"):
        rtl.run_datapath([0] * 30)


def test_missing_source_raises(tmp_path):
    hex_path = tmp_path / "bytes.hex"
    hex_path.write_text("00\n" * 30)
    with pytest.raises(rtl.RtlError, match="missing source"):
        rtl.simulate(hex_path, 30, tmp_path, sources=[tmp_path / "absent.sv"])


@pytest.mark.parametrize("words", [[], [256], [-1], b"0102", [1.0], [True]])
def test_bad_bytes_fail(words):
    with pytest.raises(ValueError):
        rtl.run_datapath(words)


def test_missing_case_file_fails():
    with pytest.raises(FileNotFoundError):
        rtl.run_datapath(CASES / "absent.hex")


def test_garbled_case_file_fails():
    with pytest.raises(ValueError, match="garbled_bytes.hex:4"):
        rtl.read_case(CASES / "garbled_bytes.hex")


def test_case_round_trip(tmp_path):
    rtl.write_case(tmp_path / "case.hex", [0, 0xA5, 0xFF], "three bytes")
    assert rtl.read_case(tmp_path / "case.hex") == [0, 0xA5, 0xFF]


def test_output_parser_drops_only_the_flush():
    text = "word 0000000001\nword 0000000002\nword xxxx000003\nword xxxxxxxxxx\n" \
           "done words=4 faults=0\nx.sv:9: $finish called at 5 (1ps)\n"
    assert rtl.parse_output(text) == [[1, 2]]


@pytest.mark.parametrize("text", [
    "word 0000000001\n",
    "word 0000000001\ndone words=2 faults=0\n",
    "word 0000000001\ndone words=1 faults=1\n",
    "word 00000x0001\nword 0000000002\ndone words=2 faults=0\n",
    "word 000001\ndone words=1 faults=0\n",
    "slip at 100\ndone words=0 faults=1\n",
    "unknown word=0 valid=x strobe=0 at 5\ndone words=0 faults=1\n",
    "WARNING: bytes.hex:3: $readmemh: too few words\ndone words=0 faults=0\n",
])
def test_garbled_output_raises(text):
    with pytest.raises(rtl.RtlError):
        rtl.parse_output(text)


def test_word_register_on_the_wrong_phase_is_caught(tmp_path):
    sources = planted("rx_datapath_late_enable.patch", tmp_path)
    with pytest.raises(rtl.RtlError, match="words, expected"):
        rtl.run_datapath(CASES / "prbs7_7f.hex", sources=sources)
