"""The follower's well junction charge expressions against the kit's own diodes, in small signal.

It runs as the sign-off tool's command bench, so both sides see the corner's header, parameters and temperature.
"""

import os
import re
import sys

from .characterise import CharacterisationError, run, sign_off_paths

LIMIT_PCT = 5.0
STEP = 0.1
# the output's common mode is 0.40 to 0.55 V over the corners (wake bench), and the p-well sits on it
OUTPUT_COMMON_MODE = 0.45
# name, expression element, kit diode, drawn area (um2) and perimeter (um)
JUNCTIONS = (("well", "cwell", "sky130_fd_pr__model__parasitic__diode_pw2dn", 74.77, 44.2),)
# the linear part of the well junction that Magic's extraction of the drawn pair carries, which the expression leaves out
DRAWN_LINEAR = "8.97f"
FIGURE = re.compile(r"^junction (\w+) at ([0-9.]+) V: kit ([-+0-9.eE]+) expression ([-+0-9.eE]+)$", re.M)


class JunctionError(Exception):
    pass


def buffer_block(text):
    """The follower well's subcircuit out of a netlist."""
    found = re.search(r"^\.subckt buffer_well\b.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not found:
        raise JunctionError("the netlist has no buffer_well subcircuit")
    return found[0]


def expression_lines(text):
    """The well's junction functions and charge element, as the netlist has them."""
    lines, keep = [], False
    for line in buffer_block(text).splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == "+" or line.startswith("+"):
            if keep:
                lines.append(line)
            continue
        keep = word == ".func" or word == "cwell"
        if keep:
            lines.append(line)
    elements = {line.split()[0].lower() for line in lines}
    if missing := {"cwell", ".func"} - elements:
        raise JunctionError(f"the buffer_well has no {', '.join(sorted(missing))}")
    return lines


def deck(lines, vdd, header):
    """One deck: the expression with the drawn linear part beside the kit diode, reverse biased from 0 to vdd in steps."""
    points = [round(STEP * index, 6) for index in range(int(round(vdd / STEP)) + 1)]
    if points[-1] < vdd:
        points.append(vdd)
    body = [f"junctions at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}", f".include {header}",
            ".subckt expressions out vdd", *lines, f"cdrawn out vdd {DRAWN_LINEAR}", ".ends expressions", ".param reverse=0"]
    # the expression's anode and cathode are the follower's output and vdd
    body += ["vexpression_well anode_well 0 dc {-reverse} ac 1", "xexpression_well anode_well 0 expressions"]
    for name, _, diode, area, perimeter in JUNCTIONS:
        body += [f"vkit_{name} kit_{name} 0 dc {{-reverse}} ac 1",
                 f"xkit_{name} kit_{name} 0 {diode} area={area} perim={perimeter}"]
    body += [".control", "set num_threads=1"]
    for point in points:
        body += [f"alterparam reverse={point}", "reset", "ac lin 1 1e6 1e6"]
        for name, *_ in JUNCTIONS:
            body += [f"let kit = imag(i(vkit_{name}))/(2*pi*1e6)",
                     f"let expression = imag(i(vexpression_{name}))/(2*pi*1e6)",
                     f'echo "junction {name} at {point} V: kit $&kit expression $&expression"']
    body += [".endc", ".end"]
    return "\n".join(body)


def compare(log, vdd):
    """{name: [(reverse, kit, expression)]}, checked for every point of the sweep."""
    found = {}
    for name, reverse, kit, expression in FIGURE.findall(log):
        found.setdefault(name, []).append((float(reverse), abs(float(kit)), abs(float(expression))))
    for name, *_ in JUNCTIONS:
        points = found.get(name, [])
        if len(points) < 2 or points[0][0] != 0 or points[-1][0] < vdd - 1e-9:
            raise JunctionError(f"junction {name}: the sweep from 0 to {vdd} V is incomplete")
        if any(kit <= 0 for _, kit, _ in points):
            raise JunctionError(f"junction {name}: the kit diode shows no capacitance")
    return found


def error_pct(kit, expression):
    return 100 * (expression - kit) / kit


def figures(found, output_bias):
    """Errors at 0 V, at the output's bias and the largest over the sweep."""
    result = {}
    for name, points in found.items():
        bias = output_bias
        at_bias = min(points, key=lambda point: abs(point[0] - bias))
        result[f"{name}_kit_zero_ff"] = 1e15 * points[0][1]
        result[f"{name}_error_zero_pct"] = error_pct(*points[0][1:])
        result[f"{name}_kit_bias_ff"] = 1e15 * at_bias[1]
        result[f"{name}_error_bias_pct"] = error_pct(*at_bias[1:])
        result[f"{name}_largest_error_pct"] = max((error_pct(*point[1:]) for point in points), key=abs)
    return result


def main():
    try:
        header, netlist, folder = sign_off_paths()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"error: {missing} is not set; run this through signoff sim benches/headroom.toml junctions", file=sys.stderr)
        return 1
    try:
        path = folder / "junctions.sp"
        path.write_text(deck(expression_lines(netlist.read_text()), vdd, header))
        log = run(path, path.name)
        result = figures(compare(log, vdd), vdd - OUTPUT_COMMON_MODE)
    except (JunctionError, CharacterisationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    worst = max(abs(value) for name, value in result.items() if name.endswith("_pct"))
    if worst > LIMIT_PCT:
        print(f"error: an expression is {worst:.2f}% from its kit diode, over {LIMIT_PCT}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
