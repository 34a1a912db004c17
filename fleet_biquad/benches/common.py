import os
import re
import sys
from pathlib import Path

from ..measure import MeasureError
from ..ngspice import OutputError

ROOT = Path(__file__).resolve().parents[2]


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise OutputError("SIGNOFF_DIR is not set: this post step runs after a bench deck")
    return Path(folder)


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def design_parameter(name):
    text = (ROOT / "design" / "filter.spice").read_text()
    found = re.search(rf"\b{name}=(\S+)", text)
    if not found:
        raise OutputError(f"design/filter.spice has no parameter {name}")
    return float(found[1])


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run a bench's post step; a missing or broken output fails the run with its reason."""
    try:
        report(measure(run_folder()))
    except (OutputError, MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
