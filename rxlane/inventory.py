"""What each subcircuit of a netlist is built from."""

import re
from collections import Counter

# element letters that would make a block behavioural or ideal
FORBIDDEN = {"a": "XSPICE model", "b": "behavioural source", "e": "controlled source",
             "f": "controlled source", "g": "controlled source", "h": "controlled source",
             "s": "switch", "w": "switch", "v": "voltage source", "i": "current source",
             "t": "transmission line", "o": "lossy line", "l": "inductor", "k": "coupling"}


def logical_lines(text):
    """Netlist lines with continuations joined, comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("a continuation line starts the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def inventory(text):
    """Counts of devices by kind in each subcircuit: kit models, our cells and others."""
    blocks = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            blocks[current] = Counter()
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif current is not None and not keyword.startswith("."):
            blocks[current][kind_of(re.sub(r"'[^']*'|\{[^}]*\}", "", line).split())] += 1
    if current is not None:
        raise ValueError(f"subcircuit {current} is never closed")
    return blocks


def kind_of(words):
    letter = words[0][0].lower()
    if letter == "x":
        model = next((word for word in reversed(words[1:]) if "=" not in word), None)
        if model is None:
            raise ValueError(f"instance {words[0]} names no subcircuit")
        return model.lower()
    if letter == "c":
        return "wiring capacitor"
    if letter == "r":
        return "ideal resistor"
    if letter == "m":
        return "ideal mosfet"
    return FORBIDDEN.get(letter, f"element {letter}")


def ideal_parts(blocks):
    """(block, kind) of every element that is neither a kit device, a cell nor a wire load."""
    found = []
    for block, counts in blocks.items():
        for kind in counts:
            if kind in FORBIDDEN.values() or kind.startswith(("ideal", "element")):
                found.append((block, kind))
    return found


def describe(blocks):
    lines = []
    for block in sorted(blocks):
        parts = ", ".join(f"{count} {re.sub('^sky130_fd_pr__', '', kind)}"
                          for kind, count in sorted(blocks[block].items()))
        lines.append(f"{block}: {parts}")
    return lines
