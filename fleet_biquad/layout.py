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


def tcl_parameters(cell, ports, devices):
    lines = [f"set cell {cell}", f"set ports {{{' '.join(ports)}}}", "set devices {"]
    for device in devices:
        sizes = " ".join(f"{device[key]:g}" for key in SIZES)
        lines.append(f"  {{{device['name']} {device['model']} {sizes} {{{' '.join(device['nets'])}}} {device['group']}}}")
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
    except (NetlistError, OSError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(tcl_parameters(args.cell, cells[args.cell]["ports"], devices))
    return 0


if __name__ == "__main__":
    sys.exit(main())
