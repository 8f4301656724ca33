import json
import shutil
from pathlib import Path

import pytest

from rxlane import training
from rxlane.model.lane import DEFAULT_PAIRING, LaneModel

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "rtl" / "cocotb" / "typical_params.json"
CASES = ROOT / "tests" / "cases"
PAIRINGS = {code: DEFAULT_PAIRING for code in range(8)}
LINE = {"status": "ok", "lane_result": "1", "ctle": "4", "range": "3-6", "band": "9",
        "dac": "31", "acq_dac": "31", "errors": "x,x,x,0,0,0,0,x",
        "bits": "x,x,x,33200,33160,33160,33160,x", "v_int_codes": "x,x,x,0.93,0.94,0.93,0.94,x",
        "v_int": "0.936", "time_us": "341.7"}


def test_rtl_line_parses():
    result = training.parse_rtl(LINE, PAIRINGS)
    assert result["ctle"] == 4 and result["range"] == (3, 6)
    assert [entry["locked"] for entry in result["per_code"]] == [False] * 3 + [True] * 4 + [False]
    assert result["per_code"][4]["bits"] == 33160
    assert result["time_s"] == pytest.approx(341.7e-6)


@pytest.mark.parametrize("key, value", [
    ("errors", "x,x,0,0,0,0,x"), ("ctle", "four"), ("ctle", "9"), ("status", "fine"),
    ("range", "3"), ("v_int", None)])
def test_garbled_rtl_line_fails(key, value):
    line = dict(LINE)
    if value is None:
        del line[key]
    else:
        line[key] = value
    with pytest.raises(training.TrainingError):
        training.parse_rtl(line, PAIRINGS)


def test_code_mismatches_count_each_code():
    chosen = {"ctle": 4, "band": 9, "acq_dac": 31, "dac": 30}
    assert training.code_mismatches(chosen, dict(chosen, dac=33)) == 0
    assert training.code_mismatches(chosen, dict(chosen, ctle=3)) == 1
    assert training.code_mismatches(dict(chosen, band=8, acq_dac=40), chosen) == 2
    with pytest.raises(KeyError):
        training.code_mismatches(chosen, {"ctle": 4})


def test_trace_plot(tmp_path):
    result = training.parse_rtl(LINE, PAIRINGS)
    path = training.plot_trace({"model": result, "rtl": result}, tmp_path / "trace.png")
    assert path.stat().st_size > 10000


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_and_rtl_choose_alike_with_a_closed_code(tmp_path):
    params = json.loads(PARAMS.read_text())
    library = training.build(tmp_path / "libtrain.so")
    open_eyes = training.train_on_model(params, PAIRINGS, library=library)
    closed = LaneModel(params, ppm=1000.0, seed=1)
    closed.close_eye(5)
    model = training.train_model(closed, PAIRINGS, library)
    rtl = training.train_on_rtl(params, PAIRINGS, tmp_path / "rtl", library=library,
                                module="training_closed", module_dir=CASES)

    assert open_eyes["per_code"][5]["pass"] and open_eyes["per_code"][6]["pass"]
    for result in (model, rtl):
        assert result["status"] == "ok"
        assert not result["per_code"][5]["locked"]
        # the code after the closed one is still counted locked, on the same acquisition
        assert result["per_code"][6]["pass"]
        assert result["acq_dac"] == open_eyes["acq_dac"]
        assert result["range"][1] < 5
    assert (model["ctle"], model["band"], model["acq_dac"], model["range"]) == \
        (rtl["ctle"], rtl["band"], rtl["acq_dac"], rtl["range"])
