"""The merged ring netlist that every bench simulates, against Magic's flat extraction."""

from pathlib import Path

import pytest

from rxlane import netcap

LAYOUT = Path(__file__).resolve().parents[1] / "build" / "layout"
PORTS = ["ck0", "ck90", "ck180", "ck270", "ictl", "early", "late", "early2", "late2", "prop_gear",
         "band3", "band2", "band1", "band0", "rst_n", "vdd", "vss"]


def read(name):
    path = LAYOUT / name
    if not path.is_file():
        pytest.fail(f"{path} is missing; make all builds it")
    return netcap.parse(path.read_text())


@pytest.fixture(scope="module")
def netlists():
    return read("ring_flat.spice"), read("ring.spice")


def test_every_net_within_one_percent(netlists):
    flat, merged = netlists
    misses = netcap.compare(flat, merged, tolerance=0.01)
    assert misses == [], f"{len(misses)} net totals moved, first {misses[:3]}"


def test_same_ports_in_schematic_order(netlists):
    flat, merged = netlists
    assert flat["ports"] == PORTS
    assert merged["ports"] == PORTS


def test_merge_took_effect(netlists):
    flat, merged = netlists
    assert len(merged["devices"]) < 0.5 * len(flat["devices"])
    fingers = sum(device["params"].get("m", 1.0) for device in merged["devices"])
    assert fingers == sum(device["params"].get("m", 1.0) for device in flat["devices"])
    merged_devices = [device for device in merged["devices"] if len(device["nodes"]) != 3]
    assert all(device["params"]["mult"] == device["params"]["m"] for device in merged_devices)
    wiring = sum(farads for _, _, farads in flat["caps"])
    assert sum(farads for _, _, farads in merged["caps"]) == pytest.approx(wiring, rel=1e-6)
    assert wiring > 500e-15
