import math

import pytest

from rxlane.spice import SimulationError, transient

RC = ["* rc step", "vin in 0 pwl(0 0 1p 1)", "r1 in out 1k", "c1 out 0 1p"]


def test_transient_of_an_rc_step(tmp_path):
    table = transient(RC, 3e-9, 1e-11, ["v(out)"], tmp_path, "rc")
    at_tau = table["v(out)"][abs(table["time"] - 1e-9).argmin()]
    assert at_tau == pytest.approx(1 - math.exp(-1), abs=0.01)


def test_transient_refuses_a_missing_vector(tmp_path):
    with pytest.raises(SimulationError):
        transient(RC, 1e-9, 1e-11, ["v(out)", "v(nowhere)"], tmp_path, "rc")
