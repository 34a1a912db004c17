import numpy

from ..measure import MeasureError
from ..ngspice import OutputError, read_table
from .common import main

SETTLE = 50e-9
STOP = 200e-9
# the clock falls through this share of its swing 0.5 ps after its edge starts, at the end of the track phase
TRACK_END_LEVEL = 0.99


def track_ends(time, clock, start):
    """Instants after start at which the sampling clock begins to fall."""
    high, low = numpy.max(clock), numpy.min(clock)
    if high - low <= 0:
        raise MeasureError("the sampling clock never moves")
    level = low + TRACK_END_LEVEL * (high - low)
    above = clock >= level
    falls = numpy.nonzero(above[:-1] & ~above[1:])[0]
    share = (clock[falls] - level) / (clock[falls] - clock[falls + 1])
    instants = time[falls] + share * (time[falls + 1] - time[falls])
    return instants[instants >= start]


def settling_error(time, sample_p, sample_n, free_p, free_n, clock, start, least=20):
    """Largest differential error, in volts, of the held sample against the unloaded output at each track end."""
    instants = track_ends(time, clock, start)
    if len(instants) < least:
        raise MeasureError(f"{len(instants)} track ends after {start:g} s, fewer than {least}")
    held = numpy.interp(instants, time, sample_p - sample_n)
    unloaded = numpy.interp(instants, time, free_p - free_n)
    return float(numpy.max(numpy.abs(held - unloaded)))


def figures(folder):
    table = read_table(folder / "settling.txt", scale_end=STOP)
    error = settling_error(table["time"], table["v(sample_p)"], table["v(sample_n)"], table["v(free_p)"],
                           table["v(free_n)"], table["v(clock)"], SETTLE)
    return {"settling_error_mv": 1e3 * error}


if __name__ == "__main__":
    main(figures)
