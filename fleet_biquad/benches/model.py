"""The model bench: the linear model fitted to the blocks at one corner, against the whole filter's transistors.

It runs as sign-off's command bench. The fit reads the characterisation and the drawn core's capacitance only,
never the whole filter's response, which is simulated afterwards for the comparison.
"""

import math
import os
import re
import sys
from pathlib import Path

from .. import characterise, fit
from ..extraction import ExtractionError
from ..measure import MeasureError
from ..ngspice import OutputError
from . import ac

ROOT = Path(__file__).resolve().parents[2]
WHOLE_FILTER = ROOT / "benches" / "ac.sp"


def resolved(deck, folder):
    """A copy of a deck of benches/ whose relative includes point back into benches/, for a run in another folder."""
    text = Path(deck).read_text()
    text = re.sub(r"^(\.include\s+)(?![/$])(\S+)", lambda found: f"{found[1]}$ROOT/benches/{found[2]}", text, flags=re.I | re.M)
    path = Path(folder) / "decks" / Path(deck).name
    path.parent.mkdir(exist_ok=True)
    path.write_text(text)
    return path


def core_capacitance(netlist, folder):
    """What fit.drawn_core reads from the core that sign-off simulates, and which core that is."""
    core = fit.core_subcircuit(netlist, folder)
    if fit.is_schematic(core):
        return ({}, {}, {}), "schematic core, no wiring"
    return fit.drawn_core(core), "extracted core"


def errors(predicted, measured):
    """Model less transistors over transistors, in percent, code by code."""
    if len(predicted) != len(measured) or not measured:
        raise MeasureError(f"{len(predicted)} predicted cutoffs against {len(measured)} simulated")
    return [100 * (model / transistors - 1) for model, transistors in zip(predicted, measured)]


def worst(predicted, measured):
    return max(abs(error) for error in errors(predicted, measured))


def table(circuit, predicted, measured):
    lines = ["| code | model f-3dB (MHz) | transistors f-3dB (MHz) | error (%) | f_0ni (MHz) | Q_0ni | f_cni (MHz) |",
             "|---|---|---|---|---|---|---|"]
    for code, (model, transistors, error) in enumerate(zip(predicted, measured, errors(predicted, measured))):
        omega_0ni, q_0ni, omega_cni = fit.poles_at(circuit, code, model)
        lines.append(f"| {code} | {model / 1e6:.2f} | {transistors / 1e6:.2f} | {error:+.2f} | {omega_0ni / 2 / math.pi / 1e6:.2f} "
                     f"| {q_0ni:.3f} | {omega_cni / 2 / math.pi / 1e6:.2f} |")
    return lines


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        header, netlist, folder = characterise.sign_off_paths()
    except KeyError as missing:
        print(f"error: {missing} is not set; run this through make model CORNER=NAME", file=sys.stderr)
        return 1
    try:
        char = characterise.characterisation(header, netlist, folder)
        drawn, source = core_capacitance(netlist, folder)
        circuit = fit.fit(char, fit.read_sizes(), *drawn)
        predicted = fit.cutoffs(circuit)
        characterise.simulate(resolved(WHOLE_FILTER, folder), header, netlist, folder)
        measured = [ac.figures(folder)[f"f3db_code{code}_mhz"] * 1e6 for code in ac.CODES]
    except (characterise.CharacterisationError, fit.FitError, ExtractionError, MeasureError, OutputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"model at {corner}, fitted to the blocks at {corner} and the {source}; transistors: the whole filter at {corner}")
    for node in fit.NODES:
        print(f"node {node}: {circuit.nodes[node].capacitance * 1e15:.1f} fF besides the trim array, wiring {drawn[0].get(node, 0.0) * 1e15:.1f} fF "
              f"from the core, trim unit {circuit.nodes[node].trim.unit_capacitance * 1e15:.1f} fF, loss {circuit.nodes[node].conductance * 1e6:.2f} uS")
    print("\n".join(table(circuit, predicted, measured)))
    print(f"f3db_error_pct = {worst(predicted, measured):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
