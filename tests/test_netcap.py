from pathlib import Path

import pytest

from rxlane import netcap

CASE = Path(__file__).parent / "cases" / "netcap_flat.spice"


@pytest.fixture
def flat():
    return netcap.parse(CASE.read_text())


def test_values_with_scale():
    assert netcap.value("1.5f") == pytest.approx(1.5e-15)
    assert netcap.value("300a") == pytest.approx(3e-16)
    assert netcap.value("2e-15") == pytest.approx(2e-15)
    assert netcap.value("8") == 8.0
    assert netcap.value("1.66412k") == pytest.approx(1664.12)
    with pytest.raises(netcap.NetlistError):
        netcap.value("1.5q")


def test_net_totals_known_answer(flat):
    totals = netcap.net_totals(flat)
    assert totals["out"]["wire"] == pytest.approx(4.0e-15)
    assert totals["mid"]["wire"] == pytest.approx(0.3e-15)
    # gate of X3 only
    assert totals["out"]["gate"] == pytest.approx(0.15)
    # drains of X0, X1 (its source side) and both fingers of X2
    assert totals["out"]["junction_area"] == pytest.approx(0.58 + 0.58 + 2 * 1.16)
    assert totals["out"]["junction_perimeter"] == pytest.approx(4.58 + 4.58 + 2 * 8.58)
    assert totals["out"]["mim"] == pytest.approx(8.0)
    assert totals["vss"]["junction_area"] == pytest.approx(0.29 + 0.29 + 0.29)


def test_merge_keeps_every_net_total(flat):
    merged = netcap.merge(flat)
    assert len(merged["devices"]) == 4
    assert len(merged["caps"]) == 3
    assert netcap.compare(flat, merged, tolerance=1e-9) == []
    counts = sorted(device["params"]["m"] for device in merged["devices"])
    assert counts == [1, 2, 2, 2]
    # the kit's mismatch scales with 1/sqrt(w l mult), so mult follows m
    assert all(device["params"]["mult"] == device["params"]["m"] for device in merged["devices"])


def test_merge_shares_areas_of_reversed_fingers(flat):
    merged = netcap.merge(flat)
    pair = [device for device in merged["devices"]
            if device["model"].endswith("nfet_01v8") and device["params"]["w"] == 2][0]
    assert pair["nodes"][0] == "out"
    assert pair["params"]["ad"] == pytest.approx(0.58)
    assert pair["params"]["as"] == pytest.approx(0.29)


def test_written_netlist_reads_back(flat):
    merged = netcap.merge(flat)
    again = netcap.parse(netcap.write(merged, "pair, merged"))
    assert again["ports"] == ["in", "out", "mid", "vdd", "vss"]
    assert netcap.compare(flat, again, tolerance=1e-6) == []


@pytest.mark.parametrize("scale", [0.97, 1.03])
def test_compare_flags_a_change_either_way(flat, scale):
    changed = netcap.parse(CASE.read_text().replace("2.0f", f"{2.0 * scale:.3f}f"))
    for first, second in ((flat, changed), (changed, flat)):
        misses = netcap.compare(first, second)
        assert [(net, kind) for net, kind, _, _ in misses] == [("out", "wire"), ("vss", "wire")]


def test_compare_flags_halved_junction_and_missing_net(flat):
    halved = netcap.parse(CASE.read_text().replace("ad=1.16 pd=8.58", "ad=0.58 pd=8.58"))
    assert ("out", "junction_area") in [miss[:2] for miss in netcap.compare(flat, halved)]
    dropped = netcap.parse(CASE.read_text().replace("C3 mid vss 300a $ **FLOATING\n", ""))
    assert ("mid", "wire") in [miss[:2] for miss in netcap.compare(flat, dropped)]


@pytest.mark.parametrize("text", [
    "",
    "* no subcircuit\nX0 a b c d nfet w=1 l=1\n",
    ".subckt a x\nX0 x y nfet\n.ends\n",
    ".subckt a x\nX0 x y z nfet w=1 l=1\n.ends\n",
    ".subckt a x\nC0 x 0\n.ends\n",
    ".subckt a x\nR0 x 0 10\n.ends\n",
    ".subckt a x\nC0 x 0 1f\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(netcap.NetlistError):
        netcap.parse(text)


def test_resistor_passes_through_the_merge():
    text = (".subckt a x y vss\n"
            "X0 x g vss vss nfet w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
            "X1 x g vss vss nfet w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
            "X2 x y vss res_high_po_0p35 l=20\n"
            "C0 x vss 2f\n.ends\n")
    flat = netcap.parse(text)
    merged = netcap.merge(flat)
    assert netcap.compare(flat, merged) == []
    resistors = [device for device in merged["devices"] if len(device["nodes"]) == 3]
    assert len(resistors) == 1 and resistors[0]["params"] == {"l": 20.0}
    assert len(merged["devices"]) == 2
    # a resistor carries no gate or junction terms; the wire stays
    assert netcap.net_totals(merged)["y"]["wire"] == 0.0
    assert netcap.net_totals(merged)["x"]["wire"] == pytest.approx(2e-15)
    with pytest.raises(netcap.NetlistError):
        netcap.parse(".subckt a x\nX0 x y res_high_po_0p35 l=20\n.ends\n")
