import numpy

HALF_POWER_DB = 20 * numpy.log10(numpy.sqrt(0.5))
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


class MeasureError(Exception):
    pass


def decibels(values):
    return 20 * numpy.log10(numpy.abs(values))


def cutoff(frequency, response):
    """f-3dB: the first frequency at which the gain is 3.01 dB below its value at the lowest frequency."""
    frequency, level = numpy.asarray(frequency, float), decibels(response)
    relative = level - level[0]
    below = numpy.nonzero(relative < HALF_POWER_DB)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the response never falls 3 dB below its low-frequency gain")
    upper = below[0]
    lower = upper - 1
    share = (HALF_POWER_DB - relative[lower]) / (relative[upper] - relative[lower])
    return float(numpy.exp(numpy.log(frequency[lower]) + share * numpy.log(frequency[upper] / frequency[lower])))


def butterworth(frequency, f3db, order=3):
    return 1 / numpy.sqrt(1 + (numpy.asarray(frequency, float) / f3db) ** (2 * order))


def butterworth_deviation(frequency, response, f3db, order=3):
    """Largest deviation in dB, either sign, from a Butterworth of this order at f3db, DC to f3db."""
    frequency = numpy.asarray(frequency, float)
    inside = frequency <= f3db
    if inside.sum() < 2:
        raise MeasureError("fewer than two points lie below f-3dB")
    measured = decibels(response[inside]) - decibels(response[0])
    ideal = decibels(butterworth(frequency[inside], f3db, order))
    return float(numpy.max(numpy.abs(measured - ideal)))


def best_code(cutoffs, target):
    """(code, f-3dB) of the code nearest the target; on a tie the lower code."""
    if not len(cutoffs):
        raise MeasureError("no codes to choose from")
    errors = [abs(value - target) for value in cutoffs]
    code = errors.index(min(errors))
    return code, cutoffs[code]


def uniform(time, signal, start, stop, points):
    """The signal interpolated on an even grid of points from start to stop, stop left out."""
    time = numpy.asarray(time, float)
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    grid = start + (stop - start) * numpy.arange(points) / points
    return grid, numpy.interp(grid, time, signal)


def harmonic_dbc(time, signal, frequency, harmonic=3, periods=4, samples_per_period=256):
    """Harmonic level against the fundamental, from an FFT of the last whole periods of the run."""
    stop = float(time[-1])
    start = stop - periods / frequency
    _, values = uniform(time, signal, start, stop, periods * samples_per_period)
    spectrum = numpy.abs(numpy.fft.rfft(values - values.mean()))
    if harmonic * periods >= len(spectrum):
        raise MeasureError("the sampling is too coarse for that harmonic")
    fundamental = spectrum[periods]
    if fundamental**2 < 0.5 * numpy.sum(spectrum[1:] ** 2):
        raise MeasureError("the fundamental holds less than half of the signal's power: is the frequency right?")
    return float(20 * numpy.log10(max(spectrum[harmonic * periods], 1e-30) / fundamental))


def integrated_noise(frequency, density, low, high):
    """rms of a noise density (per root hertz) integrated from low to high, log-log interpolated at the ends."""
    frequency, density = numpy.asarray(frequency, float), numpy.asarray(density, float)
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise MeasureError(f"the band {low:g} to {high:g} Hz is not inside the analysis, {frequency[0]:g} to {frequency[-1]:g} Hz")
    if numpy.any(density <= 0):
        raise MeasureError("a noise density is not positive")
    inner = (frequency > low) & (frequency < high)
    ends = numpy.exp(numpy.interp(numpy.log([low, high]), numpy.log(frequency), numpy.log(density)))
    grid = numpy.concatenate(([low], frequency[inner], [high]))
    power = numpy.concatenate(([ends[0]], density[inner], [ends[1]])) ** 2
    return float(numpy.sqrt(numpy.trapezoid(power, grid)))


def thermal_noise_ratio(density, ohm, celsius):
    """Voltage noise density (per root hertz) of a resistor against its thermal noise, the root of 4kTR."""
    density, ohm = numpy.asarray(density, float), numpy.asarray(ohm, float)
    if numpy.any(ohm <= 0):
        raise MeasureError("a resistance is not positive")
    if celsius <= -ZERO_CELSIUS:
        raise MeasureError(f"{celsius:g} C lies below absolute zero")
    return density / numpy.sqrt(4 * BOLTZMANN * (celsius + ZERO_CELSIUS) * ohm)


def envelope(time, positive, negative, frequency, start, samples_per_period=64):
    """Amplitude of the differential fundamental and the common-mode mean over a sliding one-period window.

    Returns (window centre times, amplitude, common mode), one window each sample from half a period after start.
    A window's average stands for the signal at its centre: stamped at its end, a settling envelope reads up to a period late.
    """
    period = 1 / frequency
    stop = float(time[-1])
    count = int(numpy.floor((stop - start) / period * samples_per_period))
    if count < 2 * samples_per_period:
        raise MeasureError("the run holds fewer than two periods after the start")
    end = start + count * period / samples_per_period
    grid, plus = uniform(time, positive, start, end, count)
    _, minus = uniform(time, negative, start, end, count)
    difference, common = plus - minus, (plus + minus) / 2
    rotation = numpy.exp(-2j * numpy.pi * frequency * grid)
    window = numpy.ones(samples_per_period) / samples_per_period
    amplitude = 2 * numpy.abs(numpy.convolve(difference * rotation, window, "valid"))
    mean = numpy.convolve(common, window, "valid")
    centres = numpy.convolve(grid, window, "valid")
    return centres, amplitude, mean


def settling_time(times, amplitude, common, spare, amplitude_tolerance=0.02, common_tolerance=0.02):
    """Time of the window from which amplitude stays within a share of its final value and the common mode within volts of its own.

    The final values are those of the last window, so the run must go on settled for spare seconds after.
    """
    final_amplitude, final_common = amplitude[-1], common[-1]
    if final_amplitude <= 0:
        raise MeasureError("the output has no settled amplitude")
    outside = (numpy.abs(amplitude - final_amplitude) > amplitude_tolerance * final_amplitude) | (
        numpy.abs(common - final_common) > common_tolerance)
    late = numpy.nonzero(outside)[0]
    settled = times[late[-1] + 1] if len(late) and late[-1] + 1 < len(times) else times[-1] if len(late) else times[0]
    if times[-1] - settled < spare:
        raise MeasureError(f"the output settled only {times[-1] - settled:.3g} s before the end of the run")
    return float(settled)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first unity crossing of a return ratio T (closed loop 1/(1 + T)).

    A loop whose T is negative at the lowest frequency feeds back positively, and its margin comes out negative.
    """
    frequency, magnitude = numpy.asarray(frequency, float), numpy.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    below = numpy.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls below one")
    upper = below[0]
    lower = upper - 1
    share = numpy.log(magnitude[lower]) / numpy.log(magnitude[lower] / magnitude[upper])
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop_gain)))
    positive_feedback = numpy.real(loop_gain[0]) < 0
    phase -= 360 * numpy.round((phase[0] - 180 * positive_feedback) / 360)
    crossing = phase[lower] + share * (phase[upper] - phase[lower])
    return float(crossing - 180 if positive_feedback else crossing + 180)
