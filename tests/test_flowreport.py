import json
import shutil
from pathlib import Path

import pytest

from rxlane import flowreport
from rxlane.flowreport import FlowReportError

CORNERS = """slow setup 0.8120
slow hold 0.3010
fast setup 3.5000
fast hold 0.1500
"""


def test_worst_of_the_corners():
    slacks = flowreport.read_corners(CORNERS)
    assert flowreport.worst(slacks, "setup") == (0.812, "slow")
    assert flowreport.worst(slacks, "hold") == (0.15, "fast")


def test_worst_in_either_order():
    swapped = CORNERS.replace("slow", "other").replace("fast", "slow").replace("other", "fast")
    slacks = flowreport.read_corners(swapped)
    assert flowreport.worst(slacks, "setup") == (0.812, "fast")
    assert flowreport.worst(slacks, "hold") == (0.15, "slow")


def test_negative_slack_keeps_its_sign():
    slacks = flowreport.read_corners(CORNERS.replace("fast hold 0.1500", "fast hold -0.0400"))
    assert flowreport.worst(slacks, "hold") == (-0.04, "fast")


@pytest.mark.parametrize("text", [
    "",
    CORNERS.replace("fast hold 0.1500\n", ""),
    CORNERS.replace("0.3010", "none"),
    CORNERS.replace("0.3010", "nan"),
    CORNERS + "worst slack max -1.2\n",
])
def test_missing_or_garbled_corner_report_fails(text):
    with pytest.raises(FlowReportError):
        flowreport.read_corners(text)


def test_derate_as_written():
    sdc = "create_clock -period 6.4 [get_ports clk]\nset_timing_derate -early 0.9500\n" \
          "set_timing_derate -late 1.0500\n"
    assert flowreport.derate_pct(sdc) == pytest.approx(5.0)


def test_derate_takes_the_smaller_side():
    assert flowreport.derate_pct("set_timing_derate -early 0.90\nset_timing_derate -late 1.05\n") \
        == pytest.approx(5.0)
    assert flowreport.derate_pct("set_timing_derate -early 0.95\nset_timing_derate -late 1.10\n") \
        == pytest.approx(5.0)
    assert flowreport.derate_pct("set_timing_derate -early 0.90\nset_timing_derate -late 1.10\n") \
        == pytest.approx(10.0)


@pytest.mark.parametrize("sdc", [
    "set_timing_derate -early 0.95\n",
    "create_clock -period 6.4 [get_ports clk]\n",
    "set_timing_derate -early 0.95\nset_timing_derate -cell_delay -late 1.05\n",
])
def test_missing_or_partial_derate_fails(sdc):
    with pytest.raises(FlowReportError):
        flowreport.derate_pct(sdc)


def test_metrics(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 3,
                                "finish__design__instance__count__stdcell": 2410,
                                "finish__design__instance__count__class:tap_cell": 400,
                                "finish__design__instance__area__stdcell": 31000.5,
                                "finish__design__instance__area__class:tap_cell": 500.5,
                                "finish__design__die__area": 79202.8}))
    metrics = flowreport.read_metrics(path)
    assert flowreport.route_violations(metrics) == 3
    assert flowreport.cell_count(metrics) == 2010
    assert flowreport.cell_area(metrics) == pytest.approx(30500.0)
    assert flowreport.die_area(metrics) == pytest.approx(79202.8)
    del metrics["finish__design__instance__count__class:tap_cell"]
    with pytest.raises(FlowReportError):
        flowreport.cell_count(metrics)


def test_missing_or_garbled_metrics_fail(tmp_path):
    with pytest.raises(FlowReportError):
        flowreport.read_metrics(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"detailedroute__route__drc_errors\": ")
    with pytest.raises(FlowReportError):
        flowreport.read_metrics(garbled)
    with pytest.raises(FlowReportError):
        flowreport.route_violations({})
    with pytest.raises(FlowReportError):
        flowreport.route_violations({"detailedroute__route__drc_errors": "ERR"})


LOGS = Path(__file__).parent / "cases" / "flow_logs"


def test_step_times_in_flow_order():
    times = flowreport.step_times(LOGS)
    assert [step for step, _, _ in times] == ["1_2_yosys", "5_2_route", "6_report"]
    assert times[0][1:] == pytest.approx((8.97, 9.07))
    assert times[1][1:] == pytest.approx((551.73, 878.73))
    assert times[2][1:] == pytest.approx((3723.5, 3721.0))


def test_unfinished_step_left_out(tmp_path):
    shutil.copytree(LOGS, tmp_path, dirs_exist_ok=True)
    (tmp_path / "6_1_fill.tmp.log").write_text("Running density_fill.tcl, stage 6_1_fill\n")
    assert [step for step, _, _ in flowreport.step_times(tmp_path)] == \
        ["1_2_yosys", "5_2_route", "6_report"]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Elapsed time", "Elapsed"),
    lambda text: text.replace("9:11.73", "9:1x.73"),
    lambda text: text.replace("user 876.46", "user"),
    lambda text: text + text,
])
def test_missing_or_garbled_step_time_fails(tmp_path, change):
    shutil.copytree(LOGS, tmp_path, dirs_exist_ok=True)
    route = tmp_path / "5_2_route.log"
    route.write_text(change(route.read_text()))
    with pytest.raises(FlowReportError):
        flowreport.step_times(tmp_path)


def test_no_step_logs_fails(tmp_path):
    with pytest.raises(FlowReportError):
        flowreport.step_times(tmp_path)
    with pytest.raises(FlowReportError):
        flowreport.step_times(tmp_path / "absent")
