import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "margins", Path(__file__).resolve().parents[1] / "doc" / "margins.py")
margins = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(margins)


def test_margin_against_each_kind_of_limit():
    assert margins.margin_pct(326.2, 70, None) == pytest.approx(366.0)
    assert margins.margin_pct(1.443, None, 1.5) == pytest.approx(3.8)
    assert margins.margin_pct(1.03, 1.0, 1.5) == pytest.approx(3.0)
    assert margins.margin_pct(1.6, 1.0, 1.5) == pytest.approx(-6.6667, abs=1e-3)
    assert margins.margin_pct(0, None, 0) is None


def test_worst_corner_in_either_order():
    values = [("tt_27C_1v80", 1.339, ""), ("ss_110C_1v71", 1.030, ""), ("ff_n40C_1v89", 1.443, "")]
    assert margins.worst(values, 1.0, 1.5)[0] == "ss_110C_1v71"
    assert margins.worst(values[::-1], 1.0, 1.5)[0] == "ss_110C_1v71"
    assert margins.worst(values, None, 1.5)[0] == "ff_n40C_1v89"
    errors = [("tt_27C_1v80", 0, ""), ("ss_110C_1v71", 2, "")]
    assert margins.worst(errors, None, 0)[0] == "ss_110C_1v71"
    assert margins.worst(errors[::-1], None, 0)[0] == "ss_110C_1v71"
    # past the zero limit outranks 2 % from the other
    straddle = [("tt_27C_1v80", 4.9, ""), ("ss_110C_1v71", -0.1, "")]
    assert margins.worst(straddle, 0, 5)[0] == "ss_110C_1v71"
    assert margins.worst(straddle[::-1], 0, 5)[0] == "ss_110C_1v71"


def status_of(tmp_path, limits, value):
    config = tmp_path / "edge.toml"
    config.write_text(f'[[spec]]\nname = "step"\nfigure = "b.step"\n{limits}\nunit = "%"\n')
    values = tmp_path / "edge.csv"
    values.write_text(f"row,where,value,unit,netlist\nstep,ss_110C_1v71,{value},%,layout\n")
    return margins.table([(config, values)]).rstrip().rsplit("- ", 1)[1]


@pytest.mark.parametrize("limits, value, status", [
    ("min = 1.0", 1.001, "met"), ("min = 1.0", 0.999, "missed"), ("min = 1.0", 1.0, "met"),
    ("max = 1.5", 1.499, "met"), ("max = 1.5", 1.501, "missed"), ("max = 0", 0, "met"),
    ("max = 0", 1, "missed"), ("min = 1.0\nmax = 1.5", 0.999, "missed"),
    ("min = 1.0\nmax = 1.5", 1.501, "missed"),
])
def test_status_just_inside_and_outside(tmp_path, limits, value, status):
    assert status_of(tmp_path, limits, value) == status


def test_table_from_values(tmp_path):
    config = tmp_path / "block.toml"
    config.write_text('[[spec]]\nname = "step"\nfigure = "b.step"\nmin = 1.0\nmax = 1.5\n'
                      'unit = "%"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nstep,tt_27C_1v80,1.339,%,layout\n"
                      "step,ss_110C_1v71,1.03,%,layout\n")
    text = margins.table([(config, values)])
    assert "1 to 1.5 %" in text and "ss_110C_1v71" in text and "3.0" in text
    assert "missed" not in text
    values.write_text("row,where,value,unit,netlist\nstep,tt_27C_1v80,1.6,%,layout\n")
    assert "missed" in margins.table([(config, values)])


def test_rows_through_includes_and_stretch(tmp_path, monkeypatch):
    monkeypatch.setattr(margins, "ROOT", tmp_path)
    (tmp_path / "rows.toml").write_text('[[spec]]\nname = "pull_in"\nfigure = "m.ui"\nmax = 60\n'
                                        'unit = "UI"\nstretch = true\n')
    config = tmp_path / "lane.toml"
    config.write_text('include = ["rows.toml"]\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\npull_in,tt_27C_1v80,59\npull_in,ff_n40C_1v89,61\n")
    text = margins.table([(config, values)])
    assert "pull_in (stretch)" in text and "ff_n40C_1v89" in text and "missed" in text


@pytest.mark.parametrize("text", [
    "row,where,value\nstep,tt_27C_1v80,fast\n",
    "step;tt;1.3\n",
    "row,where,value\nother,tt_27C_1v80,1.0\n",
    "row,where,value\nstep,tt_27C_1v80,nan\n",
    "row,where,value\n",
])
def test_garbled_or_unknown_values_fail(tmp_path, text):
    config = tmp_path / "block.toml"
    config.write_text('[[spec]]\nname = "step"\nfigure = "b.step"\nmax = 1.5\nunit = "%"\n')
    values = tmp_path / "values.csv"
    values.write_text(text)
    with pytest.raises(margins.MarginError):
        margins.table([(config, values)])


def test_absent_values_fail(tmp_path):
    config = tmp_path / "block.toml"
    config.write_text('[[spec]]\nname = "step"\nfigure = "b.step"\nmax = 1.5\nunit = "%"\n')
    with pytest.raises(FileNotFoundError):
        margins.table([(config, tmp_path / "absent.csv")])


def test_row_without_value_fails(tmp_path):
    config = tmp_path / "block.toml"
    config.write_text('[[spec]]\nname = "step"\nfigure = "b.step"\nmax = 1.5\n'
                      '[[spec]]\nname = "band"\nfigure = "b.band"\nmin = 5\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\nstep,tt_27C_1v80,1.3\n")
    with pytest.raises(margins.MarginError, match="band"):
        margins.table([(config, values)])


def test_command_exits_non_zero(tmp_path):
    config = tmp_path / "block.toml"
    config.write_text('[[spec]]\nname = "step"\nfigure = "b.step"\nmax = 1.5\n')
    with pytest.raises(SystemExit) as stop:
        margins.main([f"{config}:{tmp_path / 'absent.csv'}"])
    assert stop.value.code not in (0, None)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = step\n")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\nstep,tt_27C_1v80,1.3\n")
    with pytest.raises(SystemExit) as stop:
        margins.main([f"{garbled}:{values}"])
    assert stop.value.code not in (0, None)
