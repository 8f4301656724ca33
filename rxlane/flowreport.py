"""Figures of the routed logic from the OpenROAD flow's reports."""

import json
import re
from pathlib import Path


class FlowReportError(RuntimeError):
    pass


CORNERS = ("slow", "fast")


def read_corners(text):
    """Worst setup and hold slack (ns) at each corner from the corner report."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("setup", "hold"):
            raise FlowReportError(f"corner report line {number} not understood: {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowReportError(f"corner report line {number} has no slack: {line!r}") from None
        if value != value:
            raise FlowReportError(f"corner report line {number} has no slack: {line!r}")
        slacks[(fields[0], fields[1])] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowReportError(f"corner report lacks {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    """Smallest slack of one check over the corners, with the corner that gave it."""
    corner = min(CORNERS, key=lambda name: slacks[(name, check)])
    return slacks[(corner, check)], corner


def derate_pct(sdc):
    """Derate in % as written to the final SDC: the smaller of the early and late ones."""
    factors = {}
    for line in sdc.splitlines():
        fields = line.split()
        if fields[:1] != ["set_timing_derate"]:
            continue
        if len(fields) != 3 or fields[1] not in ("-early", "-late"):
            raise FlowReportError(f"derate not understood: {line.strip()!r}")
        factors[fields[1]] = float(fields[2])
    if set(factors) != {"-early", "-late"}:
        raise FlowReportError("the final SDC lacks an early or a late derate")
    return 100.0 * min(1.0 - factors["-early"], factors["-late"] - 1.0)


def read_metrics(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise FlowReportError(f"missing flow metrics {path}") from None
    except json.JSONDecodeError as error:
        raise FlowReportError(f"garbled flow metrics {path}: {error}") from None


def metric(metrics, key):
    if key not in metrics:
        raise FlowReportError(f"flow metrics lack {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowReportError(f"flow metric {key} is not a number: {value!r}")
    return value


def route_violations(metrics):
    return int(metric(metrics, "detailedroute__route__drc_errors"))


def cell_count(metrics):
    """Standard cells of the finished design, without fill and tap cells."""
    return int(metric(metrics, "finish__design__instance__count__stdcell")
               - metric(metrics, "finish__design__instance__count__class:tap_cell"))


def cell_area(metrics):
    """Area (um2) of those cells."""
    return float(metric(metrics, "finish__design__instance__area__stdcell")
                 - metric(metrics, "finish__design__instance__area__class:tap_cell"))


def die_area(metrics):
    return float(metric(metrics, "finish__design__die__area"))


# GNU time's line at the end of every step's log
ELAPSED = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d*)?)\[h:\]min:sec\. "
                     r"CPU time: user (\d+(?:\.\d*)?) sys (\d+(?:\.\d*)?) ")


def step_time(text):
    """Wall and CPU seconds of one flow step from its log."""
    found = [ELAPSED.search(line) for line in text.splitlines() if "Elapsed time" in line]
    if len(found) != 1 or found[0] is None:
        raise FlowReportError("step log has no single elapsed-time line")
    hours, minutes, seconds, user, system = found[0].groups()
    wall = 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)
    return wall, float(user) + float(system)


def step_times(folder):
    """(step, wall s, CPU s) of every finished step in a flow's log folder, in flow order."""
    folder = Path(folder)
    logs = sorted(path for path in folder.glob("*.log") if not path.name.endswith(".tmp.log"))
    if not logs:
        raise FlowReportError(f"no step logs in {folder}")
    times = []
    for path in logs:
        try:
            wall, cpu = step_time(path.read_text(errors="replace"))
        except FlowReportError as error:
            raise FlowReportError(f"{path.name}: {error}") from None
        times.append((path.name[:-len(".log")], wall, cpu))
    return times
