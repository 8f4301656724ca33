import pytest

from rxlane.model.typical import thin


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
