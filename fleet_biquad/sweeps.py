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
from scipy import stats

from . import characterise, design, fit
from .ngspice import read_figures

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "runs"
CORNERS = ["tt", "ss_1v71_m40", "ff_1v89_85"]
PROCESS_CORNERS = ["ss_1v8_27", "ff_1v8_27"]  # taken as -3 and +3 sigma of process
TEMPERATURES = [-40, 27, 85]
# each locked corner at -40 and 85 C, and the corner of runs/sweeps.toml that holds it
ENDS = [("tt", -40, "tt_1v8_m40"), ("tt", 85, "tt_1v8_85"), ("ss_1v71_m40", -40, "ss_1v71_m40"),
        ("ss_1v71_m40", 85, "ss_1v71_85"), ("ff_1v89_85", -40, "ff_1v89_m40"), ("ff_1v89_85", 85, "ff_1v89_85")]
END_CORNERS = [name for _, _, name in ENDS]
QUANTITIES = ("gm", "gout", "tau2")
TERMS = ("unit_gm", "unit_gout", "unit_tau2", "bias", "mim")
BIAS_UNITS = 8
# A bias block that never releases its loads leaves vbp near the supply (one of 20 samples at ss_1v71_m40, in a
# transient wake as well as at DC); such a sample is counted, and gives no Gm.
STUCK = "so the bias block settled with its loads off"
CODES = range(8)
LEVELS = [0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6]  # Vppd differential at the output
TONES = [5e6, 10e6, 20e6, 30e6, 40e6]
HD3_LIMIT = -35.0
WINDOW = (94e6, 106e6)
SAMPLES = 2000
MISMATCH_SAMPLES = 500
END_SAMPLES = 2000
TRANSISTOR_SAMPLES = 20
SEED = 1
CONFIDENCE = 0.95
THREE_SIGMA = 99.73  # % within the window
# MHz; samples outside fall in the end bins
HISTOGRAM = (80, 120)

# what each record simulated or read, for its digest
CORE = "build/layout/biquad_extracted.spice"
FILTER = ["circuit/*.spice", "design/filter.spice", CORE, "layout/*.tcl", "fleet_biquad/mim_overlap.py",
          "benches/fixture.spice", "signoff/filter.toml", "signoff/filter.limits.toml", "fleet_biquad/sweeps.py",
          "fleet_biquad/ngspice.py", "fleet_biquad/measure.py", "fleet_biquad/benches/common.py"]
AC = FILTER + ["benches/ac.sp", "fleet_biquad/benches/ac.py"]
HD3 = FILTER + ["benches/hd3.sp", "fleet_biquad/benches/hd3.py"]
MODEL = AC + ["runs/sweeps.toml", "benches/char_ota.sp", "benches/char_blocks.sp", "fleet_biquad/characterise.py",
              "fleet_biquad/fit.py", "fleet_biquad/model.py", "fleet_biquad/poles.py", "fleet_biquad/extraction.py",
              "fleet_biquad/design.py"]


def table_files(corners):
    return [f"build/char/{corner}.csv" for corner in corners]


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
    record: object  # (run, model samples or None) -> (comment lines, header, rows)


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


def trim_record(run, samples=None):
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


def amplitude_record(run, samples=None):
    reached, rows = hd3_record("hd3_amplitude", "output_vppd", LEVELS, 1.0)
    words = [f"{corner} {'above ' + format(LEVELS[-1], 'g') if level is None else format(level, '.3f')} Vppd" for corner, level in reached]
    return [f"HD3 reaches {HD3_LIMIT:g} dBc at 20 MHz at: " + ", ".join(words)], \
        ["corner", "output_vppd", "hd3_dbc", "hd2_dbc", "measured_output_vppd"], rows


def tone_record(run, samples=None):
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


@dataclasses.dataclass
class Mismatch:
    unit: numpy.ndarray  # covariance of one unit's relative Gm, output conductance and tau2
    bias: numpy.ndarray  # covariance of the relative shift that the bias lines give every unit at once
    mim: tuple  # kit_mim_spread()


def masked(covariance, keep):
    """The covariance with the quantities not kept set to zero, so that the draw uses as many random numbers."""
    mask = numpy.diag([1.0 if keep(quantity) else 0.0 for quantity in QUANTITIES])
    return mask @ covariance @ mask


def sample(char, sizes, drawn, mismatch, random, terms=TERMS, process=None):
    """f-3dB at every code of one sample of the model.

    process holds the typical and process-corner tables when the process is drawn as well. Every term is drawn
    whichever are kept, so that samples with fewer terms pair with those of all of them.
    """
    area_sigma, side_sigma, coefficient = mismatch.mim
    sizes = dict(sizes)
    if process:
        char = at_process(process, random.normal())
        char["mim_area"] *= 1 + area_sigma * random.normal()
        shift = side_sigma * random.normal()
        for width, length, _ in capacitor_keys():
            sizes[width] += shift
            sizes[length] += shift
    # a capacitor's mismatch is drawn as a change of its area, averaged over the copies that make it
    for width, length, copies in capacitor_keys():
        draw = random.normal() if "mim" in terms else 0.0 * random.normal()
        share = 1 + coefficient / numpy.sqrt(sizes[width] * sizes[length] * copies) * draw
        sizes[width] *= numpy.sqrt(share)
        sizes[length] *= numpy.sqrt(share)
    circuit = fit.fit(char, sizes, *drawn)
    unit = masked(mismatch.unit, lambda quantity: f"unit_{quantity}" in terms)
    bias = mismatch.bias if "bias" in terms else 0 * mismatch.bias
    common = random.multivariate_normal(numpy.zeros(3), bias)
    for name, count in circuit.multiples.items():
        gm, gout, tau2 = random.multivariate_normal(numpy.zeros(3), unit / count) + common
        circuit.spread[name] = 1 + gm
        circuit.tau2_spread[name] = 1 + tau2
        circuit.nodes[fit.TOPOLOGY[name][1]].conductance += count * char["gout"] * gout
    return fit.cutoffs(circuit)


def sample_runs(out, bench, corner):
    """Figures of each mismatch sample of one corner, by run name in sample order."""
    found = {}
    for run, figures in run_figures(out, bench).items():
        if matched := re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", run):
            found[int(matched[1])] = (run, figures)
    if len(found) < 2:
        raise SweepError(f"build/sweeps/{out}: {len(found)} mismatch samples of {bench} at {corner}")
    return dict(found[number] for number in sorted(found))


def unit_mismatch(out, corner):
    """Covariance of one unit's relative Gm, output conductance and tau2 over the samples of the unit bench."""
    samples = sample_runs(out, "unit", corner)
    values = numpy.array([[figure(samples, run, quantity) for quantity in QUANTITIES] for run in samples])
    return numpy.cov(values / values.mean(axis=0) - 1, rowvar=False)


def split_covariance(values):
    """(common, within) covariance of relative values by sample, unit and quantity, the common part held positive."""
    units = values.shape[1]
    within = numpy.mean([numpy.cov(sample, rowvar=False) for sample in values], axis=0)
    between = numpy.cov(values.mean(axis=1), rowvar=False)
    eigenvalues, vectors = numpy.linalg.eigh(between - within / units)
    return vectors @ numpy.diag(numpy.clip(eigenvalues, 0, None)) @ vectors.T, within


def bias_mismatch(out, corner):
    """(common covariance, within covariance, sigma of vbn and vbp in V, samples whose loads stayed off) from the bias mirror bench.

    Each sample holds BIAS_UNITS units on one bias block. The spread of a sample's mean over the samples holds the
    bias block's share and a BIAS_UNITS-th of the units' own, which the spread within the samples gives. A sample
    whose bias block never released its loads has no Gm to give; it is counted apart, and any other gap fails.
    """
    samples = sample_runs(out, "bias_mirror", corner)
    stuck = [run for run, figures in samples.items() if "vbp" not in figures and STUCK in
             (ROOT / "build" / "sweeps" / out / "spec" / "bias_mirror" / run / "command.log").read_text(errors="replace")]
    samples = {run: figures for run, figures in samples.items() if run not in stuck}
    if len(samples) < 2:
        raise SweepError(f"build/sweeps/{out}: {len(samples)} bias samples at {corner} with the loads released")
    values = numpy.array([[[figure(samples, run, f"{quantity}_{unit}") for quantity in QUANTITIES]
                           for unit in range(1, BIAS_UNITS + 1)] for run in samples])
    common, within = split_covariance(values / values.mean(axis=(0, 1)) - 1)
    lines = numpy.array([[figure(samples, run, line) for line in ("vbn", "vbp")] for run in samples])
    return common, within, lines.std(axis=0, ddof=1), stuck


def char_table(corner, out):
    """The characterisation of one corner, which must be the one that this record's own char run wrote."""
    table = design.read_characterisation(ROOT / "build" / "char" / f"{corner}.csv")
    log = ROOT / "build" / "sweeps" / out / "spec" / "char" / corner / "command.log"
    if not log.is_file():
        raise SweepError(f"{log}: no characterisation run")
    simulated = read_figures(log.read_text(errors="replace"))
    if stale := [name for name, value in table.items() if not numpy.isclose(simulated.get(name, numpy.nan), value, rtol=1e-5)]:
        raise SweepError(f"build/char/{corner}.csv differs from its run in build/sweeps/{out} in {', '.join(stale)}")
    return table


def within(values):
    return 100 * numpy.mean((values >= WINDOW[0]) & (values <= WINDOW[1]))


def trimmed(cutoffs):
    return min(cutoffs, key=lambda value: abs(value - design.CUTOFF))


def chi_squared_interval(sigma, samples, confidence=CONFIDENCE):
    """The interval of the true sigma that a sample sigma of this many samples gives at this confidence."""
    freedom = samples - 1
    tail = (1 - confidence) / 2
    return (sigma * numpy.sqrt(freedom / stats.chi2.ppf(1 - tail, freedom)),
            sigma * numpy.sqrt(freedom / stats.chi2.ppf(tail, freedom)))


def transistor_sigma(out):
    """Sigma of the whole filter's f-3dB at the design code over the transistor samples, in Hz, and their count."""
    samples = sample_runs(out, "ac", "tt")
    values = [figure(samples, run, "f3db_design_mhz") for run in samples]
    return 1e6 * numpy.std(values, ddof=1), len(values)


def monte_carlo_record(run, samples=None):
    tables = {corner: char_table(corner, "unit_corners") for corner in ["tt", *PROCESS_CORNERS]}
    bias = bias_mismatch("bias_mismatch", "tt")
    mismatch = Mismatch(unit_mismatch("unit_mismatch", "tt"), bias[0], kit_mim_spread())
    transistors, transistor_samples = transistor_sigma("f3db_mismatch")
    low, high = chi_squared_interval(transistors, transistor_samples)
    sizes = fit.read_sizes()
    drawn = fit.drawn_core(ROOT / CORE)
    code = int(sizes["trim_design_code"])
    samples, mismatch_samples = samples or SAMPLES, samples or MISMATCH_SAMPLES
    random = numpy.random.default_rng(SEED)
    untrimmed, best = [], []
    for _ in range(samples):
        cutoffs = sample(tables["tt"], sizes, drawn, mismatch, random, process=tables)
        untrimmed.append(cutoffs[code])
        best.append(trimmed(cutoffs))
    untrimmed, best = numpy.array(untrimmed), numpy.array(best)
    # each term alone and all together, on the same random numbers; the unit bench's own reference diode is
    # counted in its units' Gm, which the units apart on one bias block leave out
    sigmas = {}
    apart = dataclasses.replace(mismatch, unit=bias[1])
    for name, terms, drawn_from in [*((term, (term,), mismatch) for term in TERMS), ("all", TERMS, mismatch),
                                    ("units_on_one_bias_block", TERMS, apart)]:
        random = numpy.random.default_rng(SEED + 1)
        values = [sample(tables["tt"], sizes, drawn, drawn_from, random, terms)[code] for _ in range(mismatch_samples)]
        sigmas[name] = numpy.std(values, ddof=1)
    area_sigma, side_sigma, coefficient = mismatch.mim
    rows = [
        ["samples", samples, "1"],
        ["mim_area_sigma", 100 * area_sigma, "%"],
        ["mim_side_sigma", side_sigma, "um"],
        ["mim_mismatch", coefficient, "um"],
        *[[f"unit_{quantity}_mismatch_sigma", 100 * numpy.sqrt(mismatch.unit[index, index]), "%"] for index, quantity in enumerate(QUANTITIES)],
        *[[f"bias_{quantity}_mismatch_sigma", 100 * numpy.sqrt(mismatch.bias[index, index]), "%"] for index, quantity in enumerate(QUANTITIES)],
        *[[f"bias_unit_{quantity}_mismatch_sigma", 100 * numpy.sqrt(bias[1][index, index]), "%"] for index, quantity in enumerate(QUANTITIES)],
        ["bias_vbn_sigma", 1e3 * bias[2][0], "mV"],
        ["bias_vbp_sigma", 1e3 * bias[2][1], "mV"],
        ["bias_samples_loads_off", len(bias[3]), "1"],
        ["untrimmed_mean", untrimmed.mean() / 1e6, "MHz"],
        ["untrimmed_sigma", untrimmed.std() / 1e6, "MHz"],
        ["untrimmed_within_94_106", within(untrimmed), "%"],
        ["trimmed_mean", best.mean() / 1e6, "MHz"],
        ["trimmed_sigma", best.std() / 1e6, "MHz"],
        ["trimmed_least", best.min() / 1e6, "MHz"],
        ["trimmed_greatest", best.max() / 1e6, "MHz"],
        ["trimmed_within_94_106", within(best), "%"],
        ["mismatch_samples", mismatch_samples, "1"],
        *[[f"model_mismatch_sigma_{name}" if name != "all" else "model_mismatch_sigma", sigma / 1e6, "MHz"] for name, sigma in sigmas.items()],
        ["transistor_mismatch_sigma", transistors / 1e6, "MHz"],
        ["transistor_mismatch_samples", transistor_samples, "1"],
        ["transistor_mismatch_sigma_low", low / 1e6, "MHz"],
        ["transistor_mismatch_sigma_high", high / 1e6, "MHz"],
    ]
    # samples in each 1 MHz bin
    edges = numpy.arange(HISTOGRAM[0], HISTOGRAM[1] + 1) * 1e6
    for name, values in (("untrimmed", untrimmed), ("trimmed", best)):
        counts, _ = numpy.histogram(numpy.clip(values, edges[0], edges[-1] - 1), edges)
        rows += [[f"{name}_count_{int(edge / 1e6)}_mhz", int(count), "1"] for edge, count in zip(edges, counts)]
    notes = [f"process from make char at {', '.join(PROCESS_CORNERS)} as -3 and +3 sigma; MIM spread and mismatch from the kit's "
             f"sw_cap_mim_ca, sw_cap_mim_dw and sw_mm_cmim; each unit's Gm, output conductance and tau2 drawn together from the "
             f"covariance of {TRANSISTOR_SAMPLES} fixed-seed samples of benches/char_ota.sp at tt; the bias lines' common shift of "
             f"every unit from {TRANSISTOR_SAMPLES} fixed-seed samples of the bias block with {BIAS_UNITS} units (bias_mirror); "
             f"cutoffs at the design code {code} (untrimmed) and the best code (trimmed); the mismatch sigmas hold the process at tt, "
             f"each term alone and all together, and all together with each unit's own part taken from the spread within the "
             f"bias samples (units_on_one_bias_block); the transistor interval is the {100 * CONFIDENCE:.0f}% chi-squared interval "
             f"of the true sigma on {transistor_samples - 1} degrees of freedom"]
    return notes, ["quantity", "value", "unit"], rows


def ends_record(run, samples=None):
    sizes = fit.read_sizes()
    drawn = fit.drawn_core(ROOT / CORE)
    code = int(sizes["trim_design_code"])
    samples = samples or END_SAMPLES
    mim = kit_mim_spread()
    rows = []
    for corner, temperature, name in ENDS:
        char = char_table(name, "end_corners")
        bias = bias_mismatch("end_bias_mismatch", name)
        mismatch = Mismatch(unit_mismatch("end_unit_mismatch", name), bias[0], mim)
        nominal = fit.cutoffs(fit.fit(char, sizes, *drawn))
        random = numpy.random.default_rng(SEED)
        found = numpy.array([sample(char, sizes, drawn, mismatch, random) for _ in range(samples)])
        untrimmed = found[:, code]
        best = numpy.array([trimmed(cutoffs) for cutoffs in found])
        codes = numpy.array([list(cutoffs).index(value) for cutoffs, value in zip(found, best)])
        rows.append([corner, temperature, name, samples, nominal[0] / 1e6, nominal[code] / 1e6, nominal[-1] / 1e6,
                     untrimmed.std(ddof=1) / 1e6, within(untrimmed), best.min() / 1e6, best.max() / 1e6, within(best),
                     100 * numpy.mean(codes == 0), 100 * numpy.mean(codes == len(nominal) - 1), len(bias[3])])
    header = ["corner", "temp_c", "characterised_as", "samples", "nominal_code0_mhz", f"nominal_code{code}_mhz", "nominal_code7_mhz",
              "sigma_design_code_mhz", "untrimmed_within_94_106_pct", "trimmed_least_mhz", "trimmed_greatest_mhz",
              "trimmed_within_94_106_pct", "at_code0_pct", "at_code7_pct", "bias_samples_loads_off"]
    least = min(row[11] for row in rows)
    notes = [f"model Monte Carlo at each locked corner's temperature ends, mismatch only, {samples} samples a corner, seed {SEED}: "
             f"each unit's Gm, output conductance and tau2 from {TRANSISTOR_SAMPLES} fixed-seed samples of benches/char_ota.sp at that "
             f"corner, the bias lines' common shift from {TRANSISTOR_SAMPLES} of the bias block with {BIAS_UNITS} units, MIM mismatch "
             f"from the kit's sw_mm_cmim; untrimmed at the design code {code}, trimmed at the code nearest 100 MHz",
             f"least trimmed share {least:.2f}% against {THREE_SIGMA}% (3 sigma)",
             f"bias_samples_loads_off counts the {TRANSISTOR_SAMPLES} bias samples of each corner whose bias block never released "
             f"its loads; they are left out of the bias lines' shift and are a loss that no trim code mends"]
    return notes, header, rows


def subcircuit_ports(netlist, name):
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", Path(netlist).read_text(), re.I | re.M)
    if not found:
        raise SweepError(f"{netlist}: no subcircuit {name}")
    return [word for word in found[1].split() if "=" not in word]


def bias_deck(header, netlist):
    """BIAS_UNITS units on one bias block, each output pair held at the common mode as in benches/char_ota.sp.

    Each figure is kept as a string in the plot where it is measured and printed at the end only if it was set.
    """
    unit, bias = subcircuit_ports(netlist, "ota"), subcircuit_ports(netlist, "bias")
    units = range(1, BIAS_UNITS + 1)
    lines = [f"bias mirror at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}", f".include {header}", f".include {netlist}",
             ".param vcm={0.64*vdd}", "vsupply vdd 0 {vdd}", "vground vss 0 0", "venable en 0 {vdd}", "ireference vdd iref 20u",
             f"xbias {' '.join(bias)} bias",
             "vip inp 0 dc {vcm} ac 0.5", "vin inn 0 dc {vcm} ac 0.5 180"]
    for index in units:
        nodes = {"outp": f"dutp{index}", "outn": f"dutn{index}", "vcmfb": f"vcmfb{index}"}
        lines += [
            f"xunit{index} {' '.join(nodes.get(port, port) for port in unit)} ota",
            f"vsp{index} outp{index} dutp{index} 0",
            f"vsn{index} outn{index} dutn{index} 0",
            f"vop{index} outp{index} 0 dc {{vcm}} ac 0",
            f"von{index} outn{index} 0 dc {{vcm}} ac 0",
            f"bcmfb{index} cmservo{index} 0 v={{vdd-1.2-0.6*tanh(1e7*(i(vsp{index})+i(vsn{index})))}}",
            f"rcmfb{index} cmservo{index} vcmfb{index} 1k noisy=0",
            f"ccmfb{index} vcmfb{index} 0 1m",
        ]
    control = ["op", "let vbn = v(vbn)", "let vbp = v(vbp)", "set vbn_s = $&vbn", "set vbp_s = $&vbp", "ac dec 10 1meg 1g",
               "if length(frequency) = 31", "let w = 2*pi*frequency[17,23]"]
    for index in units:
        control += [f"let idiff = (i(vsn{index})-i(vsp{index}))/2", f"let gm = real(idiff[0])", "let phi = cph(idiff[17,23])",
                    "let tau2 = -mean(phi*w)/mean(w*w)", f"set gm_{index}_s = $&gm", f"set tau2_{index}_s = $&tau2"]
    control += ["end", "alter vip acmag=0", "alter vin acmag=0"]
    for index in units:
        control += [f"alter vop{index} acmag=0.5", f"alter von{index} acmag=0.5", f"alter von{index} acphase=180"]
    control += ["ac dec 10 1meg 1g", "if length(frequency) = 31"]
    for index in units:
        control += [f"let gout = real(i(vsp{index})[0]-i(vsn{index})[0])/2", f"set gout_{index}_s = $&gout"]
    control += ["end"]
    names = ["vbn", "vbp", *(f"{quantity}_{index}" for index in units for quantity in QUANTITIES)]
    for name in names:
        control += [f"if $?{name}_s", f'echo "{name} = ${name}_s"', "end"]
    return "\n".join([*lines, ".control", "set num_threads=1", *control, ".endc", ".end"]) + "\n", names


def bias_bench():
    """The bias mirror bench of runs/sweeps.toml, a command bench run by sign-off at each corner and sample."""
    try:
        header, netlist, folder = characterise.sign_off_paths()
    except KeyError as missing:
        print(f"error: {missing} is not set; run this through signoff sim runs/sweeps.toml bias_mirror", file=sys.stderr)
        return 1
    try:
        deck, names = bias_deck(header, netlist)
        path = folder / "bias_mirror.sp"
        path.write_text(deck)
        figures = read_figures(characterise.run(path, "bias_mirror", timeout=None))
    except (SweepError, characterise.CharacterisationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if absent := [name for name in names if name not in figures or not numpy.isfinite(figures[name])]:
        print(f"error: no value for {', '.join(absent)}", file=sys.stderr)
        return 1
    if figures["vbp"] > 0.8 * float(os.environ["SIGNOFF_VDD"]):
        print(f"error: vbp = {figures['vbp']:.3f} V, {STUCK}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    return 0


TRANSISTOR_RUNS = ["--samples", str(TRANSISTOR_SAMPLES)]
RUNS = [
    Run("trim_code_corner", f"{', '.join(CORNERS)}, each at {', '.join(map(str, TEMPERATURES))} C; whole filter, extracted core",
        [sim("signoff/filter.toml", "ac", CORNERS, "trim_code_corner")], AC, trim_record),
    Run("cutoff_monte_carlo", f"model at tt with the process spread of {', '.join(PROCESS_CORNERS)}; transistors at tt",
        [sim("runs/sweeps.toml", "char", ["tt", *PROCESS_CORNERS], "unit_corners"),
         sim("runs/sweeps.toml", "unit", ["tt"], "unit_mismatch", *TRANSISTOR_RUNS),
         sim("runs/sweeps.toml", "bias_mirror", ["tt"], "bias_mismatch", *TRANSISTOR_RUNS),
         sim("runs/sweeps.toml", "ac", ["tt"], "f3db_mismatch", *TRANSISTOR_RUNS)],
        MODEL + table_files(["tt", *PROCESS_CORNERS]), monte_carlo_record),
    Run("cutoff_temperature_ends", f"model at {', '.join(f'{corner} at {temperature} C' for corner, temperature, _ in ENDS)}",
        [sim("runs/sweeps.toml", "char", END_CORNERS, "end_corners"),
         sim("runs/sweeps.toml", "unit", END_CORNERS, "end_unit_mismatch", *TRANSISTOR_RUNS),
         sim("runs/sweeps.toml", "bias_mirror", END_CORNERS, "end_bias_mismatch", *TRANSISTOR_RUNS)],
        MODEL + table_files(END_CORNERS), ends_record),
    Run("hd3_amplitude", f"{', '.join(CORNERS)}; 20 MHz tone; whole filter, extracted core",
        [sim("signoff/filter.toml", "hd3", CORNERS, "hd3_amplitude", "--at", f"output_vppd={listing(LEVELS)}")], HD3, amplitude_record),
    Run("hd3_tone", f"{', '.join(CORNERS)}; 300 mVppd output; whole filter, extracted core",
        [sim("signoff/filter.toml", "hd3", CORNERS, "hd3_tone", "--at", f"tone={listing(TONES)}")], HD3, tone_record),
]


def write_record(run, notes, header, rows):
    try:
        hexdigest, count = digest(run.files)
        stamp = f"sha256 {hexdigest} of {count} files (Run {run.name} in fleet_biquad/sweeps.py)"
    except SweepError as error:
        stamp = f"none, {error}"
    lines = [f"# command: {' && '.join(' '.join(command) for command in run.commands)}",
             f"# corner: {run.corners}",
             f"# digest: {stamp}",
             *(f"# {note}" for note in notes)]
    text = io.StringIO()
    table = csv.writer(text, lineterminator="\n")
    table.writerow(header)
    for row in rows:
        table.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])
    RECORDS.mkdir(exist_ok=True)
    (RECORDS / f"{run.name}.csv").write_text("\n".join(lines) + "\n" + text.getvalue())


def perform(run, jobs, samples=None):
    # the core and the design may be rewritten by a layout run while the sweep simulates them
    held = digest([CORE, "design/filter.spice"])
    for command in run.commands:
        print(" ".join(command), flush=True)
        # a missed row exits 1 and still leaves every figure; any other exit is a failure
        done = subprocess.run([*command, "-j", str(jobs)], cwd=ROOT)
        if done.returncode not in (0, 1):
            raise SweepError(f"{' '.join(command)} exited {done.returncode}")
    found = run.record(run, samples)
    if digest([CORE, "design/filter.spice"]) != held:
        raise SweepError(f"{CORE} or design/filter.spice changed during the run")
    write_record(run, *found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fleet_biquad.sweeps")
    parser.add_argument("runs", nargs="*", help="runs to make (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--samples", type=int, help="model samples of each Monte Carlo, for a first look (default: the record's own)")
    parser.add_argument("--bias-mirror-bench", action="store_true", help="run as the bias_mirror command bench of runs/sweeps.toml")
    args = parser.parse_args(argv)
    if args.bias_mirror_bench:
        return bias_bench()
    chosen = [run for run in RUNS if not args.runs or run.name in args.runs]
    if unknown := set(args.runs) - {run.name for run in RUNS}:
        print(f"make sweeps: no run {', '.join(sorted(unknown))}; the runs are {', '.join(run.name for run in RUNS)}", file=sys.stderr)
        return 2
    failed = []
    for run in chosen:
        start = time.monotonic()
        try:
            perform(run, args.jobs, args.samples)
        except (SweepError, design.DesignError, fit.FitError) as error:
            print(f"make sweeps: {run.name}: {error}", file=sys.stderr)
            write_record(run, [f"failed: {error}"], ["failed"], [])
            failed.append(run.name)
            continue
        print(f"{run.name}: recorded in runs/{run.name}.csv after {time.monotonic() - start:.0f} s", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
