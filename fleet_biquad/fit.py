"""The linear model of the built filter at one corner, from its blocks' characterisation, the design's sizes and the drawn core."""

import math
import re
from pathlib import Path

import numpy

from . import extraction, measure
from .model import NODES, TOPOLOGY, Filter, Node, Trim, Unit

ROOT = Path(__file__).resolve().parents[1]
TRIM_UNITS = 14  # half-unit capacitors a side in the 1:2:4 array, two on bit 0
SIZES = ["units_gm01", "units_gm11", "units_gm21", "units_gm12", "units_gm22", "units_gm03", "units_gm33", "wire_node"]
SIZES += [f"{name}{node}_{part}" for node in NODES for name, part in (("c", "w"), ("c", "l"), ("trim", "unit_w"), ("trim", "unit_l"), ("trim", "switch_w"))]
FREQUENCY = numpy.geomspace(1e6, 1e9, 3001)


class FitError(Exception):
    pass


def read_sizes(path=ROOT / "design" / "filter.spice"):
    """The .param values of the design, by name."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no design; run make design")
    sizes = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for word in line.split()[1:]:
                name, _, value = word.partition("=")
                try:
                    sizes[name] = float(value)
                except ValueError:
                    raise FitError(f"{path}: {word} is not a number") from None
    if missing := [name for name in SIZES if name not in sizes]:
        raise FitError(f"{path}: lacks {', '.join(missing)}")
    return sizes


def core_subcircuit(netlist, folder):
    """The biquad core's subcircuit from the netlist that sign-off simulates, written alone to the run folder."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+biquad\b.*?^\.ends\b[^\n]*", text, re.I | re.M | re.S)
    if not found:
        raise FitError(f"{netlist}: no subcircuit biquad")
    path = Path(folder) / "biquad.spice"
    path.write_text(found[0] + "\n")
    return path


def is_schematic(core):
    """A schematic core instantiates the unit transconductor; the extracted one is flat."""
    return re.search(r"^x\S*\s.*\bota\s*$", Path(core).read_text(), re.I | re.M) is not None


def drawn_core(core):
    """What the extracted core adds to nodes 1 and 2: their wiring, and the wiring of their trim arrays.

    Returns the floating-equivalent wiring of each node, the capacitance drawn across each unit capacitor of its
    trim array, and for each bit the capacitance that the switch side of one capacitor has to the rest of the
    core (to the other side's switch node doubled, since the middle of that capacitance is a virtual ground).
    Wiring between a node and its own trim capacitors' switch side stands in parallel with the trim capacitors,
    so extraction.floating_equivalent leaves it out and it is shared over the array's units here.
    """
    elements = extraction.capacitors(core)
    wire = extraction.node_wiring(elements)
    across, switch_side = {}, {}
    for node, (positive, negative, trim) in extraction.NODES.items():
        own = {positive: re.compile(rf"{trim}_a\d$"), negative: re.compile(rf"{trim}_b\d$")}
        total = sum(farads for a, b, farads in elements for side, plate in own.items()
                    if (a == side and plate.match(b)) or (b == side and plate.match(a)))
        across[node] = total / (2 * TRIM_UNITS)
        bits = []
        for bit in range(3):
            plates = {f"{trim}_a{bit}": positive, f"{trim}_b{bit}": negative}
            ground = 0.0
            for a, b, farads in elements:
                if {a, b} == set(plates):
                    ground += 2 * farads
                    continue
                for plate, side in plates.items():
                    if plate in (a, b) and side not in (a, b) and a != b:
                        ground += farads / 2
            bits.append(ground)
        switch_side[node] = tuple(bits)
    return wire, across, switch_side


def filter_wiring(node):
    """The estimated wire loads that the filter and the first-order cell put on a node, floating-equivalent."""
    if node == 2:
        return extraction.floating_equivalent(extraction.capacitors(ROOT / "circuit" / "filter.spice"), "n2p", "n2n")
    return 0.0


def mim(char, width, length):
    return char["mim_area"] * width * length + char["mim_perimeter"] * 2 * (width + length)


def fit(char, sizes, wire, trim_across, switch_side):
    """The filter as built: characterised blocks at this corner, the design's sizes and the core's capacitance.

    wire, trim_across and switch_side are what drawn_core reads from the extracted core, empty for a schematic.
    An open bit leaves its share of the array's characterised off capacitance, and each of its capacitors in
    series with the wiring of its switch side.
    """
    multiples = {name: int(sizes[f"units_{name}"]) for name in TOPOLOGY}
    unit = Unit(char["gm"], char["gout"], char["cout"], char["cin"], char["tau2"])
    outputs, inputs = {node: 0 for node in NODES}, {node: 0 for node in NODES}
    for name, (start, end, _) in TOPOLOGY.items():
        outputs[end] += multiples[name]
        if start != "in":
            inputs[start] += multiples[name]
    nodes = {}
    for node in NODES:
        own = 2 * mim(char, sizes[f"c{node}_w"], sizes[f"c{node}_l"])
        units = outputs[node] * char["cout"] + inputs[node] * char["cin"] + char["cmfb_csense"]
        wiring = wire.get(node, 0.0) + filter_wiring(node)
        if node == 3:
            wiring += sizes["wire_node"] / 2
            units += char["buffer_cin"] / 2
        switch = sizes[f"trim{node}_switch_w"]
        side = 2 * (mim(char, sizes[f"trim{node}_unit_w"], sizes[f"trim{node}_unit_l"]) + trim_across.get(node, 0.0))
        off_bits = []
        for bit, ground in enumerate(switch_side.get(node, (0.0, 0.0, 0.0))):
            capacitor = 2**bit * side
            wiring_share = capacitor * ground / (capacitor + ground) / 2
            off_bits.append(char["trim_off_per_switch_width"] * switch * 2 ** (bit + 1) / TRIM_UNITS + wiring_share)
        trim = Trim(side / 2, char["switch_ron_width"] / switch, 0.0, tuple(off_bits))
        nodes[node] = Node(own + units + wiring, outputs[node] * char["gout"] + char["cmfb_gsense"], trim)
    return Filter(unit, nodes, multiples, char["buffer_gain"], char["buffer_pole"])


def cutoffs(circuit, codes=range(8)):
    return [measure.cutoff(FREQUENCY, circuit.response(FREQUENCY, code)) for code in codes]


def poles_at(circuit, code, cutoff):
    """(omega_0ni, Q_0ni, omega_cni) at one code, the node admittances taken at the code's cutoff."""
    omega = 2 * math.pi * cutoff
    return (*circuit.biquad_poles(code, omega), circuit.omega_cni(code, omega))
