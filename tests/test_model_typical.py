import importlib.util
import json
import shutil
from pathlib import Path

import pytest

from rxlane import logicsim, sources
from rxlane.model import typical
from rxlane.model.typical import thin

CASES = Path(__file__).parent / "cases"
MODEL_PARAMS = CASES / "model_params_interim.json"


def params_with(wave, dt=6.25e-12):
    return {"pulses": {"dt_s": dt, "t0_s": 0.0,
                       "codes": {"0": {"victim": wave, "left": wave, "right": wave}}}}


def test_thin_resamples_a_ramp_exactly():
    wave = [0.001 * index for index in range(41)]
    result = thin(params_with(wave))
    thinned = result["pulses"]["codes"]["0"]["victim"]
    assert result["pulses"]["dt_s"] == 25e-12
    assert len(thinned) == 11
    assert thinned[1] == pytest.approx(0.004)
    assert thinned[-1] == pytest.approx(0.040)


def test_thin_keeps_the_source_and_rounds():
    wave = [0.1234567891] * 9
    source = params_with(wave)
    result = thin(source)
    assert source["pulses"]["codes"]["0"]["victim"] == wave
    assert result["pulses"]["codes"]["0"]["left"][0] == 0.123457


def test_thin_refuses_garbled_pulses():
    with pytest.raises(KeyError):
        thin({"pulses": {"codes": {}}})
    with pytest.raises((TypeError, ValueError)):
        thin(params_with(["high", "low"]))


@pytest.fixture
def tree(tmp_path):
    """The digest's sources, copied under tmp_path."""
    folder = tmp_path / "tree"
    for name in sources.files():
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(sources.ROOT / name, target)
    return folder


def write_set(tree, tmp_path, *extra):
    output = tmp_path / "typical_params.json"
    typical.main([str(MODEL_PARAMS), str(output), *extra], root=tree)
    return output


def test_set_records_its_sources(tree, tmp_path):
    written = json.loads(write_set(tree, tmp_path).read_text())
    assert written["sources"]["digest"] == sources.digest(tree)
    assert sorted(written["sources"]["files"]) == sources.files(tree)
    assert list(written)[:2] == ["generated_by", "sources"]
    sources.check(written, tree)


def test_set_refuses_sources_that_moved_during_the_run(tree, tmp_path):
    before = sources.digest(tree)
    write_set(tree, tmp_path, "--sources-before", before)
    (tree / "spice" / "lane.sp").write_text("* changed\n")
    with pytest.raises(SystemExit, match="sources changed during the model run"):
        write_set(tree, tmp_path, "--sources-before", before)


def test_set_refuses_another_corner(tree, tmp_path):
    params = json.loads(MODEL_PARAMS.read_text())
    params["corner"] = "ss_n40C_1v71"
    source = tmp_path / "params.json"
    source.write_text(json.dumps(params))
    with pytest.raises(SystemExit, match="not tt_27C_1v80"):
        typical.main([str(source), str(tmp_path / "out.json")], root=tree)


def test_logic_bench_takes_a_fresh_set(tree, tmp_path):
    path = write_set(tree, tmp_path)
    assert logicsim.fresh_typical_params(path, root=tree) == path


@pytest.mark.parametrize("name", ["xschem/strongarm.sch", "spice/cdr.sp"])
def test_logic_bench_refuses_a_changed_netlist(tree, tmp_path, name):
    path = write_set(tree, tmp_path)
    with open(tree / name, "a") as handle:
        handle.write("* one more line\n")
    with pytest.raises(logicsim.LogicSimError, match=f"{name} differ.*make typical-params"):
        logicsim.fresh_typical_params(path, root=tree)


def test_logic_bench_refuses_a_set_without_digest(tree, tmp_path):
    path = tmp_path / "typical_params.json"
    path.write_text(MODEL_PARAMS.read_text())
    with pytest.raises(logicsim.LogicSimError, match="records no source digest"):
        logicsim.fresh_typical_params(path, root=tree)


def test_logic_bench_refuses_a_garbled_digest(tree, tmp_path):
    path = write_set(tree, tmp_path)
    params = json.loads(path.read_text())
    params["sources"]["digest"] = params["sources"]["digest"][::-1]
    path.write_text(json.dumps(params))
    with pytest.raises(logicsim.LogicSimError, match="other sources than the tree's"):
        logicsim.fresh_typical_params(path, root=tree)
    params["sources"]["digest"] = "not a digest"
    path.write_text(json.dumps(params))
    with pytest.raises(logicsim.LogicSimError, match="garbled source digest"):
        logicsim.fresh_typical_params(path, root=tree)


def test_logic_bench_refuses_an_unreadable_set(tmp_path):
    path = tmp_path / "typical_params.json"
    path.write_text("{\"sources\": ")
    with pytest.raises(logicsim.LogicSimError, match="cannot read"):
        logicsim.fresh_typical_params(path)
    with pytest.raises(logicsim.LogicSimError, match="cannot read"):
        logicsim.fresh_typical_params(tmp_path / "missing.json")


def test_logic_bench_exits_on_a_stale_set_before_simulating(tmp_path, monkeypatch, capsys):
    spec = importlib.util.spec_from_file_location("logic_bench",
                                                  logicsim.ROOT / "benches" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    stale = tmp_path / "typical_params.json"
    stale.write_text(MODEL_PARAMS.read_text())
    monkeypatch.setattr(logicsim, "TYPICAL_PARAMS", stale)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))

    def no_simulation(*args, **kwargs):
        raise AssertionError("simulated on a stale set")

    monkeypatch.setattr(bench.rtl, "run_reset_test", no_simulation)
    monkeypatch.setattr(logicsim, "run", no_simulation)
    assert bench.main() != 0
    error = capsys.readouterr().err
    assert "logic bench refused" in error and "make typical-params" in error
