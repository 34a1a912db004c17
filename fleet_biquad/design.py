"""make design: one design from the typical characterisation, by analytical predistortion of the poles."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy
from scipy import optimize

from . import fit, measure, poles
from .extraction import ExtractionError, wiring
from .model import MULTIPLES, TOPOLOGY, Filter, Node, Trim, Unit

CUTOFF = 100e6
Q_TARGET = 1.0
LEAST_REACHABLE_Q = 1.1
TRIM_STEP = 0.09  # of the node's capacitance at the design code
DESIGN_CODE = 3
SWITCH_POLE_RATIO = 50  # switch pole of each bit over the cutoff
SWITCH_MARGIN = 1.25
WIRE_CAPACITANCE = 20e-15  # per side of each integrating node, estimated from the floor plan
GRID = 0.01  # um, capacitor sizes are rounded to this
SMALLEST_SIDE = 2.0  # um, the smallest MIM side that this design draws
# the trim range is centred between these two characterisations, ss_1v71_m40 at 85 C and ff_1v89_85 at -40 C
SLOW_CORNER = "ss_1v71_85"
FAST_CORNER = "ff_1v89_m40"
LIMITS = (94e6, 106e6)
CENTRE_TOLERANCE = 2e-3


class DesignError(Exception):
    pass


def read_characterisation(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no characterisation; run make char CORNER={path.stem}")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or set(rows[0]) != {"name", "value", "unit"}:
        raise DesignError(f"{path}: not a characterisation table (name, value, unit)")
    table = {}
    for row in rows:
        try:
            table[row["name"]] = float(row["value"])
        except (TypeError, ValueError):
            raise DesignError(f"{path}: {row['name']} has no number") from None
    wanted = ["gm", "gout", "tau2", "cout", "cin", "cmfb_gsense", "cmfb_csense", "buffer_gain", "buffer_pole", "buffer_cin",
              "mim_area", "mim_perimeter", "switch_ron_width", "trim_off_per_switch_width"]
    if missing := [name for name in wanted if name not in table or not math.isfinite(table[name])]:
        raise DesignError(f"{path}: lacks {', '.join(missing)}")
    return table


def node_counts():
    """Unit outputs and unit inputs on each integrating node."""
    outputs, inputs = {1: 0, 2: 0, 3: 0}, {1: 0, 2: 0, 3: 0}
    for name, (start, end, _) in TOPOLOGY.items():
        outputs[end] += MULTIPLES[name]
        if start != "in":
            inputs[start] += MULTIPLES[name]
    return outputs, inputs


def parasitics(char):
    """Floating-equivalent capacitance and conductance that each node carries besides its own capacitors.

    A node's wiring is the estimate unless the table holds wire_nodeN, the floating-equivalent wiring read from the drawn core.
    """
    outputs, inputs = node_counts()
    found = {}
    for node in (1, 2, 3):
        wiring = char.get(f"wire_node{node}", WIRE_CAPACITANCE / 2)
        capacitance = outputs[node] * char["cout"] + inputs[node] * char["cin"] + char["cmfb_csense"] + wiring
        if node == 3:
            capacitance += char["buffer_cin"] / 2
        found[node] = (capacitance, outputs[node] * char["gout"] + char["cmfb_gsense"])
    return found


def trim_for(total, char):
    unit_capacitance = TRIM_STEP * total
    switch_width = SWITCH_MARGIN * char["switch_ron_width"] * unit_capacitance * 2 * math.pi * SWITCH_POLE_RATIO * CUTOFF
    return Trim(unit_capacitance, char["switch_ron_width"] / switch_width, char["trim_off_per_switch_width"] * switch_width), switch_width


def build(char, totals):
    """The filter whose nodes hold these floating-equivalent capacitances at the design code."""
    unit = Unit(char["gm"], char["gout"], char["cout"], char["cin"], char["tau2"])
    nodes = {}
    for node, (capacitance, conductance) in parasitics(char).items():
        trim, _ = trim_for(totals[node], char)
        at_design = trim.admittance(DESIGN_CODE, 2j * math.pi * CUTOFF)
        nodes[node] = Node(totals[node] - at_design.imag / (2 * math.pi * CUTOFF), conductance, trim)
    return Filter(unit, nodes, dict(MULTIPLES), char["buffer_gain"], char["buffer_pole"])


def effective(circuit, node, omega):
    """(capacitance, conductance) of a node at the design code and one frequency, the switches' loss included."""
    admittance = circuit.nodes[node].admittance(DESIGN_CODE, 1j * omega)
    return admittance.imag / omega, admittance.real


def biquad_poles(char, c1, c2, omega):
    """(omega_0ni, Q_0ni) for node totals c1 and c2."""
    circuit = build(char, {1: c1, 2: c2, 3: c2})
    gm = {name: MULTIPLES[name] * char["gm"] for name in MULTIPLES}
    (cap_a, loss_a), (cap_b, loss_b) = effective(circuit, 1, omega), effective(circuit, 2, omega)
    omega_0, q_0, eta = poles.normal_biquad(gm["gm11"], gm["gm12"], gm["gm21"], gm["gm22"], cap_a, cap_b)
    arguments = (omega_0, q_0, eta, cap_a / loss_a, cap_b / loss_b, char["tau2"], char["tau2"])
    return poles.omega_0ni(*arguments), poles.q_0ni(*arguments)


def solve_biquad(char, omega):
    def error(logs):
        c1, c2 = numpy.exp(logs)
        omega_ni, q_ni = biquad_poles(char, c1, c2, omega)
        return [math.log(omega_ni / omega), math.log(q_ni / Q_TARGET)]

    guess = numpy.log([2.5e-12, 0.75e-12])
    found = optimize.fsolve(error, guess, full_output=True, xtol=1e-12)
    if found[2] != 1 or max(map(abs, error(found[0]))) > 1e-9:
        raise DesignError(f"no capacitors give omega_0 and Q: {found[3]}")
    return tuple(numpy.exp(found[0]))


def best_q(char, omega):
    """The highest Q_0ni that any ratio C1/C2 reaches at this omega_0ni."""
    best = 0.0
    for ratio in numpy.geomspace(0.5, 20, 200):
        def error(log_c2):
            c2 = math.exp(log_c2)
            return math.log(biquad_poles(char, ratio * c2, c2, omega)[0] / omega)

        try:
            log_c2 = optimize.brentq(error, math.log(1e-13), math.log(1e-10))
        except ValueError:
            continue
        c2 = math.exp(log_c2)
        best = max(best, biquad_poles(char, ratio * c2, c2, omega)[1])
    return best


def first_order_target(char, omega):
    """Pole of the first-order cell that, with the buffer's pole, falls 3 dB at omega as one pole would."""
    buffer = (omega / (2 * math.pi * char["buffer_pole"])) ** 2
    return omega / math.sqrt(2 / (1 + buffer) - 1)


def solve_first_order(char, omega_target):
    gm33 = MULTIPLES["gm33"] * char["gm"]
    _, conductance = parasitics(char)[3]

    def error(log_c3):
        c3 = math.exp(log_c3)
        circuit = build(char, {1: c3, 2: c3, 3: c3})
        capacitance, loss = effective(circuit, 3, omega_target)
        return math.log(poles.omega_cni(gm33 / capacitance, capacitance / loss, char["tau2"]) / omega_target)

    return math.exp(optimize.brentq(error, math.log(1e-13), math.log(1e-10)))


def square_capacitor(capacitance, char):
    """Side in um of a square cap_mim_m3_1 of this capacitance."""
    area, perimeter = char["mim_area"], char["mim_perimeter"]
    side = (-4 * perimeter + math.sqrt(16 * perimeter**2 + 4 * area * capacitance)) / (2 * area)
    if side < SMALLEST_SIDE:
        raise DesignError(f"a {capacitance * 1e15:.1f} fF capacitor is below the smallest MIM that this design draws")
    return round(side / GRID) * GRID


def mim(side, char):
    return char["mim_area"] * side**2 + char["mim_perimeter"] * 4 * side


def design(char, target=CUTOFF):
    """Sizes that put the typical cutoff at the design code on target."""
    omega = 2 * math.pi * target
    c1, c2 = solve_biquad(char, omega)
    c3 = solve_first_order(char, first_order_target(char, omega))
    totals = {1: c1, 2: c2, 3: c3}
    circuit = build(char, totals)
    sizes, report = {}, {"best_q": best_q(char, omega)}
    for node, total in totals.items():
        trim, switch_width = trim_for(total, char)
        own = circuit.nodes[node].capacitance - parasitics(char)[node][0]
        if own <= 0:
            raise DesignError(f"node {node}: the parasitics alone exceed the capacitance it needs")
        # Node 2 is mostly its drawn wiring and devices; when its pair needs a little under the smallest MIM, the
        # smallest is drawn if the excess is under a quarter of a trim unit, which the trim takes up.
        excess = 2 * mim(SMALLEST_SIDE, char) - own
        if 0 < excess <= trim.unit_capacitance / 4:
            print(f"node {node}: its pair needs {own / 2 * 1e15:.1f} fF a side, drawn as the smallest MIM, {excess * 1e15:.1f} fF over")
            sizes[f"c{node}"] = SMALLEST_SIDE
        else:
            sizes[f"c{node}"] = square_capacitor(own / 2, char)
        sizes[f"trim{node}_unit"] = square_capacitor(trim.unit_capacitance, char)
        sizes[f"trim{node}_switch_w"] = round(switch_width / GRID) * GRID
        # the netlist gets rounded sizes, so the model is rebuilt from them
        circuit.nodes[node].capacitance += 2 * mim(sizes[f"c{node}"], char) - own
        circuit.nodes[node].trim.unit_capacitance = mim(sizes[f"trim{node}_unit"], char)
    report["totals"] = totals
    report["circuit"] = circuit
    return sizes, report


def at_corner(char, sizes):
    """The filter of these sizes on another corner's characterisation; its table carries the typical one's wiring."""
    unit = Unit(char["gm"], char["gout"], char["cout"], char["cin"], char["tau2"])
    nodes = {}
    for node, (capacitance, conductance) in parasitics(char).items():
        switch_width = sizes[f"trim{node}_switch_w"]
        trim = Trim(mim(sizes[f"trim{node}_unit"], char), char["switch_ron_width"] / switch_width,
                    char["trim_off_per_switch_width"] * switch_width)
        nodes[node] = Node(capacitance + 2 * mim(sizes[f"c{node}"], char), conductance, trim)
    return Filter(unit, nodes, dict(MULTIPLES), char["buffer_gain"], char["buffer_pole"])


def parameters(sizes):
    """The design's sizes as the parameters of design/filter.spice, which fit.fit reads."""
    found = {f"units_{name}": count for name, count in MULTIPLES.items()}
    for node in (1, 2, 3):
        found[f"c{node}_w"] = found[f"c{node}_l"] = sizes[f"c{node}"]
        found[f"trim{node}_unit_w"] = found[f"trim{node}_unit_l"] = sizes[f"trim{node}_unit"]
        found[f"trim{node}_switch_w"] = sizes[f"trim{node}_switch_w"]
    return found | {"trim_design_code": DESIGN_CODE, "wire_node": WIRE_CAPACITANCE}


def corner_cutoffs(char, sizes, drawn=None, codes=range(8)):
    """Cutoffs of the design's sizes on one corner's characterisation.

    With the drawn core's capacitance (fit.drawn_core) they are the fit of the built filter, whose trim arrays carry
    their drawn wiring and narrow the range; without it, the design's own model.
    """
    if drawn is None:
        return predicted_cutoffs(at_corner(char, sizes), codes)
    table = {name: value for name, value in char.items() if not name.startswith("wire_node")}
    return fit.cutoffs(fit.fit(table, parameters(sizes), *drawn), codes)


def corner_spread(sizes, char, slow, fast, drawn=None):
    """The typical corner's cutoffs, and the slow extreme's at code 0 and the fast extreme's at code 7 over the typical ones."""
    typical = corner_cutoffs(char, sizes, drawn)
    return typical, {"slow": corner_cutoffs(slow, sizes, drawn, [0])[0] / typical[0],
                     "fast": corner_cutoffs(fast, sizes, drawn, [7])[0] / typical[7]}


def centred(char, slow, fast, drawn=None):
    """The design whose code 0 at the slow extreme and code 7 at the fast extreme sit equally far from the cutoff.

    Re-centring keeps every ratio of the design, so the target converges in a few rounds. Sizes are rounded to
    the grid, which can leave the last rounds stepping about the centre, so the closest round is kept.
    """
    target, rounds = CUTOFF, []
    for _ in range(8):
        sizes, report = design(char, target)
        report["cutoffs"] = predicted_cutoffs(report["circuit"])
        typical, spread = corner_spread(sizes, char, slow, fast, drawn)
        centre = math.sqrt(typical[0] * spread["slow"] * typical[-1] * spread["fast"])
        report["range_cutoffs"], report["spread"] = typical, spread
        rounds.append((abs(math.log(centre / CUTOFF)), sizes, report))
        if rounds[-1][0] < 2e-4:
            break
        target *= CUTOFF / centre
    error, sizes, report = min(rounds, key=lambda found: found[0])
    if error > CENTRE_TOLERANCE:
        raise DesignError(f"the trim range settles only within {100 * error:.2f} % of the corner spread's centre")
    return sizes, report


def trim_margins(cutoffs, spread):
    """The trim range and the corner spread, where the extreme corners land at the end codes, and the largest half-step."""
    steps = [cutoffs[code] / cutoffs[code + 1] for code in range(len(cutoffs) - 1)]
    return {
        "range": cutoffs[0] / cutoffs[-1],
        "spread": spread["fast"] / spread["slow"],
        "slow_end": cutoffs[0] * spread["slow"],
        "fast_end": cutoffs[-1] * spread["fast"],
        "half_step": math.sqrt(max(steps)) - 1,
    }


def predicted_cutoffs(circuit, codes=range(8)):
    frequency = numpy.geomspace(1e6, 1e9, 1201)
    return [measure.cutoff(frequency, circuit.response(frequency, code)) for code in codes]


def write_parameters(path, sizes, source):
    lines = [f"* generated by make design (python3 -m fleet_biquad.design {source}); edit the design, not this file"]
    lines.append(".param " + " ".join(f"units_{name}={count}" for name, count in MULTIPLES.items()))
    for node in (1, 2, 3):
        side = sizes[f"c{node}"]
        unit = sizes[f"trim{node}_unit"]
        lines.append(f".param c{node}_w={side:.2f} c{node}_l={side:.2f}")
        lines.append(f".param trim{node}_unit_w={unit:.2f} trim{node}_unit_l={unit:.2f} trim{node}_switch_w={sizes[f'trim{node}_switch_w']:.2f}")
    lines.append(f".param trim_design_code={DESIGN_CODE} wire_node={WIRE_CAPACITANCE:.3g}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fleet_biquad.design")
    parser.add_argument("characterisation", help="build/char/tt.csv")
    parser.add_argument("--slow", help=f"the slow extreme's characterisation (default: {SLOW_CORNER}.csv beside the typical one)")
    parser.add_argument("--fast", help=f"the fast extreme's characterisation (default: {FAST_CORNER}.csv beside the typical one)")
    parser.add_argument("--output", default="design/filter.spice")
    parser.add_argument("--extracted", help="build/layout/biquad_extracted.spice: the drawn core's wiring on nodes 1 and 2 replaces the estimate")
    args = parser.parse_args(argv)
    slow_path = Path(args.slow or Path(args.characterisation).with_name(f"{SLOW_CORNER}.csv"))
    fast_path = Path(args.fast or Path(args.characterisation).with_name(f"{FAST_CORNER}.csv"))
    try:
        char = read_characterisation(args.characterisation)
        slow, fast = read_characterisation(slow_path), read_characterisation(fast_path)
        drawn = None
        if args.extracted:
            for node, capacitance in wiring(args.extracted).items():
                for table in (char, slow, fast):
                    table[f"wire_node{node}"] = capacitance
                print(f"node {node} wiring {capacitance * 1e15:.1f} fF floating-equivalent, extracted from {args.extracted}")
            drawn = fit.drawn_core(args.extracted)
        sizes, report = centred(char, slow, fast, drawn)
    except (DesignError, ExtractionError, fit.FitError) as error:
        print(f"make design: {error}", file=sys.stderr)
        return 1
    print(f"best reachable Q_0ni {report['best_q']:.3f} (at least {LEAST_REACHABLE_Q})")
    if report["best_q"] < LEAST_REACHABLE_Q:
        print("make design: the node losses leave too little Q; change the unit multiples", file=sys.stderr)
        return 1
    circuit = report["circuit"]
    outputs, inputs = node_counts()
    print("| node | total (pF) | own pair (pF) | loss (uS) | A0 | trim step (fF) | switch (um) |")
    print("|---|---|---|---|---|---|---|")
    for node in (1, 2, 3):
        capacitance, conductance = parasitics(char)[node]
        own = 2 * mim(sizes[f"c{node}"], char)
        gain = char["gm"] / (conductance / outputs[node])
        print(f"| {node} | {report['totals'][node] * 1e12:.3f} | {own * 1e12:.3f} | {conductance * 1e6:.2f} | {gain:.1f} "
              f"| {circuit.nodes[node].trim.unit_capacitance * 1e15:.1f} | {sizes[f'trim{node}_switch_w']:.2f} |")
    gain = circuit.dc_gain()
    print(f"predicted DC gain {20 * math.log10(gain):+.2f} dB, finite A0 and the buffer's gain {char['buffer_gain']:.3f} included")
    cutoffs = report["cutoffs"]
    print("predicted f-3dB by code (MHz): " + " ".join(f"{code}:{value / 1e6:.1f}" for code, value in enumerate(cutoffs)))
    nearest = min(range(len(cutoffs)), key=lambda code: abs(cutoffs[code] - CUTOFF))
    if nearest != DESIGN_CODE:
        print(f"make design: code {nearest}, not the design code {DESIGN_CODE}, sits nearest the cutoff", file=sys.stderr)
        return 1
    spread = report["spread"]
    margins = trim_margins(report["range_cutoffs"], spread)
    range_model = "the fit of the drawn core" if args.extracted else "the design's own model"
    print(f"range on {range_model}, f-3dB by code (MHz): " + " ".join(f"{code}:{value / 1e6:.1f}" for code, value in enumerate(report["range_cutoffs"])))
    print(f"fixed-code cutoff over the typical one: {spread['slow']:.3f} at code 0 from {slow_path}, "
          f"{spread['fast']:.3f} at code 7 from {fast_path}")
    print(f"corner spread {margins['spread']:.3f}, trim range {margins['range']:.3f}, largest half-step {100 * margins['half_step']:.1f} %")
    print(f"slow extreme at code 0 {margins['slow_end'] / 1e6:.1f} MHz, fast extreme at code 7 {margins['fast_end'] / 1e6:.1f} MHz, "
          f"limits {LIMITS[0] / 1e6:.0f} to {LIMITS[1] / 1e6:.0f} MHz")
    frequency = numpy.geomspace(1e6, 1e9, 1201)
    response = circuit.response(frequency, DESIGN_CODE)
    deviation = measure.butterworth_deviation(frequency, response, cutoffs[DESIGN_CODE])
    print(f"predicted Butterworth deviation at code {DESIGN_CODE}: {deviation:.3f} dB")
    source = args.characterisation + (f" --extracted {args.extracted}" if args.extracted else "")
    write_parameters(args.output, sizes, source)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
