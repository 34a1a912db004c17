import numpy

from .. import measure
from ..ngspice import read_table
from .common import main

LOW, HIGH = 1e3, 200e6
STOP = 1e9


def figures(folder):
    table = read_table(folder / "noise.txt", scale_end=STOP)
    density = table["onoise_spectrum"]
    return {
        "noise_uvrms": 1e6 * measure.integrated_noise(table["frequency"], density, LOW, HIGH),
        "density_10mhz_nv": 1e9 * float(numpy.interp(10e6, table["frequency"], density)),
    }


if __name__ == "__main__":
    main(figures)
