"""What a command bench gets from signoff, and its log."""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class Log:
    """Lines to a file in the run folder and to stderr."""

    def __init__(self, path):
        self.handle = open(path, "w")

    def __call__(self, text):
        self.handle.write(text + "\n")
        self.handle.flush()
        sys.stderr.write(text + "\n")


def environment(name):
    """Header, netlist, run folder, corner and supply of a command bench run."""
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [key for key in need if not os.environ.get(key)]
    if missing:
        raise SystemExit(f"{name}: {', '.join(missing)} not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise SystemExit(f"{name}: SIGNOFF_VDD is not a number: "
                         f"{os.environ['SIGNOFF_VDD']!r}") from None
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / name).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "workdir": workdir,
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": vdd,
    }


def cpu_seconds():
    """CPU seconds of this process and of every child it has waited for (ngspice runs)."""
    return sum(usage.ru_utime + usage.ru_stime for usage in
               (resource.getrusage(who) for who in (resource.RUSAGE_SELF,
                                                    resource.RUSAGE_CHILDREN)))


def print_cpu(out=None):
    """The bench's own CPU seconds as a figure line, last in its output."""
    print(f"bench_cpu_s = {cpu_seconds():.1f}", file=out or sys.stdout, flush=True)
