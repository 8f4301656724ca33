#!/usr/bin/env python3
"""Flow bench (command bench `flow`): the receive logic through the stock OpenROAD flow."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rxlane.bench import print_cpu  # noqa: E402
from rxlane import flowreport  # noqa: E402

STAGES = Path("sky130hd") / "rx_logic" / "base"


def print_steps(folder):
    """Each finished step's time from the flow's own logs, also after a failed run."""
    try:
        steps = flowreport.step_times(folder)
    except flowreport.FlowReportError as error:
        print(f"flow step times not read: {error}", file=sys.stderr)
        return False
    for step, wall, cpu in steps:
        print(f"# step {step:<24} {wall:7.1f} s wall {cpu:7.1f} s CPU")
    print(f"# steps in all {sum(wall for _, wall, _ in steps):.1f} s wall "
          f"{sum(cpu for _, _, cpu in steps):.1f} s CPU")
    return True


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "flow")).resolve() / "flow"
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    # Routing gains little past four threads beside the other benches in CI
    environment = dict(os.environ, FLOW_WORK=str(work), FLOW_CORES="4")
    with open(log, "w") as output:
        done = subprocess.run([str(ROOT / "flow" / "run_flow.sh")], stdout=output,
                              stderr=subprocess.STDOUT, env=environment)
    steps_read = print_steps(work / "logs" / STAGES)
    if done.returncode != 0:
        print(f"the flow stopped with exit code {done.returncode}; see {log}", file=sys.stderr)
        return 1
    if not steps_read:
        return 1

    try:
        slacks = flowreport.read_corners((work / "reports" / STAGES / "6_corners.rpt").read_text())
        derate = flowreport.derate_pct((work / "results" / STAGES / "6_final.sdc").read_text())
        route = flowreport.read_metrics(work / "logs" / STAGES / "5_2_route.json")
        finish = flowreport.read_metrics(work / "logs" / STAGES / "6_report.json")
        violations = flowreport.route_violations(route)
        cells = flowreport.cell_count(finish)
        area = flowreport.cell_area(finish)
        die = flowreport.die_area(finish)
    except (OSError, flowreport.FlowReportError) as error:
        print(f"flow report not read: {error}", file=sys.stderr)
        return 1

    for (corner, check), slack in sorted(slacks.items()):
        print(f"# {corner} corner worst {check} slack {slack:.3f} ns")
    setup, setup_corner = flowreport.worst(slacks, "setup")
    hold, hold_corner = flowreport.worst(slacks, "hold")
    print(f"# worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"derate_pct = {derate:.2f}")
    print(f"route_violations = {violations}")
    print(f"cell_count = {cells}")
    print(f"cell_area_um2 = {area:.0f}")
    print(f"die_area_um2 = {die:.0f}")
    return 0


if __name__ == "__main__":
    status = main()
    print_cpu()
    sys.exit(status)
