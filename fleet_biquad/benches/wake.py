import numpy

from .. import measure
from ..ngspice import read_table
from .common import main, supply

TONE = 20e6
ENABLE = 50e-9
STOP = 1.05e-6
SPARE = 100e-9


def excursion_before(time, outputs, stop):
    """Largest magnitude, in volts, that any of the outputs reaches from the start of the run up to stop."""
    time = numpy.asarray(time, float)
    before = time < stop
    if before.sum() < 2:
        raise measure.MeasureError(f"the run holds fewer than two points before {stop:g} s")
    return float(max(numpy.max(numpy.abs(numpy.asarray(output, float)[before])) for output in outputs))


def rising_edges(time, signal, level, start):
    """Number of times the signal rises through the level after start."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    after = signal[time >= start]
    if len(after) < 2:
        raise measure.MeasureError(f"the run holds fewer than two points after {start:g} s")
    above = after > level
    return int(numpy.count_nonzero(above[1:] & ~above[:-1]) + above[0])


def last_fall(time, signal, level, start):
    """Time at which the signal last falls through the level after start; start if it never rises above it."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    after = time >= start
    above = numpy.nonzero(after & (signal > level))[0]
    if not len(above):
        return float(start)
    if above[-1] + 1 >= len(time):
        raise measure.MeasureError("the signal is still above the level at the end of the run")
    return float(time[above[-1] + 1])


def window_mean(time, signal, start):
    """Time-weighted mean of the signal from start to the end of the run."""
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    inside = time >= start
    if inside.sum() < 2:
        raise measure.MeasureError(f"the run holds fewer than two points after {start:g} s")
    return float(numpy.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def figures(folder):
    table = read_table(folder / "wake.txt", scale_end=STOP)
    time = table["time"]
    ends, amplitude, common = measure.envelope(time, table["v(outp)"], table["v(outn)"], TONE, ENABLE)
    settled = measure.settling_time(ends, amplitude, common, SPARE)
    _, pins, _ = measure.envelope(time, table["v(inp)"], table["v(inn)"], TONE, ENABLE)
    held = excursion_before(time, (table["v(outp)"], table["v(outn)"]), ENABLE)
    bias = read_table(folder / "bias.txt", scale_end=STOP)
    half = supply() / 2
    late = bias["time"] >= STOP - SPARE
    return {
        "wake_ns": 1e9 * (settled - ENABLE),
        "gain_db": float(20 * numpy.log10(amplitude[-1] / pins[-1])),
        "output_cm_v": float(common[-1]),
        "output_before_enable_mv": 1e3 * held,
        "boost_pulses": rising_edges(bias["time"], bias["v(xdut.xbias.boost)"], half, ENABLE),
        "boost_ns": 1e9 * (last_fall(bias["time"], bias["v(xdut.xbias.boost)"], half, ENABLE) - ENABLE),
        "vbp_v": window_mean(bias["time"], bias["v(xdut.vbp)"], STOP - SPARE),
        "vbp_span_mv": float(1e3 * numpy.ptp(bias["v(xdut.vbp)"][late])),
        "iref_ua": 1e6 * window_mean(bias["time"], bias["i(viref_meter)"], STOP - SPARE),
    }


if __name__ == "__main__":
    main(figures)
