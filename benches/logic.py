#!/usr/bin/env python3
"""Logic bench (command bench `logic`): Icarus reset test and cocotb cases around the model."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane.bench import print_cpu  # noqa: E402
from rxlane import logicsim, rtl  # noqa: E402


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        params = logicsim.fresh_typical_params()
    except logicsim.LogicSimError as error:
        print(f"logic bench refused: {error}", file=sys.stderr)
        return 1

    try:
        reset = rtl.run_reset_test(workdir=work / "reset")
    except rtl.RtlError as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    for name in reset["unknown"]:
        print(f"unknown after reset: {name}")

    try:
        results = logicsim.run(list(logicsim.CASES), params, workdir=work / "cocotb")
        values = logicsim.figures(results, reset["unknown_outputs"])
    except logicsim.LogicSimError as error:
        print(f"logic simulation failed: {error}", file=sys.stderr)
        return 1

    for name, (passed, details) in results.items():
        text = " ".join(f"{key}={value}" for key, value in details.items())
        print(f"case {name} {'pass' if passed else 'miss'} {text}".rstrip())
    for name, value in values.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    if "lock_time_us" not in values:
        print("no lock time: a normal lock case found no lock", file=sys.stderr)
    return 0


if __name__ == "__main__":
    status = main()
    print_cpu()
    sys.exit(status)
