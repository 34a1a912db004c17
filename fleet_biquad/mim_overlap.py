"""The drawn core's netlist without the metal 4 to metal 3 coupling across each MIM's own plates.

Magic's extraction of the kit applies its metal 4 over metal 3 rules across a MIM although the top plate lies
between the two metals, so each MIM gets a parasitic between its own plates beside the device, which the MIM
model already covers (36.7 fF on a lone 20.24 um MIM, 4.4% of it). Each MIM size of the core is drawn alone by
the kit's generator and extracted by `signoff extract`, and what that lone MIM gets between its plates is taken
off the capacitance between the two nets of every MIM of that size in the core. Nothing else changes.
"""

import argparse
import collections
import re
import subprocess
import sys
from pathlib import Path

from .extraction import ExtractionError, value

MIM = "sky130_fd_pr__cap_mim_m3_1"
FOLDER = Path("build/mim")
MAGIC_RC = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(words):
    return {key.lower(): float(number) for key, number in (word.split("=", 1) for word in words if "=" in word)}


def mims(text):
    """(top net, bottom net, w, l) of every MIM in the netlist."""
    found = []
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "xX" and words[3] == MIM:
            size = parameters(words[4:])
            if "w" not in size or "l" not in size:
                raise ExtractionError(f"a MIM without its size: {line}")
            found.append((words[1], words[2], size["w"], size["l"]))
    return found


def cell_name(w, l):
    return "mim_" + f"{w:g}_{l:g}".replace(".", "p").replace("-", "m")


def own_coupling(path):
    """What a lone MIM's extraction puts between its own plates, in farads."""
    text = Path(path).read_text()
    total = 0.0
    found = False
    for line in logical_lines(text):
        words = line.split()
        if words and words[0][0] in "cC" and {words[1], words[2]} == {"top", "bottom"}:
            total += value(words[3])
            found = True
    if not found:
        raise ExtractionError(f"{path}: no capacitance between the lone MIM's plates")
    return total


def remove(text, coupling):
    """The netlist with each MIM's own coupling taken off the capacitance between its two nets.

    coupling maps (w, l) to farads. Returns the new text and the farads removed between each pair of nets.
    """
    owed = collections.Counter()
    for top, bottom, w, l in mims(text):
        if top != bottom:
            owed[frozenset((top, bottom))] += coupling[(w, l)]
    lines = logical_lines(text)
    removed = {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "cC" or len(words) < 4:
            continue
        pair = frozenset(words[1:3])
        if owed.get(pair, 0.0) > 0.0:
            held = value(words[3])
            if held < owed[pair] * (1 - 1e-6):
                raise ExtractionError(
                    f"{' '.join(sorted(pair))}: {held * 1e15:.3f} fF extracted, less than the "
                    f"{owed[pair] * 1e15:.3f} fF that its MIMs alone get"
                )
            removed[pair] = owed.pop(pair)
            words[3] = f"{held - removed[pair]:.6g}"
            lines[index] = " ".join(words)
    if owed:
        missing = ", ".join(" ".join(sorted(pair)) for pair in owed)
        raise ExtractionError(f"no capacitance between the plates of: {missing}")
    return "\n".join(lines) + "\n", removed


def lone_couplings(sizes, folder=FOLDER):
    """Draw and extract each MIM size alone; returns (w, l) to farads."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in [*folder.glob("*.mag"), *folder.glob("*.gds")]:
        old.unlink()
    names = {size: cell_name(*size) for size in sorted(sizes)}
    (folder / "sizes.txt").write_text("".join(f"{name} {w:g} {l:g}\n" for (w, l), name in names.items()))
    (folder / "lone.spice").write_text(
        "".join(f".subckt {name} top bottom\nxc top bottom {MIM} w={w:g} l={l:g}\n.ends\n" for (w, l), name in names.items())
    )
    cells = ", ".join(f'"{name}"' for name in names.values())
    (folder / "lone.toml").write_text(
        f'kind = "analog"\nkit = "sky130"\n[library]\ncells = [{cells}]\n'
        f'layout = "{folder}/{{cell}}.gds"\nschematic = "{folder}/lone.spice"\n'
    )
    draw = subprocess.run(
        f"magic -dnull -noconsole -rcfile {MAGIC_RC} layout/lone_mim.tcl < /dev/null",
        shell=True, capture_output=True, text=True,
    )
    drawn = set(re.findall(r"^lone: (\S+)", draw.stdout, re.M))
    if draw.returncode or drawn != set(names.values()):
        raise ExtractionError(f"Magic drew {sorted(drawn)} of {sorted(names.values())}:\n{draw.stdout[-2000:]}{draw.stderr[-2000:]}")
    extract = subprocess.run(["signoff", "extract", str(folder / "lone.toml"), *names.values()], capture_output=True, text=True)
    if extract.returncode:
        raise ExtractionError(f"signoff extract of the lone MIMs failed:\n{extract.stdout[-2000:]}{extract.stderr[-2000:]}")
    return {size: own_coupling(Path("build/extracted") / f"{name}.spice") for size, name in names.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Magic's netlist of the core from signoff extract")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    try:
        text = Path(args.netlist).read_text()
        coupling = lone_couplings({(w, l) for top, bottom, w, l in mims(text) if top != bottom})
        result, removed = remove(text, coupling)
    except (ExtractionError, OSError) as error:
        print(f"mim overlap: {error}", file=sys.stderr)
        sys.exit(1)
    for (w, l), farads in sorted(coupling.items()):
        print(f"mim overlap: a lone {w:g} by {l:g} um MIM gets {farads * 1e15:.3f} fF between its plates")
    total = sum(removed.values())
    print(f"mim overlap: {total * 1e15:.1f} fF removed over {len(removed)} net pairs, written to {args.output}")
    Path(args.output).write_text(
        f"* generated by python3 -m fleet_biquad.mim_overlap from {args.netlist}: each MIM's own-plate coupling removed\n" + result
    )


if __name__ == "__main__":
    main()
