import pytest

from rxlane import logicsim

CASES = logicsim.ROOT / "tests" / "cases"
PARAMS = CASES / "logic_params.json"


def run(test, tmp_path, expected=None):
    return logicsim.run([test], PARAMS, workdir=tmp_path, sources=[CASES / "logic_top.sv"],
                        toplevel="logic_top", module="logic_results", module_dir=CASES,
                        expected=expected or [test])


def test_parse_reads_verdicts_and_figures():
    text = "case a pass lock_time_us=55.3\n\ncase b miss reason=no_lock state=9\n"
    results = logicsim.parse_results(text, ["b", "a"])
    assert list(results) == ["b", "a"]
    assert results["a"] == (True, {"lock_time_us": "55.3"})
    assert results["b"] == (False, {"reason": "no_lock", "state": "9"})


@pytest.mark.parametrize("text", ["case a passed x=1", "case a pass x = 1", "a pass",
                                  "case a pass\ncase a pass", "case a pass\ncase c pass"])
def test_parse_rejects_garbled_repeated_or_extra_lines(text):
    with pytest.raises(logicsim.LogicSimError):
        logicsim.parse_results(text, ["a"])


def test_parse_rejects_a_missing_case():
    with pytest.raises(logicsim.LogicSimError, match="no result line for b"):
        logicsim.parse_results("case a pass\n", ["a", "b"])


def test_simulation_result_is_read(tmp_path):
    results = run("good", tmp_path)
    assert results == {"good": (True, {"lock_time_us": "55.3", "state": "6"})}


def test_garbled_line_from_simulation_fails(tmp_path):
    with pytest.raises(logicsim.LogicSimError, match="does not parse"):
        run("garbled", tmp_path)


def test_missing_line_from_simulation_fails(tmp_path):
    with pytest.raises(logicsim.LogicSimError, match="no result line"):
        run("silent", tmp_path)


def test_simulator_exiting_non_zero_fails(tmp_path):
    with pytest.raises(logicsim.LogicSimError, match="simulator failed"):
        run("exits", tmp_path)


def test_crashed_test_fails(tmp_path):
    with pytest.raises(logicsim.LogicSimError, match="crashes"):
        run("crashes", tmp_path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(logicsim.LogicSimError, match="missing parameter file"):
        logicsim.run(["good"], tmp_path / "none.json", workdir=tmp_path,
                     sources=[CASES / "logic_top.sv"], toplevel="logic_top",
                     module="logic_results", module_dir=CASES)


def results(plus="55.3", minus="57.1", flagged="1", miss=()):
    table = {"lock_plus_1000ppm": (True, {"lock_time_us": plus}),
             "lock_minus_1000ppm": (True, {"lock_time_us": minus}),
             "ring_out_of_range": (flagged == "1", {"flagged": flagged}),
             "drift_to_vref_hi": (True, {})}
    for name in miss:
        table[name] = (False, table[name][1])
    return table


def test_figures_count_cases_and_misses():
    values = logicsim.figures(results(miss=["drift_to_vref_hi"]), 2)
    assert values == {"failures": 1, "cases": 4, "calibration_failure_flagged": 1,
                      "reset_unknown_outputs": 2, "lock_time_us": 57.1}


def test_figures_take_the_slower_lock_in_either_order():
    assert logicsim.figures(results("55.3", "57.1"), 0)["lock_time_us"] == 57.1
    assert logicsim.figures(results("57.1", "55.3"), 0)["lock_time_us"] == 57.1


def test_figures_flag_only_a_flagged_error():
    values = logicsim.figures(results(flagged="0"), 0)
    assert values["calibration_failure_flagged"] == 0
    assert values["failures"] == 1


def test_figures_leave_out_lock_time_without_lock():
    values = logicsim.figures(results(miss=["lock_minus_1000ppm"]), 0)
    assert "lock_time_us" not in values
    assert values["failures"] == 1


def test_figures_need_the_lock_and_calibration_cases():
    table = results()
    del table["ring_out_of_range"]
    with pytest.raises(logicsim.LogicSimError, match="ring_out_of_range"):
        logicsim.figures(table, 0)
