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
    return node_wiring(capacitors(path), nodes)


def node_wiring(elements, nodes=NODES):
    return {node: floating_equivalent(elements, *pair) for node, pair in nodes.items()}


# each differential net and its other side, as the extracted netlist names them
PAIR_PATTERNS = (
    (re.compile(r"^(in|n\d)([pn])$"), lambda m: m[1] + {"p": "n", "n": "p"}[m[2]]),
    (re.compile(r"^(xtrim\d+_)([ab])(\d+)$"), lambda m: m[1] + {"a": "b", "b": "a"}[m[2]] + m[3]),
    (re.compile(r"^(\S+_s)([pn])$"), lambda m: m[1] + {"p": "n", "n": "p"}[m[2]]),
)
ANONYMOUS = re.compile(r"^net_")
SIDE_LEAST = 1e-15
SIDE_SHARE = 0.02
NODE2_TARGET = 50e-15


def other_side(net):
    for pattern, swap in PAIR_PATTERNS:
        found = pattern.match(net)
        if found:
            return swap(found)
    return net


def coupling(elements):
    """Capacitance between each two nets, every net Magic leaves unnamed taken as one."""
    table = {}
    for a, b, farads in elements:
        a = "unnamed" if ANONYMOUS.match(a) else a
        b = "unnamed" if ANONYMOUS.match(b) else b
        if a == b:
            continue
        for one, two in ((a, b), (b, a)):
            table.setdefault(one, {})
            table[one][two] = table[one].get(two, 0.0) + farads
    return table


def pairs(table):
    """The differential pairs present: each net whose other side is another net that is also there."""
    found = []
    for net in sorted(table):
        partner = other_side(net)
        if partner != net and partner in table and (partner, net) not in found:
            found.append((net, partner))
    return found


def balance(elements):
    """Each pair's capacitance to every other net, side by side: (pair, neighbour, first side, second side)."""
    table = coupling(elements)
    rows = []
    for first, second in pairs(table):
        neighbours = (set(table[first]) | {other_side(net) for net in table[second]}) - {first, second}
        for net in sorted(neighbours):
            one = table[first].get(net, 0.0)
            two = table[second].get(other_side(net), 0.0)
            rows.append(((first, second), net, one, two))
    return rows


def excess(one, two):
    """How far two sides differ beyond what they may."""
    return abs(one - two) - max(SIDE_LEAST, SIDE_SHARE * max(one, two))


def disagrees(one, two):
    return excess(one, two) > 0


def bottom_plates(elements, array, bits=3):
    """Each side's trim bottom plates to vss, summed over the bits: what each side carries at code 0, where every
    bit is off and its plates hang apart, and at code 7, where each bit's switch joins its two plates."""
    table = coupling(elements)
    sides = []
    for side in "ab":
        sides.append(sum(table.get(f"{array}_{side}{bit}", {}).get("vss", 0.0) for bit in range(bits)))
    return tuple(sides)


DEGENERATION = "sky130_fd_pr__res_high_po_1p41"
UNIT_SOURCE = re.compile(r"^(xgm\w+?)_s[pn]$")


def degeneration_ends(path):
    """The two nets of every degeneration resistor in the netlist: each unit's sp and sn."""
    ends = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 5 and words[0][0] in "xX" and words[4] == DEGENERATION:
            ends.append(tuple(sorted(words[1:3], key=lambda net: not net.endswith("_sp"))))
    if not ends:
        raise ExtractionError(f"{path}: no degeneration resistor ({DEGENERATION}) to find the units' source nodes by")
    return ends


def source_nodes(elements, ends):
    """Each unit's extracted capacitance on its two source nodes, named by the unit where the netlist names it:
    {unit: (sp, sn)} in farads."""
    totals = {}
    for a, b, farads in elements:
        if a != b:
            for net in (a, b):
                totals[net] = totals.get(net, 0.0) + farads
    nodes = {}
    for first, second in ends:
        found = UNIT_SOURCE.match(first)
        nodes[found[1] if found else f"{first} {second}"] = (totals.get(first, 0.0), totals.get(second, 0.0))
    return dict(sorted(nodes.items()))


def source_reference(nodes):
    """The median of every unit's sp and sn, which the paired units set, since they are most of the units."""
    values = sorted(value for sides in nodes.values() for value in sides)
    middle = len(values) // 2
    return values[middle] if len(values) % 2 else (values[middle - 1] + values[middle]) / 2


MIM_DEVICE = re.compile(r'^device\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+.*?"[^"]*"\s+"([^"]+)"\s+.*?"([^"]+)"')
CENTROID_LEAST = 0.01e-6


def mim_positions(path):
    """(x, y, top net, bottom net) in metres of every MIM in a Magic .ext file."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file")
    unit = None
    found = []
    for line in path.read_text().splitlines():
        if line.startswith("scale "):
            words = line.split()
            if len(words) != 4:
                raise ExtractionError(f"{path}: a scale line without three figures: {line}")
            # the last figure is the length unit in tens of femtometres, 500000 for the 5 nm grid of the kit
            unit = float(words[3]) * 1e-14
        elif line.startswith("device") and "sky130_fd_pr__cap_mim_m3_1" in line:
            device = MIM_DEVICE.match(line)
            if not device or unit is None:
                raise ExtractionError(f"{path}: a MIM without its position and nets: {line}")
            found.append((int(device[1]) * unit, int(device[2]) * unit, device[3], device[4]))
    if not found:
        raise ExtractionError(f"{path}: no MIM device")
    return found


def trim_centroids(devices):
    """Each bit's distance between the centroids of its two sides, from the MIMs' bottom plates.

    A bit's side is the set of half units on one bottom-plate net; bit k has 2**(k + 1) on each side.
    """
    sides = {}
    for x, y, top, bottom in devices:
        sides.setdefault(bottom, []).append((x, y))
    bits = {}
    for points in sides.values():
        bits.setdefault(len(points), []).append(points)
    distances = {}
    for count, pair in sorted(bits.items()):
        bit = count.bit_length() - 2
        if count != 2 ** (bit + 1) or len(pair) != 2:
            raise ExtractionError(f"{len(pair)} bottom-plate nets of {count} capacitors each; a bit has two of 2, 4 or 8")
        (x1, y1), (x2, y2) = [(sum(p[0] for p in side) / count, sum(p[1] for p in side) / count) for side in pair]
        distances[bit] = ((x1 - x2) ** 2 + (y1 - y2) ** 2) ** 0.5
    return distances


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="python3 -m fleet_biquad.extraction")
    parser.add_argument("netlist", help="build/extracted/biquad.spice")
    parser.add_argument("--positions", nargs="*", default=[], metavar="ARRAY=EXT",
                        help="a trim array and Magic's extraction of it alone, for example xtrim1=build/layout/positions/flat_trim1.ext")
    args = parser.parse_args(argv)
    try:
        elements = capacitors(args.netlist)
        nodes = node_wiring(elements)
    except ExtractionError as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    for node, farads in nodes.items():
        print(f"node {node} wiring {farads * 1e15:.1f} fF floating-equivalent")
    rows = balance(elements)
    if not rows:
        print("extraction: no differential pair in the netlist", file=sys.stderr)
        return 1
    failed = 0
    print("| pair | to | first side (fF) | second side (fF) |")
    print("|---|---|---|---|")
    worst = {}
    for pair, net, one, two in rows:
        if max(one, two) >= 0.05e-15:
            mark = " (apart)" if disagrees(one, two) else ""
            to = net if other_side(net) == net else f"{net}/{other_side(net)}"
            print(f"| {pair[0]}/{pair[1]} | {to} | {one * 1e15:.2f} | {two * 1e15:.2f}{mark} |")
        failed += disagrees(one, two)
        beyond = excess(one, two)
        if pair not in worst or beyond > worst[pair][0]:
            worst[pair] = (beyond, net, one, two)
    for pair, (_, net, one, two) in worst.items():
        print(f"{pair[0]}/{pair[1]}: worst to {net}, {one * 1e15:.2f} against {two * 1e15:.2f} fF")
    for array in ("xtrim1", "xtrim2"):
        one, two = bottom_plates(elements, array)
        mark = " (apart)" if disagrees(one, two) else ""
        print(f"{array} bottom plates to vss at codes 0 and 7: a side {one * 1e15:.2f} fF, b side {two * 1e15:.2f} fF{mark}")
        failed += disagrees(one, two)
    try:
        units = source_nodes(elements, degeneration_ends(args.netlist))
        centroids = {}
        for item in args.positions:
            array, _, path = item.partition("=")
            centroids[array] = trim_centroids(mim_positions(path))
    except ExtractionError as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    reference = source_reference(units)
    print(f"| unit source nodes | sp (fF) | sn (fF) |   against the units' median of {reference * 1e15:.2f} fF")
    print("|---|---|---|")
    for unit, (sp, sn) in units.items():
        marks = [" (apart)" if disagrees(side, reference) else "" for side in (sp, sn)]
        print(f"| {unit} | {sp * 1e15:.2f}{marks[0]} | {sn * 1e15:.2f}{marks[1]} |")
        failed += disagrees(sp, reference) + disagrees(sn, reference)
    for array, distances in centroids.items():
        for bit, distance in sorted(distances.items()):
            mark = " (apart)" if distance > CENTROID_LEAST else ""
            print(f"{array} bit {bit}: centroids of its two sides {distance * 1e6:.3f} um apart{mark}")
            failed += distance > CENTROID_LEAST
    print(f"node 2 wiring {nodes[2] * 1e15:.1f} fF against a target below {NODE2_TARGET * 1e15:.0f} fF")
    if failed:
        print(f"extraction: {failed} items apart: capacitances beyond {SIDE_SHARE:.0%} or {SIDE_LEAST * 1e15:.0f} fF "
              f"of their other side or of the units' median, or trim centroids beyond {CENTROID_LEAST * 1e6:.2f} um",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
