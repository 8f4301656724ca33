"""Icarus and cocotb runs of rx_logic around the lane model."""

import json
import re
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from rxlane import rtl, sources

ROOT = Path(__file__).resolve().parents[1]
COCOTB_DIR = ROOT / "rtl" / "cocotb"
TOPLEVEL = "rx_logic"
MODULE = "test_logic"
TYPICAL_PARAMS = COCOTB_DIR / "typical_params.json"
WORK = ROOT / "build" / "work" / "logicsim"

POSITIONS = 16
BOUNDARY_POSITIONS = 8
CASES = {
    "normal_lock": ["lock_plus_1000ppm", "lock_minus_1000ppm"],
    "target_across_dac_step": [f"target_{sign}_k{k:02d}" for sign in ("plus", "minus")
                               for k in range(POSITIONS)],
    "ring_out_of_range": ["ring_out_of_range"],
    "drift": ["drift_to_vref_hi", "drift_to_vref_lo"],
    "ctle_sweep_closed_eye": ["ctle_sweep_closed_eye"],
    "reset_during_sweep": ["reset_during_sweep"],
    "target_across_band_boundary": [f"boundary_{sign}_p{k}" for sign in ("plus", "minus")
                                    for k in range(BOUNDARY_POSITIONS)],
    "temperature_ramp": ["temperature_ramp"],
    "dac_limit": ["dac_limit_high", "dac_limit_low"],
    "residual_at_acceptance_edge": ["residual_edge_plus_1000ppm", "residual_edge_minus_1000ppm"],
}

LOCK_CASES = ("lock_plus_1000ppm", "lock_minus_1000ppm")
CALIBRATION_CASE = "ring_out_of_range"

LINE = re.compile(r"case (\w+) (pass|miss)((?: \w+=\S*)*)")


class LogicSimError(RuntimeError):
    pass


def parse_results(text, expected):
    """Result lines as {case: (passed, {key: text})}, in the order of `expected`.

    Every line must parse, each case must appear exactly once, and every expected case
    must be there.
    """
    results = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = LINE.fullmatch(line)
        if match is None:
            raise LogicSimError(f"result line {number} does not parse: {line!r}")
        name = match.group(1)
        if name in results:
            raise LogicSimError(f"case {name} reported twice")
        figures = dict(field.split("=", 1) for field in match.group(3).split())
        results[name] = (match.group(2) == "pass", figures)
    missing = [name for name in expected if name not in results]
    if missing:
        raise LogicSimError(f"no result line for {', '.join(missing)}")
    extra = [name for name in results if name not in expected]
    if extra:
        raise LogicSimError(f"unexpected result lines for {', '.join(extra)}")
    return {name: results[name] for name in expected}


def figures(results, reset_unknown_outputs):
    """Figures of the logic bench from the case results and the reset test.

    lock_time_us is the slower of the two normal locks, and is left out when either
    of them found no lock.
    """
    for name in LOCK_CASES + (CALIBRATION_CASE,):
        if name not in results:
            raise LogicSimError(f"no result for case {name}")
    values = {
        "failures": sum(not passed for passed, _ in results.values()),
        "cases": len(results),
        "calibration_failure_flagged": int(results[CALIBRATION_CASE][1].get("flagged") == "1"),
        "reset_unknown_outputs": int(reset_unknown_outputs),
    }
    times = [results[name][1].get("lock_time_us") for name in LOCK_CASES]
    if all(passed for passed, _ in (results[name] for name in LOCK_CASES)) and None not in times:
        values["lock_time_us"] = max(float(time) for time in times)
    return values


def fresh_typical_params(path=None, root=None):
    """The typical parameter set's path, once its source digest matches the tree's.

    A set made before a source changed would judge the logic on a superseded lane, so a
    stale set, or one that records no digest, raises LogicSimError.
    """
    path = Path(path or TYPICAL_PARAMS)
    try:
        params = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise LogicSimError(f"cannot read the typical parameter set {path}: {error}") from None
    try:
        sources.check(params, root or ROOT, name=f"typical parameter set {path}")
    except sources.StaleSources as error:
        raise LogicSimError(str(error)) from None
    return path


def failed_tests(results_xml):
    """Names of cocotb tests that failed or errored in a results file."""
    path = Path(results_xml)
    if not path.is_file():
        raise LogicSimError(f"cocotb wrote no results file {path}")
    failed = []
    for case in ElementTree.parse(path).iter("testcase"):
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    return failed


def _runner():
    from cocotb_tools.runner import get_runner
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise LogicSimError("iverilog and vvp must be on PATH")
    return get_runner("icarus")


def run(tests, params_path, workdir=None, env=None, sources=None, toplevel=TOPLEVEL,
        module=MODULE, module_dir=COCOTB_DIR, expected=None):
    """Build rx_logic and run cocotb `tests`; result lines parsed by parse_results.

    `expected` lists the case names the tests must report, by default from CASES.
    Raises LogicSimError when the build or the simulator fails, a test crashes, or a
    result line is missing or garbled.
    """
    tests = list(tests)
    if expected is None:
        expected = [name for test in tests for name in CASES.get(test, [test])]
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise LogicSimError(f"missing parameter file {params_path}")
    sources = [Path(path).resolve() for path in (sources or rtl.LOGIC_SOURCES)]
    for path in sources:
        if not path.is_file():
            raise LogicSimError(f"missing source {path}")

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(workdir).resolve() if workdir is not None else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        results_path = folder / "results.txt"
        results_path.unlink(missing_ok=True)
        results_xml = folder / "results.xml"
        results_xml.unlink(missing_ok=True)
        log = folder / "sim.log"

        # the runner hands sys.path to the simulator's Python
        for entry in (str(module_dir), str(COCOTB_DIR), str(ROOT)):
            if entry not in sys.path:
                sys.path.insert(0, entry)

        runner = _runner()
        try:
            runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=folder / "build",
                         timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
        except (RuntimeError, SystemExit) as error:
            text = (folder / "build.log").read_text() if (folder / "build.log").exists() else ""
            raise LogicSimError(f"iverilog failed ({error}):\n{text.strip()}") from None

        environment = {"RXLANE_LOGIC_PARAMS": str(params_path),
                       "RXLANE_LOGIC_RESULTS": str(results_path)}
        environment.update(env or {})
        try:
            runner.test(test_module=module, hdl_toplevel=toplevel, testcase=tests,
                        build_dir=folder / "build", test_dir=folder, extra_env=environment,
                        results_xml=str(results_xml), log_file=log, seed=1)
        except (RuntimeError, SystemExit) as error:
            raise LogicSimError(f"simulator failed ({error}), log in {log}:\n"
                                f"{_tail(log)}") from None

        crashed = failed_tests(results_xml)
        if crashed:
            raise LogicSimError(f"cocotb tests failed: {', '.join(crashed)}; log in {log}:\n"
                                f"{_tail(log)}")
        if not results_path.is_file():
            raise LogicSimError(f"no result lines written; log in {log}")
        return parse_results(results_path.read_text(), expected)


def _tail(path, lines=30):
    path = Path(path)
    if not path.is_file():
        return ""
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


def lock_time_us(params_path, ppm, workdir=None):
    """Time from START to LOCKED of rx_logic around the model with these parameters."""
    results = run(["lock_at_ppm"], params_path, workdir=workdir,
                  env={"RXLANE_LOGIC_PPM": repr(float(ppm))})
    passed, figures = results["lock_at_ppm"]
    if not passed:
        raise LogicSimError(f"no lock at {ppm} ppm: {figures}")
    return float(figures["lock_time_us"])
