"""make datasheet: the characteristics table of doc/datasheet.rst from the values of a sign-off run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from .benches.ac import TARGET

CORNERS = ("tt", "ss_1v71_m40", "ff_1v89_85")
TEMPERATURES = (-40, 27, 85)


class DatasheetError(Exception):
    pass


def rows(configuration):
    """Every spec row of a configuration and of the files it includes, in order."""
    path = Path(configuration)
    data = tomllib.loads(path.read_text())
    found = []
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(included)
    return found + data.get("spec", [])


def values(path):
    """(row, corner, temperature or None) to the values there, from a values.csv.

    A place holds more than one value for a statistic of samples (its low and high ends) and for a row that a
    bench measures more than once at one corner.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run signoff run first")
    found = {}
    with path.open() as stream:
        for record in csv.DictReader(stream):
            place = record["where"]
            corner, _, statistic = place.partition(", ")
            if statistic and not re.fullmatch(r"\w+ of \d+ samples", statistic):
                raise DatasheetError(f"{path}: unread place {place!r}")
            where = corner.split()
            temperature = None
            if len(where) == 2 and where[1].startswith("temp="):
                temperature = int(where[1][5:])
            elif len(where) != 1:
                raise DatasheetError(f"{path}: unread place {place!r}")
            found.setdefault((record["row"], where[0], temperature), []).append(float(record["value"]))
    return found


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"{low:g} or more"
    elif high is not None:
        text = f"{high:g} or less"
    else:
        text = "reported"
    if row.get("stretch") and text != "reported":
        text += ", stretch"
    if row.get("corners"):
        text += f" at {', '.join(row['corners'])}"
    return text


def margin(row, value):
    distances = []
    if row.get("min") is not None:
        distances.append(value - row["min"])
    if row.get("max") is not None:
        distances.append(row["max"] - value)
    return min(distances) if distances else None


def spread(values):
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def cell(found, name, corner):
    places = [(name, corner, t) for t in TEMPERATURES if (name, corner, t) in found] or [(name, corner, None)]
    if places[0] not in found:
        return "not run", []
    return ", ".join(spread(found[place]) for place in places), [value for place in places for value in found[place]]


def table(configuration, found, run):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        *[f"     - {corner}" for corner in CORNERS],
        "     - Least margin",
        "     - Run",
    ]
    for row in rows(configuration):
        name = row["name"]
        cells, margins, measured = [], [], False
        for corner in CORNERS:
            text, at = cell(found, name, corner)
            measured = measured or bool(at)
            if row.get("corners") and corner not in row["corners"]:
                text = f"({text})" if at else "not stated"
            else:
                margins += [m for m in (margin(row, value) for value in at) if m is not None]
            cells.append(text)
        if not measured:
            raise DatasheetError(f"row {name} has no value in the run")
        least = f"{min(margins):.3g} {row.get('unit', '')}".strip() if margins else ""
        lines += [
            f"   * - {name} ({row.get('unit', '')})",
            f"     - {limit_text(row)}",
            *[f"     - {text}" for text in cells],
            f"     - {least}",
            f"     - {'model against the transistors, ' + run if row['figure'].startswith('model.') else run}",
        ]
    return "\n".join(lines) + "\n"


def design_code(path):
    found = re.search(r"\btrim_design_code=(\d+)", Path(path).read_text())
    if not found:
        raise DatasheetError(f"{path}: no trim_design_code")
    return int(found[1])


def trim_codes(path):
    """(corner, temperature) to the f-3dB in MHz at every code, from the trim code record of make sweeps."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run make sweeps first")
    with path.open() as stream:
        records = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    found = {}
    for record in records:
        codes = sorted(int(name[9:-4]) for name in record if re.fullmatch(r"f3db_code\d+_mhz", name))
        found[record["corner"], int(record["temp_c"])] = [float(record[f"f3db_code{code}_mhz"]) for code in codes]
    return found


def drift(cutoffs, corner, code):
    """(MHz per degree, % per degree of the 27 C value, degrees that one code step covers) at a fixed code.

    The drift is the straight line from -40 to 85 C, and a code step is the ratio of its cutoff to the next code's
    at 27 C, taken against the drift on a log scale; the last code takes the step below it.
    """
    try:
        cold, typical, hot = (cutoffs[corner, temperature] for temperature in TEMPERATURES)
    except KeyError:
        raise DatasheetError(f"the trim code record has no {corner} at each of {', '.join(map(str, TEMPERATURES))} C") from None
    span = TEMPERATURES[-1] - TEMPERATURES[0]
    per_degree = (hot[code] - cold[code]) / span
    relative = abs(math.log(hot[code] / cold[code])) / span
    step = code if code + 1 < len(typical) else code - 1
    return per_degree, 100 * per_degree / typical[code], math.log(typical[step] / typical[step + 1]) / relative


def drift_table(path, code):
    cutoffs = trim_codes(path)
    ends = f"{', '.join(map(str, TEMPERATURES[:-1]))} and {TEMPERATURES[-1]}"
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        f"     - Drift at code {code} (MHz/C)",
        f"     - Drift at code {code} (%/C)",
        f"     - Span of one code at code {code} (C)",
        "     - Span of one code, least over the codes (C)",
        f"     - Error from {TARGET / 1e6:g} MHz at code {code} at {ends} C (%)",
    ]
    for corner in CORNERS:
        per_degree, percent, span = drift(cutoffs, corner, code)
        least = min(drift(cutoffs, corner, other)[2] for other in range(len(cutoffs[corner, TEMPERATURES[0]])))
        errors = ", ".join(f"{100 * (cutoffs[corner, temperature][code] * 1e6 / TARGET - 1):.1f}" for temperature in TEMPERATURES)
        lines += [
            f"   * - {corner}",
            f"     - {per_degree:.3f}",
            f"     - {percent:.3f}",
            f"     - {span:.0f}",
            f"     - {least:.0f}",
            f"     - {errors}",
        ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fleet_biquad.datasheet")
    parser.add_argument("--output", default="doc/characteristics.rst")
    parser.add_argument("--filter", default="build/signoff/filter/spec/values.csv")
    parser.add_argument("--core", default="build/signoff/biquad/spec/values.csv")
    parser.add_argument("--trim-codes", default="runs/trim_code_corner.csv")
    parser.add_argument("--design", default="design/filter.spice")
    args = parser.parse_args(argv)
    try:
        code = design_code(args.design)
        text = [
            f".. generated by make datasheet (python3 -m fleet_biquad.datasheet) from {args.filter}, {args.core} and {args.trim_codes}",
            "",
            table("signoff/filter.toml", values(args.filter), "sign-off, extracted core"),
            table("signoff/biquad.toml", values(args.core), "sign-off, extracted core alone"),
            drift_table(args.trim_codes, code),
        ]
    except (DatasheetError, OSError, KeyError) as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text("\n".join(text))
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
