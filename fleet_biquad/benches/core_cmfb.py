"""Phase margin of the drawn core's two common-mode loops, on its extracted netlist at one corner.

The loops close inside the core, so the bench opens them in the netlist itself: each node's controlled loads
(the PMOS whose gate is the CMFB output vcmfbN and whose drain is on the node) move onto a port loadN, and
vcmfbN becomes a port, so that benches/core_cmfb.sp can inject between the two as benches/cmfb.sp does.
"""

import sys
from pathlib import Path

from ..characterise import simulate as simulate_deck
from .cmfb import margins
from .command import run_command

DECK = "benches/core_cmfb.sp"
NODES = (1, 2)
CELL = "biquad"


class BenchError(Exception):
    pass


def subcircuit(text, name):
    """The lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
            if words[0].lower() == ".ends":
                return lines
    raise BenchError(f"the netlist has no subcircuit {name}" if not inside else f"subcircuit {name} has no .ends")


def open_loops(text, nodes=NODES):
    """The core as subcircuit CELL_open, each node's controlled loads on port loadN and its CMFB output on port vcmfbN."""
    lines = subcircuit(text, CELL)
    header, body = lines[0].split(), lines[1:]
    moved = {node: 0 for node in nodes}
    opened = []
    for line in body:
        words = line.split()
        if words[0][0] in "xX":
            nodes_and_model = [word for word in words[1:] if "=" not in word]
            model = nodes_and_model[-1].lower()
            if not model.startswith("sky130_fd_pr__"):
                raise BenchError(f"{words[0]} is an instance of {model}: the core must come flat, as extracted")
            if model.startswith("sky130_fd_pr__pfet"):
                drain, gate, source = nodes_and_model[:3]
                for node in nodes:
                    sides = {f"n{node}p", f"n{node}n"}
                    if gate == f"vcmfb{node}" and (drain in sides or source in sides):
                        words[2] = f"load{node}"
                        moved[node] += 1
        opened.append(" ".join(words))
    if missing := [f"vcmfb{node}" for node, count in moved.items() if count == 0]:
        raise BenchError(f"no controlled load hangs on {', '.join(missing)}")
    ports = [word for node in nodes for word in (f"vcmfb{node}", f"load{node}")]
    return "\n".join([" ".join([header[0], f"{CELL}_open", *header[2:], *ports]), *opened]) + "\n", moved


def simulate(folder, header, netlist):
    core, moved = open_loops(Path(netlist).read_text())
    (folder / "core_open.spice").write_text(core)
    simulate_deck(DECK, header, netlist, folder, includes=["core_open.spice"], timeout=1800)
    return moved


def bench(header, netlist, folder):
    moved = simulate(folder, header, netlist)
    found = {f"node{node}_code{code}": margin for (node, code), margin in margins(folder, NODES).items()}
    for node, count in moved.items():
        print(f"node {node}: {count} controlled load fingers opened from vcmfb{node}")
    for name, margin in found.items():
        print(f"{name}: {margin:.2f} deg")
    for margin in found.values():
        print(f"phase_margin_deg = {margin:.6g}")


def main():
    return run_command(bench, (BenchError,))


if __name__ == "__main__":
    sys.exit(main())
