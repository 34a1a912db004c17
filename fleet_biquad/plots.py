"""make plots: the datasheet's response curves from the ac runs of a sign-off run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from . import measure  # noqa: E402
from .benches.ac import CODES, STOP, TARGET  # noqa: E402
from .ngspice import OutputError, read_table  # noqa: E402

CORNERS = ("ss_1v71_m40", "tt", "ff_1v89_85")
TEMPERATURES = (-40, 27, 85)


def responses(folder):
    """Frequency and gain in dB at each trim code of one ac run."""
    found = {}
    for code in CODES:
        table = read_table(folder / f"ac_code_{code}", scale_end=STOP)
        found[code] = (table["frequency"], measure.decibels(table["output"] / table["input"]))
    return found


def best(found):
    cutoffs = [measure.cutoff(frequency, 10 ** (gain / 20)) for frequency, gain in found.values()]
    return measure.best_code(cutoffs, TARGET)


def draw(runs, output):
    figure, (codes, trimmed) = pyplot.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    typical = responses(runs / "tt_temp_27")
    for code, (frequency, gain) in typical.items():
        codes.semilogx(frequency, gain, label=f"code {code}")
    codes.set_title("tt, 27 C, every trim code")
    for corner in CORNERS:
        for celsius in TEMPERATURES:
            found = responses(runs / f"{corner}_temp_{celsius}")
            code, cutoff = best(found)
            frequency, gain = found[code]
            trimmed.semilogx(frequency, gain, label=f"{corner} {celsius} C, code {code}")
    trimmed.semilogx(frequency, measure.decibels(measure.butterworth(frequency, TARGET)), "k--", label="Butterworth, 100 MHz")
    trimmed.set_title("best code at every corner")
    for axes in (codes, trimmed):
        axes.set_xlim(1e7, STOP)
        axes.set_ylim(-40, 3)
        axes.set_xlabel("frequency (Hz)")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=5.5, loc="lower left")
    codes.set_ylabel("gain, pins to pins (dB)")
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fleet_biquad.plots")
    parser.add_argument("runs", help="the ac folder of a sign-off run, build/signoff/filter/spec/ac")
    parser.add_argument("--output", default="doc/response.png")
    args = parser.parse_args(argv)
    try:
        draw(Path(args.runs), args.output)
    except (OutputError, measure.MeasureError) as error:
        print(f"make plots: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
