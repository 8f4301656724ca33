import math

import pytest

from rxlane import stagestudy

CELLS = """.subckt bias a b
.ends
.subckt ring ck0 ck90
X1 ck0 ck90 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends ring
.subckt dac ictl
.ends
"""


def test_without_ring_keeps_the_other_cells():
    text = stagestudy.without_ring(CELLS)
    assert '.subckt ring' not in text and 'X1 ' not in text
    assert '.subckt bias a b' in text and '.subckt dac ictl' in text


def test_without_ring_refuses_a_netlist_without_one():
    with pytest.raises(ValueError):
        stagestudy.without_ring(CELLS.replace('.subckt ring', '.subckt rung'))


def test_variant_ring_has_the_ports_and_one_slice_pair_a_tail():
    text = stagestudy.ring(dict(stagestudy.BASE))
    assert ('.subckt ring ck0 ck90 ck180 ck270 ictl band3 band2 band1 band0 rst_n early late '
            'early2 late2 vdd vss') in text
    stage = text[:text.index('.ends')]
    assert stage.count(' pbl vdd vdd ') == 2 and stage.count(' nbe vss vss ') == 2
    assert text.count(' stage\n') == 4


def test_two_stage_ring_closes_with_one_crossover():
    text = stagestudy.ring(dict(stagestudy.BASE, stages=2))
    assert text.count(' stage\n') == 2
    assert '\nx0 ck90 ck270 ck0 ck180 ' in text and '\nx1 ck0 ck180 ck270 ck90 ' in text


def result(freq_mhz, ictl=200e-6):
    return {'freq': freq_mhz * 1e6, 'ictl': ictl, 'supply': 2e-3,
            'charge': {'p': 0.5, 'n': 0.75}}


def test_figures_known_answer():
    found = stagestudy.figures([result(625.0), result(632.5), result(621.875), result(632.8125)])
    assert found['current_gain'] == pytest.approx(math.log(1.012) / math.log(1.02), rel=1e-9)
    assert found['pushing_pct_per_v'] == pytest.approx(-10.0)
    assert found['slice_step_pct'] == pytest.approx(1.25)
    assert found['tail_p_saturated_pct'] == 50.0 and found['tail_n_saturated_pct'] == 75.0


def test_figures_refuse_a_stopped_ring_or_no_current():
    stopped = [result(625.0), result(632.5), {'freq': None, 'ictl': 2e-4, 'supply': 0}, result(630.0)]
    with pytest.raises(ValueError):
        stagestudy.figures(stopped)
    with pytest.raises(ValueError):
        stagestudy.figures([result(625.0, ictl=0.0)] + [result(630.0)] * 3)
