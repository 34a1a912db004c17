import numpy

from .. import measure
from ..ngspice import OutputError, read_table

STOP = 200e6


def rejection(folder, name):
    """Differential gain over the gain from an unwanted input to the differential output, worst over 1 to 200 MHz."""
    wanted = read_table(folder / "differential", scale_end=STOP)
    unwanted = read_table(folder / name, scale_end=STOP)
    frequency = wanted["frequency"]
    if not numpy.array_equal(frequency, unwanted["frequency"]):
        raise OutputError(f"{folder / name}: its frequencies differ from the differential run's")
    gain = wanted["output"] / wanted["input"]
    leak = unwanted["output"] / unwanted[next(key for key in unwanted if key not in ("frequency", "output"))]
    if not numpy.all(numpy.abs(leak) > 0):
        raise OutputError(f"{folder / name}: the differential output is exactly zero, so the core is not extracted")
    ratio = measure.decibels(gain) - measure.decibels(leak)
    worst = int(numpy.argmin(ratio))
    return {
        "rejection_db": float(ratio[worst]),
        "leak_db": float(numpy.max(measure.decibels(leak))),
        "worst_frequency_mhz": float(frequency[worst] / 1e6),
    }
