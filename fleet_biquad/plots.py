"""make plots: the datasheet's curves from the bench folders of a sign-off run and the sweep records in runs/."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from . import measure  # noqa: E402
from .benches.ac import ALIAS, CODES, STOP, TARGET  # noqa: E402
from .benches.wake import DISABLE, ENABLES, read_raw  # noqa: E402
from .benches.wake import STOP as WAKE_STOP  # noqa: E402
from .ngspice import OutputError, read_table  # noqa: E402

# each corner at its own temperature
CORNERS = {"ss_1v71_m40": -40, "tt": 27, "ff_1v89_85": 85}
SIZE = (6.4, 3.4)


def responses(folder):
    """Frequency and complex response at each trim code of one ac run."""
    found = {}
    for code in CODES:
        table = read_table(folder / f"ac_code_{code}", scale_end=STOP)
        found[code] = (table["frequency"], table["output"] / table["input"])
    return found


def best(found):
    cutoffs = [measure.cutoff(frequency, response) for frequency, response in found.values()]
    return measure.best_code(cutoffs, TARGET)


def group_delay(frequency, response):
    phase = numpy.unwrap(numpy.angle(response))
    return -numpy.gradient(phase, 2 * numpy.pi * frequency)


def corner_label(corner, celsius, code=None):
    return f"{corner}, {celsius} C" + (f", code {code}" if code is not None else "")


def finish(figure, axes, output, xlabel="frequency (Hz)", grid="both"):
    for one in axes:
        if xlabel:
            one.set_xlabel(xlabel)
        one.grid(True, which=grid, alpha=0.3)
        one.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    pyplot.close(figure)
    print(f"wrote {output}")


def response_plot(spec, output):
    figure, (gain, delay) = pyplot.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]))
    for corner, celsius in CORNERS.items():
        found = responses(spec / "ac" / f"{corner}_temp_{celsius}")
        code, cutoff = best(found)
        frequency, response = found[code]
        label = corner_label(corner, celsius, code)
        gain.semilogx(frequency, measure.decibels(response), label=label)
        inside = frequency <= TARGET
        delay.semilogx(frequency[inside], 1e9 * group_delay(frequency, response)[inside], label=label)
    gain.semilogx(frequency, measure.decibels(measure.butterworth(frequency, TARGET)), "k--", lw=0.8, label="Butterworth, 100 MHz")
    gain.axvline(ALIAS, color="grey", lw=0.8, ls=":")
    gain.text(ALIAS * 1.05, -5, "300 MHz", fontsize=6, color="grey")
    gain.set_xlim(1e6, STOP)
    gain.set_ylim(-70, 5)
    gain.set_ylabel("gain, pins to pins (dB)")
    gain.set_title("response at the best trim code", fontsize=9)
    delay.set_xlim(1e6, TARGET)
    delay.set_ylabel("group delay (ns)")
    delay.set_title("group delay to 100 MHz", fontsize=9)
    finish(figure, (gain, delay), output)


def noise_plot(spec, output):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(spec / "noise" / corner / "noise.txt")
        axes.loglog(table["frequency"], 1e9 * table["onoise_spectrum"], label=corner)
    axes.set_xlim(1e3, 1e9)
    axes.set_ylabel("differential output noise (nV/rtHz)")
    axes.set_title("output noise density, design trim code", fontsize=9)
    finish(figure, (axes,), output)


def wake_plot(spec, output):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        table = read_raw(spec / "wake" / corner / "wake_design.raw", scale_end=WAKE_STOP)
        time = 1e9 * table["time"]
        colour = f"C{index}"
        axes.plot(time, table["v(outp)"] - table["v(outn)"], lw=0.6, color=colour, label=f"{corner}, differential")
        axes.plot(time, (table["v(outp)"] + table["v(outn)"]) / 2, lw=0.8, ls="--", color=colour, label=f"{corner}, common mode")
    for edge in (*ENABLES, DISABLE):
        axes.axvline(1e9 * edge, color="grey", lw=0.8, ls=":")
    axes.set_xlim(0, 1e9 * WAKE_STOP)
    axes.set_ylabel("output (V)")
    axes.set_title("wake, power-down and wake again, 20 MHz tone at 300 mVppd", fontsize=9)
    finish(figure, (axes,), output, xlabel="time (ns)")


def record(path):
    """Header and rows of a sweep record in runs/, its comment lines left out."""
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"{path}: no such record; run make sweeps")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = [line.split(",") for line in lines]
    if len(rows) < 2 or rows[0] == ["failed"]:
        raise OutputError(f"{path}: the record holds no results")
    return rows[0], rows[1:]


def trim_plot(runs, output):
    header, rows = record(runs / "trim_code_corner.csv")
    codes = [column for column in header if column.startswith("f3db_code")]
    figure, axes = pyplot.subplots(figsize=SIZE)
    for row in rows:
        values = dict(zip(header, row))
        axes.plot(CODES, [float(values[column]) for column in codes], marker="o", ms=3,
                  label=f"{values['corner']}, {values['temp_c']} C")
    axes.axhspan(94, 106, color="grey", alpha=0.15, label="94 to 106 MHz")
    axes.set_ylabel("f-3dB (MHz)")
    axes.set_title("f-3dB at every trim code, extracted core", fontsize=9)
    finish(figure, (axes,), output, xlabel="trim code")


def monte_carlo_plot(runs, output):
    header, rows = record(runs / "cutoff_monte_carlo.csv")
    values = {row[0]: float(row[1]) for row in rows}
    figure, axes = pyplot.subplots(figsize=SIZE)
    for name in ("untrimmed", "trimmed"):
        bins = sorted((int(key.split("_")[2]), count) for key, count in values.items() if key.startswith(f"{name}_count_"))
        if not bins:
            raise OutputError(f"{runs / 'cutoff_monte_carlo.csv'}: no {name} histogram")
        low, counts = zip(*bins)
        axes.bar(numpy.array(low) + 0.5, counts, width=1.0, alpha=0.6,
                 label=f"{name}, {values[name + '_within_94_106']:.1f}% within 94 to 106 MHz")
    axes.axvline(94, color="grey", lw=0.8, ls=":")
    axes.axvline(106, color="grey", lw=0.8, ls=":")
    axes.set_ylabel(f"samples of {int(values['samples'])}")
    axes.set_title("model Monte Carlo of f-3dB, process and mismatch", fontsize=9)
    finish(figure, (axes,), output, xlabel="f-3dB (MHz)")


def hd3_plot(runs, output):
    figure, (level, tone) = pyplot.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]))
    for axes, name, column, unit in ((level, "hd3_amplitude", "output_vppd", "output (Vppd)"), (tone, "hd3_tone", "tone_mhz", "tone (MHz)")):
        header, rows = record(runs / f"{name}.csv")
        for corner in CORNERS:
            chosen = [dict(zip(header, row)) for row in rows if row[0] == corner]
            axes.plot([float(row[column]) for row in chosen], [float(row["hd3_dbc"]) for row in chosen], marker="o", ms=3, label=corner)
        axes.axhline(-35, color="grey", lw=0.8, ls=":")
        axes.set_xlabel(unit)
        axes.set_ylabel("HD3 (dBc)")
    level.set_title("HD3 against output level, 20 MHz tone", fontsize=9)
    tone.set_title("HD3 against tone, 300 mVppd", fontsize=9)
    # each axis has its own label
    finish(figure, (level, tone), output, xlabel=None, grid="major")


PLOTS = {"response": response_plot, "noise": noise_plot, "wake": wake_plot}
RECORDS = {"trim": trim_plot, "montecarlo": monte_carlo_plot, "hd3": hd3_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fleet_biquad.plots")
    parser.add_argument("spec", help="the spec folder of a sign-off run, build/signoff/filter/spec")
    parser.add_argument("--records", default="runs", help="the sweep records")
    parser.add_argument("--output", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        for name, plot in PLOTS.items():
            plot(Path(args.spec), Path(args.output) / f"{name}.png")
        for name, plot in RECORDS.items():
            plot(Path(args.records), Path(args.output) / f"{name}.png")
    except (OutputError, measure.MeasureError) as error:
        print(f"make plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
