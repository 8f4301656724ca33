"""The C training library: build, run against a register bus, trace plot."""

import ctypes
import json
import subprocess
from pathlib import Path

from rxlane import logicsim
from rxlane.model.lane import LaneModel
from rxlane.model.logic import STATUS, LaneLogic

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "training" / "train.c"
HEADERS = [ROOT / "training" / "lane_io.h", ROOT / "training" / "train.h"]
LIBRARY = ROOT / "build" / "training" / "libtrain.so"
CFLAGS = ["-O2", "-std=c11", "-Wall", "-Wextra", "-Werror", "-fPIC", "-shared"]
CODES = 8
RESET_CODE = 4
STATUS_NAMES = ["ok", "no_io", "garbled", "timeout", "lane_error", "ignored",
                "clear_ignored", "no_range", "final_relock"]
SETTLE_READS = 256
ERRORS = 7

READ_FN = ctypes.CFUNCTYPE(ctypes.c_uint16, ctypes.c_uint8)
WRITE_FN = ctypes.CFUNCTYPE(None, ctypes.c_uint8, ctypes.c_uint16)


class TrainingError(RuntimeError):
    pass


class TrainResult(ctypes.Structure):
    _fields_ = [
        ("status", ctypes.c_int),
        ("lane_result", ctypes.c_int),
        ("code", ctypes.c_int),
        ("first", ctypes.c_int),
        ("last", ctypes.c_int),
        ("band", ctypes.c_int),
        ("dac", ctypes.c_int),
        ("acq_dac", ctypes.c_int),
        ("locked", ctypes.c_uint8 * CODES),
        ("errors", ctypes.c_uint32 * CODES),
        ("bits", ctypes.c_uint32 * CODES),
    ]


def build(output=LIBRARY, source=SOURCE, compiler="gcc"):
    """Compile the library unless it is newer than its sources."""
    output = Path(output)
    inputs = [Path(source)] + HEADERS
    if output.exists() and all(output.stat().st_mtime >= path.stat().st_mtime
                               for path in inputs):
        return output
    output.parent.mkdir(parents=True, exist_ok=True)
    command = [compiler, *CFLAGS, "-o", str(output), str(source)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise TrainingError(f"{' '.join(command)} failed:\n{done.stderr}")
    return output


def load(path=None):
    """The library, from a path, or built in place."""
    if isinstance(path, ctypes.CDLL):
        return path
    library = ctypes.CDLL(str(path or build()))
    library.train.argtypes = [ctypes.POINTER(TrainResult)]
    library.train.restype = ctypes.c_int
    library.train_pick.argtypes = [ctypes.POINTER(ctypes.c_uint8),
                                   ctypes.POINTER(ctypes.c_int), ctypes.POINTER(ctypes.c_int)]
    library.train_pick.restype = ctypes.c_int
    library.train_set_io.argtypes = [READ_FN, WRITE_FN]
    library.train_set_io.restype = None
    library.train_status_name.argtypes = [ctypes.c_int]
    library.train_status_name.restype = ctypes.c_char_p
    return library


def pick(passing, library=None):
    """Code chosen from eight pass flags, with the passing range (None when empty)."""
    passing = list(passing)
    if len(passing) != CODES or any(value not in (0, 1, True, False) for value in passing):
        raise ValueError(f"need {CODES} pass flags of 0 or 1, got {passing!r}")
    library = load(library)
    flags = (ctypes.c_uint8 * CODES)(*[int(value) for value in passing])
    first, last = ctypes.c_int(), ctypes.c_int()
    code = library.train_pick(flags, ctypes.byref(first), ctypes.byref(last))
    if code < 0:
        return None, None
    return code, (first.value, last.value)


def run(bus, library=None):
    """Run train() against `bus`, an object with read(addr) and write(addr, data).

    An exception inside a callback cannot cross the C code, so we keep it, answer every
    later read with 0xFFFF (a garbled status ends the training at once) and raise it
    after train() returns.
    """
    library = load(library)
    failure = []

    def read(addr):
        if failure:
            return 0xFFFF
        try:
            value = int(bus.read(addr))
            if not 0 <= value <= 0xFFFF:
                raise TrainingError(f"read of register {addr} gave {value}")
            return value
        except BaseException as error:
            failure.append(error)
            return 0xFFFF

    def write(addr, data):
        if failure:
            return
        try:
            bus.write(addr, data)
        except BaseException as error:
            failure.append(error)

    read_fn, write_fn = READ_FN(read), WRITE_FN(write)
    library.train_set_io(read_fn, write_fn)
    result = TrainResult()
    try:
        library.train(ctypes.byref(result))
    finally:
        library.train_set_io(READ_FN(), WRITE_FN())
    if failure:
        raise failure[0]
    return summary(result)


def summary(result):
    status = STATUS_NAMES[result.status] if 0 <= result.status < len(STATUS_NAMES) \
        else f"unknown_{result.status}"
    per_code = []
    for code in range(CODES):
        locked = bool(result.locked[code])
        per_code.append({
            "code": code,
            "locked": locked,
            "errors": int(result.errors[code]) if locked else None,
            "bits": int(result.bits[code]) if locked else 0,
            "pass": locked and result.errors[code] == 0 and result.bits[code] > 0,
        })
    return {
        "status": status,
        "lane_result": result.lane_result,
        "ctle": result.code,
        "range": None if result.first < 0 else (result.first, result.last),
        "band": result.band,
        "dac": result.dac,
        "acq_dac": result.acq_dac,
        "per_code": per_code,
    }


class Recorder:
    """Bus wrapper that notes v_int and the CTLE code at every ERRORS read."""

    def __init__(self, bus, v_int, ctle):
        self.bus = bus
        self.v_int = v_int
        self.ctle = ctle
        self.v_int_per_code = {}

    def read(self, addr):
        value = self.bus.read(addr)
        if addr == ERRORS:
            self.v_int_per_code[self.ctle()] = float(self.v_int())
        return value

    def write(self, addr, data):
        self.bus.write(addr, data)


def pairing_map(pairings):
    """Pairings keyed by int code, from a dict keyed by int or str or a list of eight."""
    if isinstance(pairings, dict):
        table = {int(code): value for code, value in pairings.items()}
    else:
        table = dict(enumerate(pairings))
    missing = [code for code in range(CODES) if code not in table]
    if missing:
        raise ValueError(f"no aggressor pairing for codes {missing}")
    return table


def train_model(model, pairings, library=None):
    """Training on a lane model through the behavioural logic.

    The model takes each code's aggressor pairing from its `pairings` table while that
    code is set, as the bench's aggressors would be. v_int is the mean over SETTLE_READS
    status reads (33 us) after training, with the chosen codes tracking, which is the
    preset for the transistor lane.
    """
    table = pairing_map(pairings)
    model.pairings = dict(table)
    logic = LaneLogic(model)
    recorder = Recorder(logic, lambda: model.v_int, lambda: logic.ctle)
    result = run(recorder, library)

    samples = []
    for _ in range(SETTLE_READS):
        logic.read(STATUS)
        samples.append(model.v_int)
    for entry in result["per_code"]:
        entry["v_int"] = recorder.v_int_per_code.get(entry["code"])
    result["v_int"] = sum(samples) / len(samples)
    result["pairing"] = table[result["ctle"]]
    result["time_s"] = logic.time_s
    return result


def train_on_model(params, pairings, ppm=1000.0, seed=1, library=None):
    """Codes chosen on the lane model at one corner: band, dac, ctle, v_int, per_code."""
    return train_model(LaneModel(params, ppm=ppm, seed=seed), pairings, library)


def train_on_rtl(params, pairings, workdir, ppm=1000.0, seed=1, library=None,
                 module="test_training", module_dir=logicsim.COCOTB_DIR):
    """The same training on rx_logic around the lane model, through cocotb.

    Returns the same fields as train_on_model, with v_int per code as seen on the RTL.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    params_path = workdir / "params.json"
    params_path.write_text(json.dumps(params))
    pairings_path = workdir / "pairings.json"
    pairings_path.write_text(json.dumps({str(code): value for code, value in
                                         pairing_map(pairings).items()}))
    library = Path(library._name if isinstance(library, ctypes.CDLL) else library or build())
    results = logicsim.run(
        ["training_on_rtl"], params_path, workdir=workdir / "sim", module=module,
        module_dir=module_dir, expected=["training"],
        env={"RXLANE_TRAINING_PAIRINGS": str(pairings_path),
             "RXLANE_TRAINING_PPM": repr(float(ppm)), "RXLANE_TRAINING_SEED": str(int(seed)),
             "RXLANE_TRAINING_LIBRARY": str(library.resolve())})
    return parse_rtl(results["training"][1], pairing_map(pairings))


def code_mismatches(first, second):
    """Codes (ctle, band, acquired dac) that two trainings chose differently."""
    return sum(first[key] != second[key] for key in ("ctle", "band", "acq_dac"))


def _list(text, kind):
    values = text.split(",")
    if len(values) != CODES:
        raise TrainingError(f"expected {CODES} values, got {text!r}")
    return [None if value == "x" else kind(value) for value in values]


def parse_rtl(figures, pairings):
    """The RTL run's result line back into the fields of train_on_model."""
    try:
        errors = _list(figures["errors"], int)
        bits = _list(figures["bits"], int)
        volts = _list(figures["v_int_codes"], float)
        span = None if figures["range"] == "x" else \
            tuple(int(value) for value in figures["range"].split("-"))
        if span is not None and len(span) != 2:
            raise ValueError(f"range {figures['range']!r}")
        result = {
            "status": figures["status"],
            "lane_result": int(figures["lane_result"]),
            "ctle": int(figures["ctle"]),
            "range": span,
            "band": int(figures["band"]),
            "dac": int(figures["dac"]),
            "acq_dac": int(figures["acq_dac"]),
            "v_int": float(figures["v_int"]),
            "time_s": float(figures["time_us"]) * 1e-6,
        }
    except (KeyError, ValueError) as error:
        raise TrainingError(f"RTL training result does not parse: {error}") from None
    if result["status"] not in STATUS_NAMES or not 0 <= result["ctle"] < CODES:
        raise TrainingError(f"RTL training result out of range: {figures}")
    result["per_code"] = [
        {"code": code, "locked": errors[code] is not None, "errors": errors[code],
         "bits": bits[code] or 0, "v_int": volts[code],
         "pass": errors[code] == 0 and (bits[code] or 0) > 0}
        for code in range(CODES)]
    result["pairing"] = pairings[result["ctle"]]
    return result


def plot_trace(runs, path, title=None):
    """Errors and v_int per code for each run, chosen code marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    width = 0.8 / max(1, len(runs))
    for index, (name, result) in enumerate(runs.items()):
        shift = (index - (len(runs) - 1) / 2) * width
        codes = [entry["code"] + shift for entry in result["per_code"]]
        shown = [entry["errors"] + 1 if entry["locked"] else 65536 for entry in
                 result["per_code"]]
        bars = top.bar(codes, shown, width=width, label=f"{name} (code {result['ctle']})")
        for bar, entry in zip(bars, result["per_code"]):
            if not entry["locked"]:
                bar.set_hatch("//")
        volts = [(entry["code"], entry.get("v_int")) for entry in result["per_code"]
                 if entry.get("v_int") is not None]
        if volts:
            bottom.plot(*zip(*volts), "o-", label=name)
        top.axvline(result["ctle"] + shift, color=bars.patches[0].get_facecolor(),
                    linestyle="--")
    top.set_yscale("log")
    top.set_ylabel("errors + 1 in 2^15 bits\n(hatched: no relock)")
    top.legend(fontsize=8)
    bottom.axhspan(0.7, 1.1, color="0.9")
    bottom.set_ylabel("v_int after count (V)")
    bottom.set_xlabel("CTLE code")
    bottom.set_xticks(range(CODES))
    if any(bottom.get_lines()):
        bottom.legend(fontsize=8)
    if title:
        top.set_title(title)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return Path(path)
