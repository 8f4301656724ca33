"""Running ngspice in batch and reading what it wrote."""

import subprocess
from pathlib import Path

import numpy as np

FATAL = ("error", "could not find", "singular matrix", "timestep too small", "aborted")


class SimulationError(RuntimeError):
    pass


def run(deck, workdir, log_name=None, timeout=3600):
    """Run one deck in batch with one thread; raise when ngspice fails."""
    workdir = Path(workdir).resolve()
    deck = Path(deck).resolve()
    log = workdir / (log_name or deck.with_suffix(".log").name)
    # hsa as in the kit's own start-up file, so multi-finger devices take the bin of their finger
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, stdout=out,
                                stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode}, see {log}")
    for line in text.lower().splitlines():
        if line.startswith(("error", "fatal")) or "timestep too small" in line \
                or "singular matrix" in line:
            raise SimulationError(f"ngspice reported '{line.strip()}', see {log}")
    return text


def read_table(path, names=None):
    """Columns of a `wrdata` file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    with open(path) as handle:
        header = handle.readline().split()
    if not header:
        raise SimulationError(f"{path} is empty")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 2:
        raise SimulationError(f"{path} has {data.shape} values for {len(header)} names")
    table = {name.lower(): data[:, column] for column, name in enumerate(header)}
    for name in names or ():
        if name.lower() not in table:
            raise SimulationError(f"{path} lacks {name}")
    return table


def transient(lines, stop, step, vectors, workdir, name):
    """Run the deck lines with one transient and read the vectors it wrote."""
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
               f"wrdata {name}.dat " + " ".join(vectors), ".endc", ".end"]
    deck.write_text("\n".join(list(lines) + control) + "\n")
    run(deck, workdir)
    return read_table(workdir / f"{name}.dat", vectors)
