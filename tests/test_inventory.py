import pytest

from rxlane.inventory import describe, ideal_parts, inventory

CELLS = """
* two cells
.subckt inv a y vdd vss
XM1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ ad=0.29 as=0.29
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
C1 y vss 2f
.ends inv
.subckt buf a y vdd vss
x1 a mid vdd vss inv
x2 mid y vdd vss inv
.ends buf
"""


def test_counts_by_kind():
    blocks = inventory(CELLS)
    assert blocks["inv"]["sky130_fd_pr__nfet_01v8"] == 1
    assert blocks["inv"]["sky130_fd_pr__pfet_01v8"] == 1
    assert blocks["inv"]["wiring capacitor"] == 1
    assert blocks["buf"]["inv"] == 2
    assert ideal_parts(blocks) == []
    assert describe(blocks)[0].startswith("buf: 2 inv")


@pytest.mark.parametrize("element, kind", [
    ("E1 y 0 a 0 10", "controlled source"),
    ("B1 y 0 V=v(a)", "behavioural source"),
    ("S1 y 0 a 0 sw", "switch"),
    ("R1 y 0 1k", "ideal resistor"),
    ("A1 a y gate", "XSPICE model"),
])
def test_ideal_elements_are_found(element, kind):
    text = CELLS.replace("C1 y vss 2f", element)
    assert ideal_parts(inventory(text)) == [("inv", kind)]


@pytest.mark.parametrize("text", [
    ".subckt a x\n.subckt b y\n.ends\n.ends",
    ".subckt a x\nR1 x 0 1",
    ".ends",
    "+ w=1\n.subckt a x\n.ends",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(ValueError):
        inventory(text)


def test_expressions_with_spaces_are_not_models():
    text = CELLS.replace("L=0.15 W=2", "L=0.15 W=2 ad='int((nf+1)/2) * W/nf * 0.29' m={2 * k}")
    assert inventory(text)["inv"]["sky130_fd_pr__pfet_01v8"] == 1
