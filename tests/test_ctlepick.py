import pytest

from rxlane.ctlepick import EDGE, UI, choose

PAIRING = {"left_lag": 3, "left_offset_ui": 0.5, "right_lag": 70, "right_offset_ui": 0.125}


def eyes(heights, best_at=2e-9):
    return {code: {"worst": {"height_v": height, "t_best_s": best_at + code * 1e-12,
                             "height_pairing": dict(PAIRING, left_lag=code)}}
            for code, height in heights.items()}


def test_largest_worst_eye_wins_in_either_order():
    assert choose(eyes({3: 0.20, 4: 0.25}))["code"] == 4
    assert choose(eyes({3: 0.25, 4: 0.20}))["code"] == 3


def test_delay_is_the_best_instant_after_the_bit_centre():
    picked = choose(eyes({0: 0.1, 5: 0.3}))
    assert picked["eye"] == 0.3
    assert picked["delay"] == pytest.approx(2e-9 + 5e-12 - (UI + EDGE) / 2, abs=1e-18)
    assert picked["pairing"]["left_lag"] == 5
    assert set(picked["scores"]) == {0, 5}


def test_no_codes_fail():
    with pytest.raises(ValueError):
        choose({})
