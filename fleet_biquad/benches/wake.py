import numpy

from .. import measure
from ..ngspice import read_table
from .common import main

TONE = 20e6
ENABLE = 50e-9
STOP = 1.05e-6
SPARE = 100e-9


def figures(folder):
    table = read_table(folder / "wake.txt", scale_end=STOP)
    time = table["time"]
    ends, amplitude, common = measure.envelope(time, table["v(outp)"], table["v(outn)"], TONE, ENABLE)
    settled = measure.settling_time(ends, amplitude, common, SPARE)
    _, pins, _ = measure.envelope(time, table["v(inp)"], table["v(inn)"], TONE, ENABLE)
    return {
        "wake_ns": 1e9 * (settled - ENABLE),
        "gain_db": float(20 * numpy.log10(amplitude[-1] / pins[-1])),
        "output_cm_v": float(common[-1]),
    }


if __name__ == "__main__":
    main(figures)
