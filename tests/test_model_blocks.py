import math

import numpy as np
import pytest

from rxlane.model import blocks, lane, loop

MHZ = 1e6


def linear_row(mid, slope):
    """Row at DAC_POINTS for a ring that moves slope (fraction) per code around dac 32."""
    return [mid * (1 + slope * (dac - 32)) for dac in blocks.DAC_POINTS]


def mids_falling():
    return {band: (900.0 - 25.0 * band) * MHZ for band in range(16)}


def test_whole_rows_are_kept_and_others_scaled():
    mids = mids_falling()
    rows = {0: linear_row(mids[0], 0.002), 15: linear_row(mids[15], 0.004)}
    table = blocks.fill_table(mids, rows)
    assert table[0] == pytest.approx(rows[0])
    assert table[15] == pytest.approx(rows[15])
    # band 5 lies a third of the way from band 0 to band 15
    slope = 0.002 + (0.004 - 0.002) * 5 / 15
    assert table[5] == pytest.approx(linear_row(mids[5], slope))
    assert table[5][2] == pytest.approx(mids[5])


def test_shape_beyond_the_last_row_is_the_nearest():
    mids = mids_falling()
    rows = {4: linear_row(mids[4], 0.003), 8: linear_row(mids[8], 0.005)}
    table = blocks.fill_table(mids, rows)
    assert table[0] == pytest.approx(linear_row(mids[0], 0.003))
    assert table[15] == pytest.approx(linear_row(mids[15], 0.005))


@pytest.mark.parametrize("change", [
    lambda mids, rows: mids.pop(7),
    lambda mids, rows: mids.update({3: math.nan}),
    lambda mids, rows: mids.update({3: -1.0}),
    lambda mids, rows: rows.update({0: rows[0][:4]}),
    lambda mids, rows: rows.update({0: list(reversed(rows[0]))}),
    lambda mids, rows: rows.update({16: rows[0]}),
    lambda mids, rows: rows.clear(),
])
def test_garbled_table_inputs_fail(change):
    mids = mids_falling()
    rows = {0: linear_row(mids[0], 0.002)}
    change(mids, rows)
    with pytest.raises(ValueError):
        blocks.fill_table(mids, rows)


def test_row_whose_mid_point_disagrees_fails():
    mids = mids_falling()
    rows = {0: linear_row(mids[0] * 1.01, 0.002)}
    with pytest.raises(ValueError):
        blocks.fill_table(mids, rows)


def test_table_interpolation_and_code_choice():
    row = [600 * MHZ, 616 * MHZ, 632 * MHZ, 648 * MHZ, 663 * MHZ]
    table = {9: row}
    assert blocks.table_frequency(table, 9, 8) == pytest.approx(608 * MHZ)
    assert blocks.table_frequency(table, 9, 63) == pytest.approx(663 * MHZ)
    assert blocks.nearest_dac(row, 625 * MHZ) == 25
    assert blocks.nearest_dac(row, 500 * MHZ) == 0
    assert blocks.nearest_dac(row, 700 * MHZ) == 63
    with pytest.raises(ValueError):
        blocks.table_frequency(table, 9, 64)
    with pytest.raises(ValueError):
        blocks.table_frequency(table, 9, 3.5)


def test_nearest_band_in_both_orders():
    assert blocks.nearest_band({0: 700 * MHZ, 1: 630 * MHZ, 2: 560 * MHZ}) == 1
    assert blocks.nearest_band({0: 640 * MHZ, 1: 615 * MHZ}) == 1
    assert blocks.nearest_band({0: 618 * MHZ, 1: 600 * MHZ}) == 0
    with pytest.raises(ValueError):
        blocks.nearest_band({0: None})


def test_dac_guess():
    assert blocks.guess_dac(625 * MHZ) == 32
    assert blocks.guess_dac(625 * MHZ / 1.027) == 42
    assert blocks.guess_dac(625 * MHZ / 1.5) == 63
    assert blocks.guess_dac(625 * MHZ / 0.5) == 0


def test_gains_code_is_the_nearest_band_at_its_dac_guess():
    code = blocks.gains_code({0: 700 * MHZ, 5: 625 * MHZ / 1.027, 15: 500 * MHZ})
    assert code == {"band": 5, "dac": 42}
    with pytest.raises(ValueError):
        blocks.gains_code({})


def point(freq, vint=0.0):
    return {"freq": freq, "pump_vint": vint}


def test_loop_gains_known_answer():
    base = point(620 * MHZ, 1e-14)
    gains = blocks.loop_gains(base, point(616.9 * MHZ), point(623.1 * MHZ),
                              point(628.68 * MHZ, 4.9e-6), point(611.32 * MHZ, -5.0e-6))
    assert gains["k_int_per_v"] == pytest.approx(6.2 / 620 / 0.2)
    assert gains["prop_step"] == pytest.approx(0.014)
    assert gains["cp"]["icp_up_a"] == pytest.approx(4.9e-6)
    assert gains["cp"]["icp_dn_a"] == pytest.approx(5.0e-6)


def test_loop_gains_take_up_and_down_steps_apart():
    base = point(600 * MHZ)
    low, high = point(597 * MHZ), point(603 * MHZ)
    one = blocks.loop_gains(base, low, high, point(612 * MHZ, 5e-6), point(594 * MHZ, -5e-6))
    other = blocks.loop_gains(base, low, high, point(606 * MHZ, 5e-6), point(588 * MHZ, -5e-6))
    assert (one["prop_up"], one["prop_down"]) == pytest.approx((0.02, 0.01))
    assert (other["prop_up"], other["prop_down"]) == pytest.approx((0.01, 0.02))
    assert one["prop_step"] == pytest.approx(other["prop_step"])


@pytest.mark.parametrize("swap", ["v_int", "pump", "current", "stopped", "missing"])
def test_loop_gains_with_a_wrong_sign_or_a_hole_fail(swap):
    base, low, high = point(600 * MHZ), point(597 * MHZ), point(603 * MHZ)
    late, early = point(606 * MHZ, 5e-6), point(594 * MHZ, -5e-6)
    if swap == "v_int":
        low, high = high, low
    elif swap == "pump":
        late, early = early, late
    elif swap == "current":
        late = point(606 * MHZ, -5e-6)
    elif swap == "stopped":
        late = point(None, 5e-6)
    else:
        del early["pump_vint"]
    with pytest.raises(ValueError):
        blocks.loop_gains(base, low, high, late, early)


def test_refined_codes_split_into_neighbours():
    assert blocks.refine_parts([29, 30, 31, 32]) == [[29, 30], [31, 32]]
    assert blocks.refine_parts([0, 1, 2]) == [[0, 1], [2]]
    assert blocks.refine_parts([63]) == [[63]]


def test_stopped_ring_in_a_table_run_fails():
    points = [{"band": 0, "dac": 0}, {"band": 0, "dac": 16}]
    found = blocks.frequencies(points, [{"freq": 700 * MHZ}, {"freq": 740 * MHZ}], "table")
    assert found == {(0, 0): 700 * MHZ, (0, 16): 740 * MHZ}
    with pytest.raises(ValueError, match="4 rising edges from 60 to 75 ns"):
        blocks.frequencies(points, [{"freq": 700 * MHZ}, {"freq": None}], "table")
    with pytest.raises(ValueError, match="results"):
        blocks.frequencies(points, [{"freq": 700 * MHZ}], "table")


# integrator capacitance

INTEGRATOR_HZ = np.array(blocks.INTEGRATOR_HZ)


def admittance(capacitance, conductance=1e-9, series_ohm=0.0, freq=INTEGRATOR_HZ):
    """G + jB of a capacitor with a leak across it and a resistance in series."""
    omega = 2 * np.pi * freq
    value = conductance + 1 / (series_ohm + 1 / (1j * omega * capacitance))
    return freq, value.real, value.imag


def test_capacitance_known_answer():
    found = blocks.capacitance_f(*admittance(3.7e-12))
    assert found == pytest.approx(3.7e-12, rel=1e-6)
    assert blocks.capacitance_f(*admittance(8e-12)) == pytest.approx(8e-12, rel=1e-6)


@pytest.mark.parametrize("garble", ["inductor", "resistor", "series", "nan", "short", "one",
                                    "order"])
def test_garbled_admittance_fails(garble):
    freq, conductance, susceptance = admittance(4e-12)
    if garble == "inductor":
        susceptance = -1 / (2 * np.pi * freq * 1e-6)
    elif garble == "resistor":
        conductance = np.full(freq.size, 1e-3)
    elif garble == "series":
        # 1 kohm in series: B over omega falls by a third at 100 MHz
        freq, conductance, susceptance = admittance(4e-12, series_ohm=1e3)
        conductance = np.zeros(freq.size)
    elif garble == "nan":
        susceptance = susceptance.copy()
        susceptance[1] = np.nan
    elif garble == "short":
        susceptance = susceptance[:2]
    elif garble == "one":
        freq, conductance, susceptance = freq[:1], conductance[:1], susceptance[:1]
    else:
        freq = freq[::-1]
    with pytest.raises(ValueError):
        blocks.capacitance_f(freq, conductance, susceptance)


def test_integrator_deck_holds_the_switches_open():
    deck = blocks.integrator_deck("header.spice", "cells.spice")
    assert "xint int_hold vref_mid v_int vdd 0 integ" in deck
    assert "vhold int_hold 0 0\n" in deck
    assert "vint v_int 0 dc 0.9 ac 1" in deck
    assert "num_threads=1" in deck
    assert "ac dec 1 1e+06 1e+08" in deck


# band search and the mid codes it leaves out

def test_search_reads_four_bands_and_keeps_the_nearer_of_the_two_around_the_target():
    for shift in np.linspace(-0.9, 15.9, 85):
        mids = {band: 625e6 * 1.025 ** (shift - band) for band in range(16)}
        read = []

        def mid_of(band):
            read.append(band)
            return mids[band]

        band = loop.search_band(mid_of)
        table = {"ring": {"dac_points": list(blocks.DAC_POINTS),
                          "bands": {str(key): [value] * 5 for key, value in mids.items()}}}
        assert band == loop.acquire_codes(table)[0]
        counts = {key: int(value / 4 * loop.GATE_S) for key, value in mids.items()}
        # band 0 is read last only when every band the search read was slow
        if all(counts[key] <= 640 for key in read[:4]):
            assert read[4:] == [0]
        else:
            assert len(read) == 4
        # the nearest band by count, the faster on a tie, and it was read
        assert band == min(range(16), key=lambda key: (abs(counts[key] - 640), key))
        assert band in read
        assert blocks.nearest_band({key: mids[key] for key in read + [0, 15]}) == \
            blocks.nearest_band(mids)


def test_search_keeps_the_slower_band_only_when_nearer():
    # counts 660 and 630 around the target: the slower band is nearer
    mids = {band: 4 * (720 - 30 * band + 0.5) / loop.GATE_S for band in range(16)}
    assert loop.search_band(mids.get) == 3
    # counts 650 and 620: the faster one
    mids = {band: 4 * (710 - 30 * band + 0.5) / loop.GATE_S for band in range(16)}
    assert loop.search_band(mids.get) == 2
    # a tie (655 and 625) keeps the faster band
    mids = {band: 4 * (715 - 30 * band + 0.5) / loop.GATE_S for band in range(16)}
    assert loop.search_band(mids.get) == 2
    # every band fast: the slowest; every band slow: band 0, read last
    assert loop.search_band(lambda band: 700e6 - band * 1e6) == 15
    read = []
    assert loop.search_band(lambda band: read.append(band) or 500e6 - band * 1e6) == 0
    assert read == [8, 4, 2, 1, 0]


def test_fill_mids_interpolates_geometrically_between_simulated_bands():
    measured = {0: 800e6, 4: 700e6, 15: 500e6}
    filled = blocks.fill_mids(measured)
    assert sorted(filled) == list(range(16))
    assert filled[4] == 700e6
    assert filled[2] == pytest.approx(math.sqrt(800e6 * 700e6))
    assert filled[10] == pytest.approx(700e6 * (500 / 700) ** (6 / 11))


@pytest.mark.parametrize("measured", [
    {0: 800e6, 7: 600e6},
    {4: 700e6, 15: 500e6},
    {0: 800e6, 7: math.nan, 15: 500e6},
    {0: 800e6, 7: -1.0, 15: 500e6},
    {0: 800e6, 16: 450e6, 15: 500e6},
    [800e6, 500e6],
])
def test_garbled_mids_fail(measured):
    with pytest.raises(ValueError):
        blocks.fill_mids(measured)


# ring temperature

def temperature_params():
    """A ring 10 % faster at -40 C and 5 % slower at 110 C at dac 0, half that at dac 63."""
    section = blocks.temperature_section(
        2, 27.0, [600e6, 610e6, 625e6, 640e6, 650e6],
        {-40.0: [660e6, 640.5e6, 666.25e6], 110.0: [570e6, 609.375e6, 633.75e6]})
    return {"ring": {"dac_points": list(blocks.DAC_POINTS),
                     "bands": {str(band): [600e6, 610e6, 625e6, 640e6, 650e6]
                               for band in range(16)},
                     "temperature": section}}


def test_temperature_ratio_known_answer():
    params = temperature_params()
    assert params["ring"]["temperature"]["temps_c"] == [-40.0, 27.0, 110.0]
    assert lane.temperature_ratio(params, 0, -40.0) == pytest.approx(1.10)
    assert lane.temperature_ratio(params, 0, 110.0) == pytest.approx(0.95)
    assert lane.temperature_ratio(params, 63, -40.0) == pytest.approx(1.025)
    # half way from 27 to 110 C, and held beyond the simulated range
    assert lane.temperature_ratio(params, 0, 68.5) == pytest.approx(0.975)
    assert lane.temperature_ratio(params, 0, 150.0) == pytest.approx(0.95)
    # dac 32 lies on the simulated code: 2.5 % slower at 110 C
    assert lane.ring_table(params, 7, 32, 110.0) == pytest.approx(625e6 * 0.975)
    assert lane.ring_table(params, 7, 32, 27.0) == lane.ring_table(params, 7, 32)


@pytest.mark.parametrize("garble", ["unsorted", "no_own", "short_row", "negative", "missing"])
def test_garbled_temperature_section_fails(garble):
    section = temperature_params()["ring"]["temperature"]
    if garble == "unsorted":
        section["temps_c"] = [27.0, -40.0, 110.0]
    elif garble == "no_own":
        section["own_temp_c"] = 25.0
    elif garble == "short_row":
        section["hz"][0] = section["hz"][0][:2]
    elif garble == "negative":
        section["hz"][2][1] = -1.0
    else:
        del section["hz"]
    with pytest.raises(ValueError):
        lane.check_temperature(section)


def test_temperature_section_rejects_a_bad_row():
    with pytest.raises(ValueError):
        blocks.temperature_section(2, 27.0, [600e6] * 5, {-40.0: [1.0, math.nan, 2.0]})
    with pytest.raises(ValueError):
        blocks.temperature_section(2, 27.0, [600e6] * 5, {27.0: [1.0, 1.0, 2.0]})


def test_a_ratio_without_a_temperature_section_fails():
    params = temperature_params()
    del params["ring"]["temperature"]
    with pytest.raises(ValueError):
        lane.ring_table(params, 2, 32, -40.0)
