import math
import re
from collections import defaultdict
from pathlib import Path

from ..ngspice import OutputError
from .common import ROOT, main

DECK = ROOT / "benches" / "offset_share.sp"
NODES = {"gm01": 1, "gm11": 1, "gm21": 1, "gm12": 2, "gm22": 2, "gm03": 3, "gm33": 3}
UNIT_PARTS = {
    "xm1": "input_pair", "xm2": "input_pair",
    "xt1": "tail", "xt2": "tail",
    "xf1": "fixed_load", "xf2": "fixed_load",
    "xc1": "controlled_load", "xc2": "controlled_load",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
KIT_LINE = re.compile(rf"^kit (\S+) ({NUMBER})$")
DEVICE_LINE = re.compile(rf"^sensitivity (\S+) ({NUMBER}) ({NUMBER}) ({NUMBER})$")


def kit_factor(model, width, length):
    """Geometry factor that the kit's nfet_01v8 applies to its whole threshold shift, mismatch included (um)."""
    if model != "sky130_fd_pr__nfet_01v8":
        return 1.0
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


def threshold_sigma(model, coefficient, width, length):
    """One device's threshold mismatch sigma in volts, from the kit's coefficient (V um) and its size in um."""
    if width <= 0 or length <= 0:
        raise OutputError(f"{model}: width {width:g} um and length {length:g} um must be positive")
    return coefficient / math.sqrt(width * length) * kit_factor(model, width, length)


def read_log(text):
    """The kit coefficients and each device's size (m) and offset sensitivity (V/V) that the deck printed."""
    kit, devices = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("kit "):
            found = KIT_LINE.match(line)
            if not found:
                raise OutputError(f"unreadable kit line: {line}")
            kit[found[1]] = float(found[2])
        elif line.startswith("sensitivity "):
            found = DEVICE_LINE.match(line)
            if not found:
                raise OutputError(f"unreadable sensitivity line: {line}")
            name = found[1].lower()
            if name in devices:
                raise OutputError(f"{name} is printed twice")
            devices[name] = (float(found[2]), float(found[3]), float(found[4]))
    if not kit:
        raise OutputError("the log holds no kit mismatch coefficients")
    if not devices:
        raise OutputError("the log holds no device sensitivities")
    for value in [*kit.values(), *(number for row in devices.values() for number in row)]:
        if not math.isfinite(value):
            raise OutputError("a printed value is not finite")
    return kit, devices


def block(name):
    """Block of a flattened device name such as m.xdut.xbiquad.xgm01_1.xm1.msky130_fd_pr__nfet_01v8_lvt."""
    path = name.split(".")[1:-1]
    if not path or path[0] != "xdut":
        return "fixture"
    unit = re.fullmatch(r"x(gm\d\d)_\d+", path[-2]) if len(path) >= 3 else None
    if unit and unit[1] in NODES and path[-1] in UNIT_PARTS:
        return f"{UNIT_PARTS[path[-1]]}_node{NODES[unit[1]]}"
    if re.fullmatch(r"xcmfb\d", path[-2]):
        return "cmfb"
    if re.fullmatch(r"xtrim\d", path[-2]):
        return "trim"
    if path[1] == "xbuffers":
        return "follower" if path[-1].startswith("xfollower") else "sink"
    if path[1] == "xbias":
        return "bias"
    raise OutputError(f"{name} belongs to no known block")


def contributions(kit, devices):
    """Output offset sigma of each block in mV, the devices' contributions summed in power."""
    power = defaultdict(float)
    for name, (width, length, sensitivity) in devices.items():
        model = name.split(".")[-1][1:]
        if model not in kit:
            raise OutputError(f"{name}: the log holds no mismatch coefficient for {model}")
        sigma = threshold_sigma(model, kit[model], width * 1e6, length * 1e6)
        power[block(name)] += (sensitivity * sigma * 1e3) ** 2
    return {name: math.sqrt(value) for name, value in power.items()}


def logical_lines(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.split(" $")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def read_netlist(path, cells=None, top=None, read=None):
    """Subcircuits and top-level instance lines of a deck and the files that it includes."""
    cells = {} if cells is None else cells
    top = [] if top is None else top
    read = set() if read is None else read
    path = Path(path).resolve()
    if path in read:
        return cells, top
    if not path.is_file():
        raise OutputError(f"{path}: no such file")
    read.add(path)
    current = None
    for line in logical_lines(path):
        words = line.lower().split()
        if words[0] == ".include":
            read_netlist(path.parent / line.split()[1].strip("\"'"), cells, top, read)
        elif words[0] == ".subckt":
            # ngspice keeps the first definition of a subcircuit and ignores the rest
            current = [] if words[1] in cells else cells.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            (top if current is None else current).append(words)
    return cells, top


def transistors(deck=DECK):
    """Flattened ngspice names of every kit MOS transistor that the deck simulates."""
    cells, top = read_netlist(deck)
    found = []

    def walk(instances, prefix):
        for words in instances:
            model = [word for word in words[1:] if "=" not in word][-1]
            path = f"{prefix}.{words[0]}" if prefix else words[0]
            if model in cells:
                walk(cells[model], path)
            elif re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
                found.append(f"m.{path}.m{model}")

    walk(top, "")
    return found


def figures(folder, deck=DECK):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise OutputError(f"{log}: no such file")
    kit, devices = read_log(log.read_text(errors="replace"))
    expected = set(transistors(deck))
    missing, unknown = sorted(expected - set(devices)), sorted(set(devices) - expected)
    if missing:
        raise OutputError(f"{len(missing)} transistors have no sensitivity in {deck.name}, first {missing[0]}")
    if unknown:
        raise OutputError(f"{unknown[0]} is not in the netlist")
    blocks = contributions(kit, devices)
    total = math.sqrt(sum(value**2 for value in blocks.values()))
    if total <= 0:
        raise OutputError("every sensitivity is zero")
    found = {f"{name}_mv": value for name, value in sorted(blocks.items())}
    found.update({f"{name}_share_pct": 100 * value**2 / total**2 for name, value in sorted(blocks.items())})
    found["offset_sigma_mv"] = total
    return found


if __name__ == "__main__":
    main(figures)
