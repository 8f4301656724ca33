import math

import numpy as np
import pytest

from rxlane.worst import largest_magnitude, worst, worst_value


@pytest.mark.parametrize("values", [[70.0, 85.0], [85.0, 70.0]])
def test_lowest_in_either_order(values):
    assert worst_value(values, bad="low") == 70.0


@pytest.mark.parametrize("values", [[0.1, 0.4], [0.4, 0.1]])
def test_highest_in_either_order(values):
    assert worst_value(values, bad="high") == 0.4


@pytest.mark.parametrize("runs", [
    [{"name": "height", "mv": 326.9}, {"name": "width", "mv": 331.2}],
    [{"name": "width", "mv": 331.2}, {"name": "height", "mv": 326.9}]])
def test_item_by_key(runs):
    assert worst(runs, key=lambda run: run["mv"])["name"] == "height"
    assert worst(runs, key=lambda run: run["mv"], bad="high")["name"] == "width"


@pytest.mark.parametrize("values", [[0.2, -0.3], [-0.3, 0.2]])
def test_largest_magnitude_keeps_its_sign(values):
    assert largest_magnitude(values) == -0.3


def test_numpy_figures():
    assert worst_value(np.array([3, 1, 2])) == 1
    assert worst_value([np.float64(2.5), np.float64(1.5)], bad="high") == 2.5


def test_ties_go_to_the_first():
    runs = [("a", 1.0), ("b", 1.0)]
    assert worst(runs, key=lambda run: run[1])[0] == "a"


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [1.0, None], [True, 2.0], ["1", 2.0],
                                    [1.0, math.inf]])
def test_missing_or_garbled_fails(values):
    with pytest.raises(ValueError):
        worst_value(values)


def test_unknown_direction_fails():
    with pytest.raises(ValueError):
        worst_value([1.0, 2.0], bad="min")
