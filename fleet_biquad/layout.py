"""Device list of a drawn cell, flattened from its netlists, for the layout script."""

import argparse
import re
import sys
from pathlib import Path

KIT = "sky130_fd_pr__"
SIZES = ("w", "l", "nf")


class NetlistError(Exception):
    pass


def logical_lines(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def split_parameters(words):
    nodes = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    return nodes, {key.lower(): value for key, value in parameters.items()}


def evaluate(value, scope):
    text = value.strip().strip("{}'")
    try:
        return float(eval(text, {"__builtins__": {}}, dict(scope)))
    except Exception:
        raise NetlistError(f"cannot evaluate {value!r}") from None


def read(paths):
    """Global parameters and subcircuits (ports, defaults, body lines) of these files."""
    parameters, cells = {}, {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            words = re.sub(r"\s*=\s*", "=", line).split()
            keyword = words[0].lower()
            if keyword == ".param":
                for key, value in split_parameters(words[1:])[1].items():
                    parameters[key] = evaluate(value, parameters)
            elif keyword == ".subckt":
                ports, defaults = split_parameters(words[2:])
                current = cells[words[1].lower()] = {"ports": ports, "defaults": defaults, "body": []}
            elif keyword == ".ends":
                current = None
            elif keyword in (".include", ".end"):
                continue
            elif current is None:
                raise NetlistError(f"{path}: a line outside any subcircuit: {line}")
            else:
                current["body"].append(words)
    return parameters, cells


def flatten(cells, name, scope, nets=None, prefix="", group=""):
    cell = cells[name]
    nets = nets or {port: port for port in cell["ports"]}
    scope = dict(scope)
    for key, value in cell["defaults"].items():
        scope.setdefault(key, evaluate(value, scope))
    devices = []
    for words in cell["body"]:
        instance = words[0]
        if not instance.lower().startswith("x"):
            raise NetlistError(f"{name}: {instance} is not a kit device or a subcircuit, and a drawn cell holds no ideal element")
        nodes, parameters = split_parameters(words[1:])
        model, nodes = nodes[-1].lower(), nodes[:-1]
        local = [nets.get(node, f"{prefix}{node}") for node in nodes]
        if model.startswith(KIT):
            sizes = {key: evaluate(parameters.get(key, "1"), scope) for key in SIZES}
            devices.append({"name": prefix + instance, "model": model[len(KIT):], "nets": local, "group": group or instance, **sizes})
        elif model in cells:
            inner = {key: evaluate(value, scope) for key, value in parameters.items()}
            ports = cells[model]["ports"]
            if len(ports) != len(local):
                raise NetlistError(f"{instance}: {len(local)} nodes for the {len(ports)} ports of {model}")
            devices += flatten(cells, model, {**scope, **inner}, dict(zip(ports, local)), f"{prefix}{instance}/", group or instance)
        else:
            raise NetlistError(f"{instance}: no subcircuit {model}")
    return devices


PAIRS = (("inp", "inn"), ("n1p", "n1n"), ("n2p", "n2n"))
RAIL = {"nfet": "vss", "pfet": "vdd", "res": "vss", "cap": "vss"}
# Node 2's tier packs its channel tighter than the others: the gap between tracks, the clearance about each
# integrating node and the width of a signal track, in um. Its verticals are most of node 2's wiring, and the other
# tiers' looser channels keep the aspect.
NODE2_CHANNEL = {"pitch": 0.5, "clearance": 0.6, "width": 0.3}


class PlanError(Exception):
    pass


def base(device):
    return device["name"].split("/")[-1]


def owner(device):
    return device["name"].rsplit("/", 1)[0] if "/" in device["name"] else ""


def piece(device, count, index):
    """One of count parallel pieces of a device, by width, with as many fingers as divide evenly."""
    fingers = int(device["nf"])
    if fingers % count and count % fingers:
        raise PlanError(f"{device['name']}: {fingers} fingers do not split in {count}")
    nf = max(1, fingers // count)
    drawn = dict(device, w=device["w"] / count, nf=nf, piece=f"{device['name']}#{index}")
    if device["model"].startswith("res"):
        # resistors split in parallel, each count times as long
        drawn = dict(device, l=device["l"] * count, piece=f"{device['name']}#{index}")
    return drawn


def dummy(device):
    rail = RAIL[device["model"].split("_")[0]]
    return dict(device, name=f"dummy/{device['name']}", nets=[rail] * len(device["nets"]), piece=f"dummy/{device['name']}")


def unit_rows(members, lone):
    """Rows of one unit, from the outer end to the inner, as drawn on the left half.

    A unit paired with its mirror unit has its pair, tails and loads split in two and interdigitated A B B A.
    A lone unit is drawn as half of each device, beside the other half in the mirror place, which gives A B A B
    across the two.
    """
    by = {base(d): d for d in members}
    for name in ("xm1", "xm2", "xt1", "xt2", "xrdeg", "xf1", "xf2", "xc1", "xc2", "xclead1", "xclead2"):
        if name not in by:
            raise PlanError(f"unit {owner(members[0])} has no {name}")
    if lone:
        half = {name: piece(device, 2, 0) for name, device in by.items()}
        # The degeneration is drawn whole on this side, with a dummy in its mirror place, since a resistor split
        # in two differs from the schematic's in its contact heads. It stands at the outer end, by the tails'
        # drains and away from the outputs, whose sides it would otherwise load unequally.
        lower = [dict(by["xrdeg"], single=1), half["xt1"], half["xt2"], half["xm1"], half["xm2"]]
        upper = [half["xf1"], half["xf2"], half["xc1"], half["xc2"], by["xclead1"]]
        return lower, upper
    def abba(a, b):
        return [piece(by[a], 2, 0), piece(by[b], 2, 0)], [piece(by[b], 2, 1), piece(by[a], 2, 1)]
    tails = abba("xt1", "xt2")
    pair = abba("xm1", "xm2")
    fixed = abba("xf1", "xf2")
    controlled = abba("xc1", "xc2")
    lower = [*tails[0], *pair[0], by["xrdeg"], *pair[1], *tails[1]]
    upper = [*fixed[0], *controlled[0], by["xclead1"], by["xclead2"], *controlled[1], *fixed[1]]
    return lower, upper


def with_dummies(group):
    """A tier's outermost group, with a dummy at the outer end of each row."""
    name, lower, upper = group
    return name, [dummy(lower[0]), *lower], [dummy(upper[0]), *upper]


def plan(devices):
    """Tiers of the core, each drawn as its left half and mirrored with the nets swapped side for side.

    Returns the tiers (each a centre group and the left half's groups, from the axis outward, with their lower
    and upper rows from left to right) and the mirror map of every net that is not its own mirror.
    """
    groups = {}
    for device in devices:
        groups.setdefault(device["group"], []).append(device)
    mirror = {}
    def twin(a, b):
        if mirror.get(a, b) != b or mirror.get(b, a) != a:
            raise PlanError(f"{a} mirrors both {mirror.get(a)} and {b}")
        mirror[a], mirror[b] = b, a
    for p, n in PAIRS:
        twin(p, n)
    units = sorted(name for name in groups if name.startswith("xgm"))
    by_kind = {}
    for name in units:
        by_kind.setdefault(name.rsplit("_", 1)[0], []).append(name)
    halves = []
    for kind, names in sorted(by_kind.items()):
        for left, right in zip(names[0::2], names[1::2]):
            twin(f"{left}/sp", f"{right}/sn")
            twin(f"{left}/sn", f"{right}/sp")
            halves.append((kind, left, False))
        if len(names) % 2:
            lone = names[-1]
            twin(f"{lone}/sp", f"{lone}/sn")
            halves.append((kind, lone, True))
    unit_groups = {}
    for kind, name, lone in halves:
        lower, upper = unit_rows(groups[name], lone)
        unit_groups[name] = (name, lower, upper)
    blocks = {}
    centres = {}
    for node in (1, 2):
        trim = f"xtrim{node}"
        members = {base(d): d for d in groups[trim]}
        for bit in range(3):
            twin(f"{trim}/a{bit}", f"{trim}/b{bit}")
        pair = groups[f"xc{node}a"][0]
        def cap(name, flip=False):
            return dict(members[name], flip=int(flip))
        end = dict(dummy(cap("xc0p")), flip=0)
        upper = [end, cap("xc2p1"), cap("xc2n2"), cap("xc1p1"), cap("xc0p"), dict(pair, flip=0)]
        # bit 1's lower unit stands under its upper one, which puts the bit's p and n centroids together
        lower = [dict(dummy(cap("xc0p")), flip=1), cap("xc2n4", True), cap("xc2p3", True),
                 dict(cap("xc1n2", True), align=f"{trim}/xc1p1"),
                 members["xd2a"], members["xd1a"], members["xd0a"], members["xs2a"], members["xs2b"], members["xs1a"],
                 piece(members["xs0"], 2, 0)]
        blocks[node] = (f"block{node}", lower, upper)
        inverters = [members[f"xinv{bit}{stage}"] for bit in range(3) for stage in "abcd"]
        centres[node] = ([d for d in inverters if d["model"].startswith("nfet")], [d for d in inverters if d["model"].startswith("pfet")])
        cmfb = {base(d): d for d in groups[f"xcmfb{node}"]}
        singles = {name: piece(cmfb[name], 2, 0) for name in ("xmsense", "xmref", "xmtail", "xmdummy", "xmdiode", "xmpark")}
        lower = [cmfb["xrsensep"], cmfb["xmclampp"], singles["xmtail"], singles["xmsense"], singles["xmref"]]
        upper = [cmfb["xcsensep"], cmfb["xcffp"], singles["xmpark"], singles["xmdummy"], singles["xmdiode"]]
        blocks[f"cmfb{node}"] = (f"xcmfb{node}", lower, upper)
    order = [name for _, name, _ in halves]
    placed = {name: False for name in order}
    def take(prefix):
        for name in order:
            if name.startswith(prefix) and not placed[name]:
                placed[name] = True
                return unit_groups[name]
        raise PlanError(f"no unit left of {prefix}")
    # The capacitor blocks face each other across the supply rail of the two lower tiers. Node 2 lives in the
    # middle tier alone, with every unit that reaches it.
    tiers = [
        {"flip": 0, "centre": ([], []), "groups": [blocks[1], blocks["cmfb1"], take("xgm11")]},
        {"flip": 1, "centre": ([], []), "channel": NODE2_CHANNEL,
         "groups": [blocks[2], blocks["cmfb2"], take("xgm22"), take("xgm12"), take("xgm21_3"), take("xgm21")]},
        {"flip": 0, "centre": (centres[1][0] + centres[2][0], centres[1][1] + centres[2][1]),
         "groups": [take("xgm01"), take("xgm01")]},
    ]
    for tier in tiers:
        tier["groups"][-1] = with_dummies(tier["groups"][-1])
    left = [name for name, done in placed.items() if not done]
    if left:
        raise PlanError(f"the plan has no place for {', '.join(left)}")
    check(devices, tiers, mirror)
    return tiers, mirror


def reflect(nets, mirror):
    return [mirror.get(net, net) for net in nets]


def connection(device, nets):
    """A device's model and nets, its drain and source or resistor ends taken in either order."""
    kind = device["model"].split("_")[0]
    if kind in ("nfet", "pfet"):
        d, g, s, b = nets
        nets = [*sorted((d, s)), g, b]
    elif kind == "res":
        nets = [*sorted(nets[:2]), *nets[2:]]
    return (device["model"], device["l"] if kind != "res" else 0, tuple(nets))


def amount(device):
    kind = device["model"].split("_")[0]
    return {"res": 1 / device["l"], "cap": device["w"] * device["l"]}.get(kind, device["w"])


def check(devices, tiers, mirror):
    """The drawn devices, mirrored halves included and dummies aside, add up to the schematic's, connection by connection."""
    wanted, drawn = {}, {}
    for device in devices:
        key = connection(device, device["nets"])
        wanted[key] = wanted.get(key, 0) + amount(device)
    def add(device, nets):
        if not device["name"].startswith("dummy/"):
            key = connection(device, nets)
            drawn[key] = drawn.get(key, 0) + amount(device)
    for tier in tiers:
        for row in tier["centre"]:
            for device in row:
                add(device, device["nets"])
        for _, lower, upper in tier["groups"]:
            for device in lower + upper:
                add(device, device["nets"])
                if not device.get("single"):
                    add(device, reflect(device["nets"], mirror))
    for key in sorted(set(wanted) | set(drawn), key=str):
        have, need = drawn.get(key, 0), wanted.get(key, 0)
        if abs(have - need) > 1e-6 * max(have, need):
            raise PlanError(f"{key[0]} on {' '.join(key[2])}: drawn {have:g}, the schematic has {need:g}")


def tcl_device(device):
    sizes = " ".join(f"{device[key]:g}" for key in SIZES)
    return (f"{{{device['name']} {device['model']} {sizes} {{{' '.join(device['nets'])}}} {device.get('flip', 0)} "
            f"{device.get('single', 0)} {device.get('align', '-')}}}")


def tcl_row(devices):
    return "{" + " ".join(tcl_device(device) for device in devices) + "}"


def tcl_parameters(cell, ports, tiers, mirror):
    lines = [f"set cell {cell}", f"set ports {{{' '.join(ports)}}}"]
    lines.append("set mirror {" + " ".join(f"{a} {b}" for a, b in sorted(mirror.items())) + "}")
    lines.append("set tiers {")
    for tier in tiers:
        channel = "".join(f" {key} {value:g}" for key, value in tier.get("channel", {}).items())
        lines.append(f" {{flip {tier['flip']}{channel}")
        lower, upper = tier["centre"]
        lines.append(f"  centre {{{tcl_row(lower)} {tcl_row(upper)}}}")
        lines.append("  groups {")
        for name, lower, upper in tier["groups"]:
            lines.append(f"   {{{name}")
            lines.append(f"    {tcl_row(lower)}")
            lines.append(f"    {tcl_row(upper)}}}")
        lines.append("  }}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fleet_biquad.layout")
    parser.add_argument("cell")
    parser.add_argument("netlists", nargs="+", help="the design parameters and every subcircuit file the cell uses")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        parameters, cells = read(args.netlists)
        if args.cell not in cells:
            raise NetlistError(f"no subcircuit {args.cell}")
        devices = flatten(cells, args.cell, parameters)
        tiers, mirror = plan(devices)
    except (NetlistError, PlanError, OSError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(tcl_parameters(args.cell, cells[args.cell]["ports"], tiers, mirror))
    return 0


if __name__ == "__main__":
    sys.exit(main())
