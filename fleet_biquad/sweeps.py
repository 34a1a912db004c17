"""make sweeps: the long jobs, each recorded in runs/ with its commands, its corners and a digest of what it simulated."""

import argparse
import csv
import dataclasses
import hashlib
import io
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy

from . import design, fit
from .ngspice import read_figures

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "runs"
CORNERS = ["tt", "ss_1v71_m40", "ff_1v89_85"]
PROCESS_CORNERS = ["ss_1v8_27", "ff_1v8_27"]  # taken as -3 and +3 sigma of process
TEMPERATURES = [-40, 27, 85]
CODES = range(8)
LEVELS = [0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6]  # Vppd differential at the output
TONES = [5e6, 10e6, 20e6, 30e6, 40e6]
HD3_LIMIT = -35.0
WINDOW = (94e6, 106e6)
SAMPLES = 2000
MISMATCH_SAMPLES = 500
TRANSISTOR_SAMPLES = 20
SEED = 1
# MHz; samples outside fall in the end bins
HISTOGRAM = (80, 120)

# what each record simulated, for its digest
FILTER = ["circuit/*.spice", "design/filter.spice", "layout/*.tcl", "fleet_biquad/layout.py", "fleet_biquad/mim_overlap.py", "benches/fixture.spice",
          "signoff/filter.toml", "signoff/filter.limits.toml", "fleet_biquad/sweeps.py", "fleet_biquad/ngspice.py",
          "fleet_biquad/measure.py", "fleet_biquad/benches/common.py"]
AC = FILTER + ["benches/ac.sp", "fleet_biquad/benches/ac.py"]
HD3 = FILTER + ["benches/hd3.sp", "fleet_biquad/benches/hd3.py"]
MODEL = AC + ["runs/sweeps.toml", "benches/char_ota.sp", "benches/char_blocks.sp", "fleet_biquad/characterise.py",
              "fleet_biquad/fit.py", "fleet_biquad/model.py", "fleet_biquad/poles.py", "fleet_biquad/extraction.py",
              "fleet_biquad/design.py"]


class SweepError(Exception):
    pass


def sim(config, bench, corners, out, *options):
    return ["signoff", "sim", config, bench, "--corner", ",".join(corners), "--out", f"build/sweeps/{out}", *options]


def listing(values):
    return ",".join(f"{value:.0f}" if value >= 1e3 else f"{value:g}" for value in values)


@dataclasses.dataclass
class Run:
    name: str
    corners: str
    commands: list
    files: list
    record: object  # (run) -> (comment lines, header, rows)


def digest(files):
    """sha256 over the named files of the tree (globs allowed), each path and content in path order."""
    matched = {pattern: list(ROOT.glob(pattern)) for pattern in files}
    if missing := [pattern for pattern, found in matched.items() if not found]:
        raise SweepError(f"no file matches {', '.join(missing)}")
    paths = sorted({path for found in matched.values() for path in found if path.is_file()})
    hashed = hashlib.sha256()
    for path in paths:
        hashed.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes() + b"\0")
    return hashed.hexdigest(), len(paths)


def run_figures(out, bench):
    """Figures of every run of a bench in a signoff sim folder, by run name (CORNER, CORNER_temp_T, CORNER_sample_N, ...)."""
    folder = ROOT / "build" / "sweeps" / out / "spec" / bench
    if not folder.is_dir():
        raise SweepError(f"{folder}: no runs")
    found = {}
    for run in sorted(folder.iterdir()):
        figures = {}
        for log in ("run.log", "post.log", "command.log"):
            if (run / log).is_file():
                figures |= read_figures((run / log).read_text(errors="replace"))
        found[run.name] = figures
    return found


def figure(runs, run, name):
    try:
        return runs[run][name]
    except KeyError:
        raise SweepError(f"run {run} has no {name}") from None


def sweep_value(runs, corner, parameter):
    """{value: figures} of the runs of one corner swept over one parameter."""
    found = {}
    for run, figures in runs.items():
        matched = re.fullmatch(rf"{re.escape(corner)}_{parameter}_(.+)", run)
        if matched:
            found[float(matched[1])] = figures
    return dict(sorted(found.items()))


def trim_record(run):
    runs = run_figures("trim_code_corner", "ac")
    header = ["corner", "temp_c", *(f"f3db_code{code}_mhz" for code in CODES), "best_code", "f3db_trimmed_mhz"]
    rows = []
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            name = f"{corner}_temp_{temperature}"
            rows.append([corner, temperature, *(figure(runs, name, f"f3db_code{code}_mhz") for code in CODES),
                         int(figure(runs, name, "best_code")), figure(runs, name, "f3db_trimmed_mhz")])
    return [], header, rows


def crossing(levels, values, limit):
    """The first level at which values rise through limit, interpolated; None if they stay below."""
    for index in range(1, len(levels)):
        if values[index - 1] < limit <= values[index]:
            share = (limit - values[index - 1]) / (values[index] - values[index - 1])
            return levels[index - 1] + share * (levels[index] - levels[index - 1])
    return levels[0] if values and values[0] >= limit else None


def hd3_record(out, parameter, values, scale):
    runs = run_figures(out, "hd3")
    rows, reached = [], []
    for corner in CORNERS:
        swept = sweep_value(runs, corner, parameter)
        if missing := [value for value in values if not any(numpy.isclose(value, found) for found in swept)]:
            raise SweepError(f"{out}: {corner} has no run at {parameter} = {listing(missing)}")
        levels, thirds = [], []
        for value, figures in swept.items():
            if "hd3_dbc" not in figures:
                raise SweepError(f"{out}: {corner} at {parameter} = {value:g} has no hd3_dbc")
            rows.append([corner, f"{value / scale:g}", figures["hd3_dbc"], figures.get("hd2_dbc", ""), figures.get("output_vppd", "")])
            levels.append(value)
            thirds.append(figures["hd3_dbc"])
        reached.append((corner, crossing(levels, thirds, HD3_LIMIT)))
    return reached, rows


def amplitude_record(run):
    reached, rows = hd3_record("hd3_amplitude", "output_vppd", LEVELS, 1.0)
    words = [f"{corner} {'above ' + format(LEVELS[-1], 'g') if level is None else format(level, '.3f')} Vppd" for corner, level in reached]
    return [f"HD3 reaches {HD3_LIMIT:g} dBc at 20 MHz at: " + ", ".join(words)], \
        ["corner", "output_vppd", "hd3_dbc", "hd2_dbc", "measured_output_vppd"], rows


def tone_record(run):
    _, rows = hd3_record("hd3_tone", "tone", TONES, 1e6)
    return [], ["corner", "tone_mhz", "hd3_dbc", "hd2_dbc", "measured_output_vppd"], rows


def kit_mim_spread():
    """(relative sigma of MIM capacitance per area, sigma of its sides in um, mismatch coefficient in um) from the kit.

    The kit writes the area spread as GAUSS(0, 0.027, 1) about a nominal of zero, which ngspice evaluates to
    nothing, so its relative spread is read from the expression and applied here.
    """
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"
    try:
        nominal = (folder / "parameters_cap_nom.spice").read_text()
        common = (folder / "models_global.spice").read_text()
    except OSError as error:
        raise SweepError(f"the kit's MIM parameters: {error}") from None
    number = r"([-+]?[0-9.]+(?:e[-+]?\d+)?)"
    area = re.search(rf"sw_cap_mim_ca\s*=.*(?<!A)GAUSS\(0,\s*{number},\s*1\)", nominal)
    sides = re.search(rf"sw_cap_mim_dw\s*=.*AGAUSS\(0,\s*{number},\s*1\)", nominal)
    mismatch = re.search(rf"sw_mm_cmim\s*=\s*{number}", common)
    if not (area and sides and mismatch):
        raise SweepError(f"{folder}: no MIM spread (sw_cap_mim_ca, sw_cap_mim_dw, sw_mm_cmim)")
    return float(area[1]), float(sides[1]) * 1e6, float(mismatch[1])


def at_process(tables, sigma):
    """The characterisation at this many sigma of process, between the typical table and a process corner's at 3 sigma.

    The MIM terms stay typical, since the kit's own MIM spread is drawn apart.
    """
    other = tables[PROCESS_CORNERS[1] if sigma > 0 else PROCESS_CORNERS[0]]
    char = {name: value + (other[name] - value) * abs(sigma) / 3 for name, value in tables["tt"].items()}
    char["mim_area"], char["mim_perimeter"] = tables["tt"]["mim_area"], tables["tt"]["mim_perimeter"]
    return char


def capacitor_keys():
    return [(f"c{node}_w", f"c{node}_l", 2) for node in fit.NODES] + \
        [(f"trim{node}_unit_w", f"trim{node}_unit_l", 2 * fit.TRIM_UNITS) for node in fit.NODES]


def sample(tables, sizes, drawn, spread, random, process=True, shared=False):
    """f-3dB at every code of one sample of the model."""
    area_sigma, side_sigma, mismatch = spread["mim"]
    char = at_process(tables, random.normal()) if process else dict(tables["tt"])
    sizes = dict(sizes)
    if process:
        char["mim_area"] *= 1 + area_sigma * random.normal()
        shift = side_sigma * random.normal()
        for width, length, _ in capacitor_keys():
            sizes[width] += shift
            sizes[length] += shift
    # a capacitor's mismatch is drawn as a change of its area, averaged over the copies that make it
    for width, length, copies in capacitor_keys():
        share = 1 + mismatch / numpy.sqrt(sizes[width] * sizes[length] * copies) * random.normal()
        sizes[width] *= numpy.sqrt(share)
        sizes[length] *= numpy.sqrt(share)
    circuit = fit.fit(char, sizes, *drawn)
    common = random.normal()
    for name, count in circuit.multiples.items():
        draw = common if shared else random.normal() / numpy.sqrt(count)
        circuit.spread[name] = 1 + spread["unit_gm"] * draw
    return fit.cutoffs(circuit)


def monte_carlo_record(run):
    tables = {corner: design.read_characterisation(ROOT / "build" / "char" / f"{corner}.csv") for corner in ["tt", *PROCESS_CORNERS]}
    unit = read_row("unit_mismatch", "unit_gm_mismatch")
    transistors = read_row("f3db_mismatch", "f3db_mismatch")
    spread = {"mim": kit_mim_spread(), "unit_gm": unit}
    sizes = fit.read_sizes()
    drawn = fit.drawn_core(ROOT / "build" / "layout" / "biquad_extracted.spice")
    code = int(sizes["trim_design_code"])
    random = numpy.random.default_rng(SEED)
    untrimmed, trimmed = [], []
    for _ in range(SAMPLES):
        cutoffs = sample(tables, sizes, drawn, spread, random)
        untrimmed.append(cutoffs[code])
        trimmed.append(min(cutoffs, key=lambda value: abs(value - design.CUTOFF)))
    independent = [sample(tables, sizes, drawn, spread, random, process=False)[code] for _ in range(MISMATCH_SAMPLES)]
    shared = [sample(tables, sizes, drawn, spread, random, process=False, shared=True)[code] for _ in range(MISMATCH_SAMPLES)]
    untrimmed, trimmed = numpy.array(untrimmed), numpy.array(trimmed)

    def inside(values):
        return 100 * numpy.mean((values >= WINDOW[0]) & (values <= WINDOW[1]))

    area_sigma, side_sigma, mismatch = spread["mim"]
    rows = [
        ["samples", SAMPLES, "1"],
        ["mim_area_sigma", 100 * area_sigma, "%"],
        ["mim_side_sigma", side_sigma, "um"],
        ["mim_mismatch", mismatch, "um"],
        ["unit_gm_mismatch_sigma", 100 * unit, "%"],
        ["untrimmed_mean", untrimmed.mean() / 1e6, "MHz"],
        ["untrimmed_sigma", untrimmed.std() / 1e6, "MHz"],
        ["untrimmed_within_94_106", inside(untrimmed), "%"],
        ["trimmed_mean", trimmed.mean() / 1e6, "MHz"],
        ["trimmed_sigma", trimmed.std() / 1e6, "MHz"],
        ["trimmed_least", trimmed.min() / 1e6, "MHz"],
        ["trimmed_greatest", trimmed.max() / 1e6, "MHz"],
        ["trimmed_within_94_106", inside(trimmed), "%"],
        ["mismatch_samples", MISMATCH_SAMPLES, "1"],
        ["model_mismatch_sigma_units_apart", numpy.std(independent) / 1e6, "MHz"],
        ["model_mismatch_sigma_units_together", numpy.std(shared) / 1e6, "MHz"],
        ["transistor_mismatch_sigma", transistors, "MHz"],
        ["transistor_mismatch_samples", TRANSISTOR_SAMPLES, "1"],
    ]
    # samples in each 1 MHz bin
    edges = numpy.arange(HISTOGRAM[0], HISTOGRAM[1] + 1) * 1e6
    for name, values in (("untrimmed", untrimmed), ("trimmed", trimmed)):
        counts, _ = numpy.histogram(numpy.clip(values, edges[0], edges[-1] - 1), edges)
        rows += [[f"{name}_count_{int(edge / 1e6)}_mhz", int(count), "1"] for edge, count in zip(edges, counts)]
    notes = [f"process from make char at {', '.join(PROCESS_CORNERS)} as -3 and +3 sigma; MIM spread and mismatch from the kit's "
             f"sw_cap_mim_ca, sw_cap_mim_dw and sw_mm_cmim; unit Gm mismatch from {TRANSISTOR_SAMPLES} fixed-seed samples of "
             f"benches/char_ota.sp at tt; cutoffs at the design code {code} (untrimmed) and the best code (trimmed); "
             f"the mismatch sigmas hold the process at tt, with the units drawn apart or all together"]
    return notes, ["quantity", "value", "unit"], rows


def read_row(out, row):
    """The value of one row in a signoff sim folder's values.csv."""
    path = ROOT / "build" / "sweeps" / out / "spec" / "values.csv"
    if not path.is_file():
        raise SweepError(f"{path}: no values")
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            if line["row"] == row:
                return float(line["value"])
    raise SweepError(f"{path}: no row {row}")


RUNS = [
    Run("trim_code_corner", f"{', '.join(CORNERS)}, each at {', '.join(map(str, TEMPERATURES))} C; whole filter, extracted core",
        [sim("signoff/filter.toml", "ac", CORNERS, "trim_code_corner")], AC, trim_record),
    Run("cutoff_monte_carlo", f"model at tt with the process spread of {', '.join(PROCESS_CORNERS)}; transistors at tt",
        [sim("runs/sweeps.toml", "char", ["tt", *PROCESS_CORNERS], "unit_corners"),
         sim("runs/sweeps.toml", "unit", ["tt"], "unit_mismatch", "--samples", str(TRANSISTOR_SAMPLES)),
         sim("runs/sweeps.toml", "ac", ["tt"], "f3db_mismatch", "--samples", str(TRANSISTOR_SAMPLES))],
        MODEL, monte_carlo_record),
    Run("hd3_amplitude", f"{', '.join(CORNERS)}; 20 MHz tone; whole filter, extracted core",
        [sim("signoff/filter.toml", "hd3", CORNERS, "hd3_amplitude", "--at", f"output_vppd={listing(LEVELS)}")], HD3, amplitude_record),
    Run("hd3_tone", f"{', '.join(CORNERS)}; 300 mVppd output; whole filter, extracted core",
        [sim("signoff/filter.toml", "hd3", CORNERS, "hd3_tone", "--at", f"tone={listing(TONES)}")], HD3, tone_record),
]


def write_record(run, notes, header, rows):
    hexdigest, count = digest(run.files)
    lines = [f"# command: {' && '.join(' '.join(command) for command in run.commands)}",
             f"# corner: {run.corners}",
             f"# digest: sha256 {hexdigest} of {count} files (Run {run.name} in fleet_biquad/sweeps.py)",
             *(f"# {note}" for note in notes)]
    text = io.StringIO()
    table = csv.writer(text, lineterminator="\n")
    table.writerow(header)
    for row in rows:
        table.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])
    RECORDS.mkdir(exist_ok=True)
    (RECORDS / f"{run.name}.csv").write_text("\n".join(lines) + "\n" + text.getvalue())


def perform(run, jobs):
    for command in run.commands:
        print(" ".join(command), flush=True)
        # a missed row exits 1 and still leaves every figure; any other exit is a failure
        done = subprocess.run([*command, "-j", str(jobs)], cwd=ROOT)
        if done.returncode not in (0, 1):
            raise SweepError(f"{' '.join(command)} exited {done.returncode}")
    write_record(run, *run.record(run))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fleet_biquad.sweeps")
    parser.add_argument("runs", nargs="*", help="runs to make (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    chosen = [run for run in RUNS if not args.runs or run.name in args.runs]
    if unknown := set(args.runs) - {run.name for run in RUNS}:
        print(f"make sweeps: no run {', '.join(sorted(unknown))}; the runs are {', '.join(run.name for run in RUNS)}", file=sys.stderr)
        return 2
    failed = []
    for run in chosen:
        start = time.monotonic()
        try:
            perform(run, args.jobs)
        except (SweepError, design.DesignError, fit.FitError) as error:
            print(f"make sweeps: {run.name}: {error}", file=sys.stderr)
            write_record(run, [f"failed: {error}"], ["failed"], [])
            failed.append(run.name)
            continue
        print(f"{run.name}: recorded in runs/{run.name}.csv after {time.monotonic() - start:.0f} s", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
