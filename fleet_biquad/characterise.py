"""make char: the unit transconductor and the blocks around it at one corner, written to build/char/CORNER.csv.

It runs as the sign-off tool's command bench, so it simulates the very netlist and models that sign-off does.
"""

import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .ngspice import read_figures

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["benches/char_ota.sp", "benches/char_blocks.sp"]
UNITS = {
    "gm": "S", "gout": "S", "a0": "1", "tau2": "s", "cout": "F", "cin": "F", "inoise": "A/rtHz", "inoise_flicker": "A/rtHz",
    "hd3_unit": "dBc", "idd_unit": "A", "cmfb_gsense": "S", "cmfb_csense": "F", "buffer_cin": "F", "buffer_gain": "1",
    "buffer_pole": "Hz", "mim_area": "F/um2", "mim_perimeter": "F/um", "switch_ron_width": "ohm um",
    "trim_off_per_switch_width": "F/um",
}
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|^\s*\.?meas\w*\b.*\bfailed", re.I | re.M)


class CharacterisationError(Exception):
    pass


def run(path, label, timeout=600):
    """ngspice on a deck written in its run folder, its log beside it; any failure is raised."""
    folder = path.parent
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{path.stem}.log").write_text(log)
    if done.returncode or (found := ERROR.search(log)):
        reason = found[0] if done.returncode == 0 else f"exit code {done.returncode}"
        raise CharacterisationError(f"{label}: ngspice failed ({reason}); see {folder / (path.stem + '.log')}")
    return log


def sign_off_paths():
    """Sign-off's header, netlist and run folder for a command bench; a KeyError names the variable not set."""
    return tuple(Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))


def simulate(deck, header, netlist, folder, includes=(), timeout=600, control="", name=None):
    """Run a deck of benches/ on sign-off's header and netlist, and any files of the run folder after them."""
    body = (ROOT / deck).read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    name = name or Path(deck).stem
    path = folder / f"{name}.sp"
    # the netlist comes first, since ngspice keeps the first definition of a subcircuit
    lines = [f"{name} at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}", *(f".include {file}" for file in (header, netlist, *includes)), body]
    path.write_text("\n".join([*lines, control] if control else lines))
    return read_figures(run(path, deck, timeout))


def characterisation(header, netlist, folder):
    """Every figure of the characterisation decks, each present and finite."""
    figures = {}
    for deck in DECKS:
        figures |= simulate(deck, header, netlist, folder)
    if absent := [name for name in UNITS if name not in figures or not math.isfinite(figures[name])]:
        raise CharacterisationError(f"no value for {', '.join(absent)}")
    return figures


def write_table(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["name", "value", "unit"])
        for name, unit in UNITS.items():
            table.writerow([name, f"{figures[name]:.6g}", unit])


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        header, netlist, folder = sign_off_paths()
    except KeyError as missing:
        print(f"error: {missing} is not set; run this through make char CORNER=NAME", file=sys.stderr)
        return 1
    try:
        figures = characterisation(header, netlist, folder)
    except CharacterisationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_table(ROOT / "build" / "char" / f"{corner}.csv", figures)
    for name in UNITS:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
