import sys

from ..characterise import CharacterisationError, sign_off_paths
from ..measure import MeasureError
from ..ngspice import OutputError


def run_command(bench, errors=()):
    """A command bench on sign-off's header, netlist and run folder; any error fails the run with its reason."""
    try:
        header, netlist, folder = sign_off_paths()
    except KeyError as missing:
        print(f"error: {missing} is not set; this bench runs as the sign-off tool's command bench", file=sys.stderr)
        return 1
    try:
        bench(header, netlist, folder)
    except (CharacterisationError, OutputError, MeasureError, KeyError, OSError, *errors) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
