#!/usr/bin/env python3
"""Write the coupled-pair channel subcircuit from its per-metre table."""

import argparse
import csv
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

CONDUCTORS = ["lp", "ln", "vp", "vn", "rp", "rn"]
QUANTITIES = {
    "length": "m", "sections": "", "pad_c": "fF",
    "r_skin": "ohm/m", "l_skin": "nH/m", "l_self": "nH/m",
    "c_ground": "pF/m", "r_diel": "ohm*m", "c_diel": "pF/m",
    "l_pair": "nH/m", "c_pair": "pF/m", "l_neighbour": "nH/m", "c_neighbour": "pF/m",
    "lossless_delay": "ns", "lossless_z": "ohm",
}
SCALE = {"": 1.0, "m": 1.0, "ohm/m": 1.0, "ohm*m": 1.0, "ohm": 1.0, "fF": 1e-15,
         "nH/m": 1e-9, "pF/m": 1e-12, "ns": 1e-9}
SECTIONS_PER_NS = 20
MAX_LADDER_DELAY = 1.5e-9
MAX_ELEMENTS = 3000
# Sections are counted against the slowest delay from 10 MHz to the knee of a
# 100 ps edge. The skin and dielectric branches make the line slowest near DC.
KNEE = 3.5e9
LOWEST = 10e6


def read_table(path):
    """Quantities of the table in SI units; every one must be present once."""
    values = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            name, unit = row["quantity"].strip(), row["unit"].strip()
            if name not in QUANTITIES:
                raise ValueError(f"{path}: unknown quantity {name!r}")
            if unit != QUANTITIES[name]:
                raise ValueError(f"{path}: {name} is in {unit!r}, expected {QUANTITIES[name]!r}")
            if name in values:
                raise ValueError(f"{path}: {name} is given twice")
            values[name] = float(row["value"]) * SCALE[unit]
    missing = sorted(set(QUANTITIES) - set(values))
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    if any(value <= 0 for name, value in values.items() if name != "lossless_delay"):
        raise ValueError(f"{path}: every quantity but lossless_delay must be positive")
    if values["lossless_delay"] < 0 or values["sections"] != int(values["sections"]):
        raise ValueError(f"{path}: lossless_delay is negative or sections is not whole")
    return values


def neighbours():
    """Adjacent conductor pairs with the kind of their coupling."""
    for left, right in zip(CONDUCTORS, CONDUCTORS[1:]):
        same_pair = left[0] == right[0]
        yield left, right, "pair" if same_pair else "neighbour"


def ladder_delay(table, freq=KNEE):
    """Phase delay of the slowest mode at `freq`, from the per-metre Z and Y."""
    size = len(CONDUCTORS)
    omega = 2 * np.pi * freq
    skin = 1 / (1 / table["r_skin"] + 1 / (1j * omega * table["l_skin"]))
    dielectric = 1 / (table["r_diel"] + 1 / (1j * omega * table["c_diel"]))
    impedance = np.eye(size) * (skin + 1j * omega * table["l_self"])
    admittance = np.eye(size) * (dielectric + 1j * omega * table["c_ground"])
    for left, right, kind in neighbours():
        i, j = CONDUCTORS.index(left), CONDUCTORS.index(right)
        mutual = 1j * omega * table["c_" + kind]
        impedance[i, j] = impedance[j, i] = 1j * omega * table["l_" + kind]
        admittance[i, j] = admittance[j, i] = -mutual
        admittance[i, i] += mutual
        admittance[j, j] += mutual
    gamma = np.sqrt(np.linalg.eigvals(impedance @ admittance))
    return table["length"] * np.max(np.abs(gamma.imag)) / omega


def slowest_delay(table):
    return max(ladder_delay(table, freq) for freq in np.geomspace(LOWEST, KNEE, 60))


def ladder(table, first):
    """Element lines of the lumped ladder from nodes <first>_<c> to rx_<c>."""
    sections = int(table["sections"])
    step = table["length"] / sections
    delay = slowest_delay(table)
    if delay > MAX_LADDER_DELAY * (1 + 1e-9):
        raise ValueError(f"ladder delay {delay * 1e9:.3f} ns is over 1.5 ns")
    if sections < SECTIONS_PER_NS * delay * 1e9 * (1 - 1e-9):
        raise ValueError(f"{sections} sections are too few for {delay * 1e9:.3f} ns")

    def node(conductor, index):
        if index == 0:
            return f"{first}_{conductor}"
        if index == sections:
            return f"rx_{conductor}"
        return f"{conductor}{index}"

    lines = []
    for index in range(sections + 1):
        # half shunt at both ends of the ladder
        share = step * (0.5 if index in (0, sections) else 1.0)
        lines.append(f"* shunt {index}")
        for conductor in CONDUCTORS:
            here = node(conductor, index)
            lines.append(f"cg_{conductor}{index} {here} 0 {table['c_ground'] * share:.6g}")
            lines.append(f"rd_{conductor}{index} {here} d_{conductor}{index} "
                         f"{table['r_diel'] / share:.6g}")
            lines.append(f"cd_{conductor}{index} d_{conductor}{index} 0 "
                         f"{table['c_diel'] * share:.6g}")
        for left, right, kind in neighbours():
            lines.append(f"cm_{left}{right}{index} {node(left, index)} {node(right, index)} "
                         f"{table['c_' + kind] * share:.6g}")
        if index == sections:
            break

        lines.append(f"* series {index + 1}")
        for conductor in CONDUCTORS:
            start, end = node(conductor, index), node(conductor, index + 1)
            lines.append(f"rs_{conductor}{index} {start} b_{conductor}{index} "
                         f"{table['r_skin'] * step:.6g}")
            lines.append(f"ls_{conductor}{index} {start} b_{conductor}{index} "
                         f"{table['l_skin'] * step:.6g}")
            lines.append(f"l_{conductor}{index} b_{conductor}{index} {end} "
                         f"{table['l_self'] * step:.6g}")
        for left, right, kind in neighbours():
            coupling = table["l_" + kind] / table["l_self"]
            lines.append(f"k_{left}{right}{index} l_{left}{index} l_{right}{index} "
                         f"{coupling:.6g}")
    return lines


def subcircuit(table, source):
    ports = " ".join([f"tx_{c}" for c in CONDUCTORS] + [f"rx_{c}" for c in CONDUCTORS])
    body = []

    # pads and ESD
    for side in ("tx", "rx"):
        for conductor in CONDUCTORS:
            body.append(f"cpad_{side}_{conductor} {side}_{conductor} 0 {table['pad_c']:.6g}")

    # lossless delay ahead of the ladder
    delay = table["lossless_delay"]
    if delay > 0:
        for conductor in CONDUCTORS:
            body.append(f"t_{conductor} tx_{conductor} 0 td_{conductor} 0 "
                        f"z0={table['lossless_z']:.6g} td={delay:.6g} rel=10")

    body += ladder(table, "td" if delay > 0 else "tx")
    elements = sum(1 for line in body if not line.startswith("*"))
    if elements > MAX_ELEMENTS:
        raise ValueError(f"{elements} elements are over {MAX_ELEMENTS}")

    header = [
        f"* Generated by channel/gen_channel.py from {source}; do not edit by hand.",
        "* Three coupled differential pairs (left aggressor, victim, right aggressor),",
        f"* {int(table['sections'])} RLGC sections, {slowest_delay(table) * 1e9:.3f} ns of ladder delay "
        f"at most, {delay * 1e9:g} ns lossless,",
        f"* {elements} elements, node 0 is the reference.",
        f".subckt channel {ports}",
    ]
    return "\n".join(header + body + [".ends channel", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", type=Path, default=HERE / "rlgc.csv")
    parser.add_argument("--output", type=Path, default=HERE / "channel.sp")
    args = parser.parse_args()
    table = read_table(args.table)
    source = "channel/rlgc.csv" if args.table.resolve() == (HERE / "rlgc.csv") else args.table.name
    args.output.write_text(subcircuit(table, source))


if __name__ == "__main__":
    main()
