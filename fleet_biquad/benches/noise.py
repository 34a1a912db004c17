import os

import numpy

from .. import measure
from ..ngspice import read_table
from .common import main

LOW, HIGH = 1e3, 200e6
STOP = 1e9
PROBE_STOP = 1e6
PROBE_TOLERANCE = 0.02


def poly_noise_ratio(path, celsius):
    """The kit poly resistor's noise density against 4kTR at its operating-point value.

    A model that drops or misstates the poly resistors' noise would misstate the filter's figure, so such a run fails.
    """
    table = read_table(path, scale_end=PROBE_STOP)
    ratio = measure.thermal_noise_ratio(table["onoise_spectrum"], table["ohm"], celsius)
    worst = float(ratio[numpy.argmax(numpy.abs(ratio - 1))])
    if abs(worst - 1) > PROBE_TOLERANCE:
        raise measure.MeasureError(f"the kit's poly resistor gives {worst:.3g} times the noise density of 4kTR, so the figure misstates the poly resistors' share")
    return worst


def figures(folder):
    table = read_table(folder / "noise.txt", scale_end=STOP)
    density = table["onoise_spectrum"]
    return {
        "noise_uvrms": 1e6 * measure.integrated_noise(table["frequency"], density, LOW, HIGH),
        "density_10mhz_nv": 1e9 * float(numpy.interp(10e6, table["frequency"], density)),
        "poly_noise_ratio": poly_noise_ratio(folder / "probe.txt", float(os.environ["SIGNOFF_TEMP"])),
    }


if __name__ == "__main__":
    main(figures)
