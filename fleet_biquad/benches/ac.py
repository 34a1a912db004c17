import numpy

from .. import measure
from ..ngspice import read_table
from .common import design_parameter, main

CODES = range(8)
TARGET = 100e6
STOP = 2e9
ALIAS = 300e6


def attenuation(frequency, response, at):
    """Gain at the lowest frequency over the gain at one frequency, in dB."""
    gain = numpy.interp(numpy.log(at), numpy.log(frequency), measure.decibels(response))
    return float(measure.decibels(response[0]) - gain)


def figures(folder):
    cutoffs, responses = [], []
    for code in CODES:
        table = read_table(folder / f"ac_code_{code}", scale_end=STOP)
        response = table["output"] / table["input"]
        cutoffs.append(measure.cutoff(table["frequency"], response))
        responses.append((table["frequency"], response))
    best, trimmed = measure.best_code(cutoffs, TARGET)
    design = int(design_parameter("trim_design_code"))
    frequency, response = responses[best]
    found = {f"f3db_code{code}_mhz": value / 1e6 for code, value in zip(CODES, cutoffs)}
    found |= {
        "best_code": best,
        "f3db_trimmed_mhz": trimmed / 1e6,
        "butterworth_deviation_db": measure.butterworth_deviation(frequency, response, trimmed),
        "f3db_design_mhz": cutoffs[design] / 1e6,
        "untrimmed_error_pct": 100 * (cutoffs[design] / TARGET - 1),
        "dc_gain_db": float(measure.decibels(response[0])),
        "attenuation_300mhz_db": attenuation(frequency, response, ALIAS),
    }
    return found


if __name__ == "__main__":
    main(figures)
