"""Wiring capacitance of the integrating nodes in an extracted netlist."""

import re
from pathlib import Path

NODES = {1: ("n1p", "n1n", "xtrim1"), 2: ("n2p", "n2n", "xtrim2")}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class ExtractionError(Exception):
    pass


def value(word):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?f?", word.lower())
    if not found:
        raise ExtractionError(f"{word!r} is not a capacitance")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def capacitors(path):
    """(net, net, farads) of every capacitor element in the netlist."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ExtractionError(f"{path}: no subcircuit")
    found = []
    for line in lines:
        words = line.split()
        if words[0][0] in "cC":
            if len(words) < 4:
                raise ExtractionError(f"{path}: a capacitor without a value: {line}")
            found.append((words[1], words[2], value(words[3])))
    if not found:
        raise ExtractionError(f"{path}: no capacitor; extract capacitance")
    return found


def floating_equivalent(elements, positive, negative, trim=None):
    """Capacitance between the two sides plus a quarter of what each side has to every other net.

    Capacitance to the capacitor side of the node's own trim array (TRIM_a0, TRIM_b0, ...) stands in parallel
    with the trim capacitors, so it belongs to them and not to the node's wiring.
    """
    own = re.compile(rf"{re.escape(trim)}_[ab]\d+$") if trim else None
    across = sides = 0.0
    touched = set()
    for a, b, farads in elements:
        ends = {a, b}
        touched |= ends & {positive, negative}
        if ends == {positive, negative}:
            across += farads
        elif ends & {positive, negative} and len(ends) == 2:
            other = (ends - {positive, negative}).pop()
            if not (own and own.match(other)):
                sides += farads
    if touched != {positive, negative}:
        missing = sorted({positive, negative} - touched)
        raise ExtractionError(f"no capacitance on {', '.join(missing)}")
    return across + sides / 4


def wiring(path, nodes=NODES):
    """Floating-equivalent wiring capacitance of each integrating node, in farads."""
    elements = capacitors(path)
    return {node: floating_equivalent(elements, *pair) for node, pair in nodes.items()}
