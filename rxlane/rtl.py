"""Icarus runs of the receive logic: the data path on 8-bit words, the reset test and the
sequencer bench around a behavioural ring."""

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / name for name in
           ("rx_deser16.sv", "rx_gearbox.sv", "rx_word.sv", "rx_datapath.sv")]
TESTBENCH = ROOT / "rtl" / "tb" / "tb_rx_datapath.sv"
TOP = "tb_rx_datapath"
LOGIC_SOURCES = SOURCES + [ROOT / "rtl" / name for name in (
    "rx_sync.sv", "rx_reset_sync.sv", "rx_handshake.sv", "rx_command_cross.sv", "rx_snapshot.sv",
    "rx_freq_meter.sv", "rx_prbs_check.sv", "rx_centre.sv", "rx_sequencer.sv", "rx_regs.sv",
    "rx_logic.sv")]
RESET_TESTBENCH = ROOT / "rtl" / "tb" / "tb_reset.sv"
LOGIC_TESTBENCH = ROOT / "rtl" / "tb" / "tb_rx_logic.sv"
LOST_BYTES = 2

WORD = re.compile(r"word ([0-9a-fA-FxXzZ]{10})")
DONE = re.compile(r"done words=(\d+) faults=(\d+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
FAULT = ("unknown ", "reset word=", "slip at ")
FIGURE = re.compile(r"(\w+) = (-?[0-9.]+)")
CHECK = re.compile(r"check (\w+) ok")
FAILED = re.compile(r"FAIL (\w+): .*")
SWEEP_CODE = re.compile(r"sweep code \d+ state \d+ result \d+ passed [01]")
LOGIC_DONE = re.compile(r"done checks=(\d+) failures=(\d+)")
UNKNOWN_OUTPUT = re.compile(r"unknown (\w+)")


class RtlError(RuntimeError):
    pass


def read_case(path):
    """8-bit words from a case file: two hex digits a line, bit 0 oldest, # comments."""
    path = Path(path)
    words = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if not re.fullmatch(r"[0-9a-fA-F]{2}", text):
            raise ValueError(f"{path}:{number}: not an 8-bit hex word: {line!r}")
        words.append(int(text, 16))
    if not words:
        raise ValueError(f"{path} holds no words")
    return words


def write_case(path, words8, title=None):
    """Write 8-bit words in the case format read by read_case."""
    words = _check_bytes(words8)
    lines = [f"# {title}"] if title else []
    lines += [f"{word:02x}" for word in words]
    Path(path).write_text("\n".join(lines) + "\n")


def _check_bytes(words8):
    if isinstance(words8, (str, bytes)):
        raise ValueError("words must be a sequence of integers")
    words = list(words8)
    if not words:
        raise ValueError("no words to run")
    for word in words:
        if isinstance(word, bool) or not hasattr(word, "__index__") or not 0 <= word < 256:
            raise ValueError(f"not an 8-bit word: {word!r}")
    return [int(word) for word in words]


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise RtlError(f"{name} not found on PATH")
    return path


def parse_output(text):
    """Words from the testbench's output, one list per stretch between resets.

    Trailing words holding unknown bits come from the flush after the last byte
    and are dropped. Anything else unexpected raises RtlError.
    """
    segments = [[]]
    done = None
    printed = 0
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        if line.startswith(FAULT):
            raise RtlError(f"testbench: {line}")
        match = WORD.fullmatch(line)
        if match:
            segments[-1].append(match.group(1).lower())
            printed += 1
            continue
        if line == "reset released":
            segments.append([])
            continue
        match = DONE.fullmatch(line)
        if match and done is None:
            done = (int(match.group(1)), int(match.group(2)))
            continue
        raise RtlError(f"unexpected testbench output: {line!r}")

    if done is None:
        raise RtlError("testbench did not finish")
    if done[0] != printed:
        raise RtlError(f"testbench counted {done[0]} words but printed {printed}")
    if done[1]:
        raise RtlError(f"testbench reported {done[1]} faults")

    result = []
    for index, segment in enumerate(segments):
        known = [word for word in segment if not re.search("[xz]", word)]
        if segment[:len(known)] != known:
            raise RtlError(f"unknown bits inside the word stream: {segment}")
        if index < len(segments) - 1 and len(known) != len(segment):
            raise RtlError("unknown bits in a word before a reset")
        result.append([int(word, 16) for word in known])
    return result


def _compile(top, files, workdir):
    """Compile a testbench with Icarus; the path of the image."""
    iverilog = _tool("iverilog")
    for path in files:
        if not Path(path).is_file():
            raise RtlError(f"missing source {path}")
    image = Path(workdir) / f"{top}.vvp"
    compiled = subprocess.run([iverilog, "-g2012", "-s", top, "-o", str(image)]
                              + [str(path) for path in files],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        raise RtlError(f"iverilog failed:\n{compiled.stderr.strip()}")
    return image


def _run(image, arguments, workdir):
    vvp = _tool("vvp")
    ran = subprocess.run([vvp, "-n", str(image)] + arguments, capture_output=True,
                         text=True, cwd=workdir)
    if ran.returncode != 0:
        raise RtlError(f"vvp exited {ran.returncode}:\n{ran.stderr.strip()}")
    return ran.stdout + ran.stderr


def simulate(hex_path, count, workdir, reset_at=None, sources=None):
    """Compile and run the testbench on a $readmemh file; words per stretch."""
    _tool("iverilog")
    _tool("vvp")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    hex_path = Path(hex_path).resolve()
    if not hex_path.is_file():
        raise RtlError(f"missing byte file {hex_path}")
    image = _compile(TOP, [TESTBENCH] + list(sources or SOURCES), workdir)
    arguments = [f"+bytes={hex_path}", f"+count={count}"]
    if reset_at is not None:
        arguments.append(f"+reset_at={reset_at}")
    return parse_output(_run(image, arguments, workdir))


def run_datapath(words, workdir=None, reset_at=None, sources=None):
    """40-bit words from rx_datapath for a list of 8-bit words or a case file.

    The first two bytes after reset are lost in the reset synchroniser, so the
    first word holds bytes 2 to 6. With `reset_at`, rst_n is pulsed again just
    before that byte and the words after the reset are returned.
    """
    if isinstance(words, (str, Path)):
        words = read_case(words)
    words = _check_bytes(words)
    if reset_at is not None and not 0 < reset_at < len(words):
        raise ValueError(f"reset_at {reset_at} is outside the stream")

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(workdir) if workdir is not None else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        hex_path = folder / "bytes.hex"
        hex_path.write_text("".join(f"{word:02x}\n" for word in words))
        segments = simulate(hex_path, len(words), folder, reset_at=reset_at,
                            sources=sources)

    resets = 0 if reset_at is None else 1
    if len(segments) != resets + 1:
        raise RtlError(f"expected {resets} resets in the stream, saw {len(segments) - 1}")

    # five bytes a word, less the few held in the pipeline at either end
    fed = len(words) - (reset_at or 0)
    least, most = max(0, (fed - LOST_BYTES) // 5 - 1), fed // 5
    if not least <= len(segments[-1]) <= most:
        raise RtlError(f"{fed} bytes gave {len(segments[-1])} words, "
                       f"expected {least} to {most}")
    return segments[-1]


def _in_folder(workdir, work):
    """Run work(folder) in workdir, or in a scratch folder when none is given."""
    _tool("iverilog")
    _tool("vvp")
    if workdir is not None:
        folder = Path(workdir).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        return work(folder)
    with tempfile.TemporaryDirectory() as scratch:
        return work(Path(scratch))


def parse_reset_output(text):
    """Count of outputs with unknown bits, the outputs and the number of checks."""
    result = {"unknown": []}
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        match = FIGURE.fullmatch(line)
        if match and match.group(1) in ("checks", "unknown_outputs") \
                and match.group(1) not in result:
            result[match.group(1)] = int(match.group(2))
            continue
        match = UNKNOWN_OUTPUT.fullmatch(line)
        if match:
            result["unknown"].append(match.group(1))
            continue
        raise RtlError(f"unexpected reset test output: {line!r}")
    for name in ("checks", "unknown_outputs"):
        if name not in result:
            raise RtlError(f"reset test printed no {name}")
    if result["checks"] < 1:
        raise RtlError("reset test checked nothing")
    if result["unknown_outputs"] != len(result["unknown"]):
        raise RtlError("reset test count disagrees with the outputs it names")
    return result


def run_reset_test(workdir=None, sources=None):
    """Icarus reset test of rx_logic with every input driven.

    rst_n is asserted with both clocks running and random data, released, and
    after a while START is written. Returns the number of outputs that showed an
    unknown bit at any check from reset on, their names and the number of checks.
    A compile error or a missing line raises RtlError.
    """
    files = [RESET_TESTBENCH] + list(sources or LOGIC_SOURCES)

    def work(folder):
        image = _compile("tb_reset", files, folder)
        return parse_reset_output(_run(image, [], folder))

    return _in_folder(workdir, work)


def parse_logic_output(text):
    """Checks passed and failed, and the figures, from the sequencer bench."""
    result = {"passed": [], "failed": [], "figures": {}}
    done = None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line) or SWEEP_CODE.fullmatch(line):
            continue
        match = CHECK.fullmatch(line)
        if match:
            result["passed"].append(match.group(1))
            continue
        match = FAILED.fullmatch(line)
        if match:
            result["failed"].append(match.group(1))
            continue
        match = LOGIC_DONE.fullmatch(line)
        if match and done is None:
            done = (int(match.group(1)), int(match.group(2)))
            continue
        match = FIGURE.fullmatch(line)
        if match and match.group(1) not in result["figures"]:
            result["figures"][match.group(1)] = float(match.group(2))
            continue
        raise RtlError(f"unexpected logic bench output: {line!r}")
    if done is None:
        raise RtlError("logic bench did not finish")
    if done != (len(result["passed"]) + len(result["failed"]), len(result["failed"])):
        raise RtlError(f"logic bench counted {done} but printed "
                       f"{len(result['passed'])} passed and {len(result['failed'])} failed")
    if done[0] < 1:
        raise RtlError("logic bench checked nothing")
    return result


def run_logic_bench(workdir=None, sources=None, sweep=False):
    """Self-checking bench of rx_logic around a behavioural ring, CDR and comparator.

    By default it runs bring-up, the checker counts, centring both ways, relock,
    a relock time-out into HOLD, a CTLE sweep with one closed code and the three
    error endings. With `sweep` it moves the target across one DAC step in 16
    positions at +1000 and -1000 ppm instead.
    """
    files = [LOGIC_TESTBENCH] + list(sources or LOGIC_SOURCES)

    def work(folder):
        image = _compile("tb_rx_logic", files, folder)
        return parse_logic_output(_run(image, ["+sweep"] if sweep else [], folder))

    return _in_folder(workdir, work)
