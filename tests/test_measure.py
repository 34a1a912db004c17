import numpy
import pytest

from fleet_biquad import measure
from fleet_biquad.ngspice import read_table

FREQUENCY = numpy.logspace(5, 10, 801)


def third_order(frequency, f3db):
    s = 1j * numpy.asarray(frequency) / f3db
    return 1 / ((s + 1) * (s**2 + s + 1))


def test_cutoff_of_a_butterworth():
    assert measure.cutoff(FREQUENCY, third_order(FREQUENCY, 100e6)) == pytest.approx(100e6, rel=2e-3)
    assert measure.cutoff(FREQUENCY, 2.5 * third_order(FREQUENCY, 50e6)) == pytest.approx(50e6, rel=2e-3)


def test_cutoff_of_the_ladder(ladder_run):
    table = read_table(ladder_run / "ac.txt", scale_end=1e10)
    assert measure.cutoff(table["frequency"], table["v(out)"]) == pytest.approx(59.57e6, rel=5e-3)


def test_cutoff_needs_a_fall():
    with pytest.raises(measure.MeasureError):
        measure.cutoff(FREQUENCY, numpy.ones_like(FREQUENCY))


def test_deviation_of_an_exact_butterworth_is_nil():
    assert measure.butterworth_deviation(FREQUENCY, third_order(FREQUENCY, 100e6), 100e6) < 1e-9


def test_deviation_of_a_peaked_response():
    # Q of the pole pair raised to 1.3: the known peak error lies near 0.75 f-3dB
    s = 1j * FREQUENCY / 100e6
    response = 1 / ((s + 1) * (s**2 + s / 1.3 + 1))
    f3db = measure.cutoff(FREQUENCY, response)
    deviation = measure.butterworth_deviation(FREQUENCY, response, f3db)
    ideal = measure.butterworth(FREQUENCY, f3db)
    inside = FREQUENCY <= f3db
    measured = measure.decibels(response[inside]) - measure.decibels(response[0])
    expected = numpy.max(numpy.abs(measured - measure.decibels(ideal[inside])))
    assert deviation == pytest.approx(expected)
    assert 1.0 < deviation < 3.0


def test_deviation_takes_either_sign():
    gain = measure.butterworth(FREQUENCY, 100e6)
    dip, bump = gain.copy(), gain.copy()
    dip[100] *= 10 ** (-0.5 / 20)
    dip[200] *= 10 ** (0.2 / 20)
    bump[100] *= 10 ** (0.2 / 20)
    bump[200] *= 10 ** (-0.5 / 20)
    assert measure.butterworth_deviation(FREQUENCY, dip, 100e6) == pytest.approx(0.5, rel=1e-6)
    assert measure.butterworth_deviation(FREQUENCY, bump, 100e6) == pytest.approx(0.5, rel=1e-6)


def test_deviation_catches_a_factor_of_two_in_frequency():
    response = third_order(FREQUENCY, 100e6)
    assert measure.butterworth_deviation(FREQUENCY, response, 50e6) > 2
    assert measure.butterworth_deviation(FREQUENCY, response, 200e6) > 2


def test_best_code_in_both_orders():
    assert measure.best_code([80e6, 97e6, 104e6, 120e6], 100e6) == (1, 97e6)
    assert measure.best_code([120e6, 104e6, 97e6, 80e6], 100e6) == (2, 97e6)
    assert measure.best_code([103e6, 99e6], 100e6) == (1, 99e6)
    assert measure.best_code([99e6, 103e6], 100e6) == (0, 99e6)


def test_best_code_needs_codes():
    with pytest.raises(measure.MeasureError):
        measure.best_code([], 100e6)


def tone(time, frequency, harmonics):
    return sum(level * numpy.sin(2 * numpy.pi * order * frequency * time + 0.3 * order) for order, level in harmonics.items())


def test_third_harmonic():
    time = numpy.linspace(0, 400e-9, 20001)
    signal = 1.1 + tone(time, 20e6, {1: 0.15, 2: 0.015, 3: 0.0015})
    assert measure.harmonic_dbc(time, signal, 20e6) == pytest.approx(-40, abs=0.05)
    assert measure.harmonic_dbc(time, signal, 20e6, harmonic=2) == pytest.approx(-20, abs=0.05)


def test_third_harmonic_catches_a_factor_of_two_in_frequency():
    time = numpy.linspace(0, 400e-9, 20001)
    signal = tone(time, 20e6, {1: 0.15, 3: 0.0015})
    for wrong in (10e6, 40e6):
        with pytest.raises(measure.MeasureError, match="fundamental"):
            measure.harmonic_dbc(time, signal, wrong)


def test_third_harmonic_on_uneven_steps():
    rng = numpy.random.default_rng(7)
    time = numpy.sort(numpy.concatenate(([0, 300e-9], rng.uniform(0, 300e-9, 30000))))
    signal = tone(time, 20e6, {1: 0.15, 3: 0.15 * 10 ** (-45 / 20)})
    assert measure.harmonic_dbc(time, signal, 20e6) == pytest.approx(-45, abs=0.3)


def test_harmonic_needs_the_window():
    time = numpy.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_dbc(time, numpy.sin(2e7 * time), 20e6, periods=4)


def test_white_noise():
    frequency = numpy.logspace(3, 9, 121)
    density = numpy.full_like(frequency, 10e-9)
    assert measure.integrated_noise(frequency, density, 1e3, 200e6) == pytest.approx(10e-9 * numpy.sqrt(200e6 - 1e3), rel=1e-6)


def test_flicker_noise():
    frequency = numpy.logspace(3, 9, 601)
    density = numpy.sqrt(1e-12 / frequency)
    expected = numpy.sqrt(1e-12 * numpy.log(1e6 / 1e4))
    assert measure.integrated_noise(frequency, density, 1e4, 1e6) == pytest.approx(expected, rel=1e-3)


def test_noise_band_outside_the_analysis_fails():
    frequency = numpy.logspace(3, 8, 51)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise(frequency, numpy.ones_like(frequency), 1e3, 200e6)


def waking(time, amplitude_tau, common_tau, start=100e-9, phase=0.0):
    after = numpy.clip(time - start, 0, None)
    amplitude = 0.15 * (1 - numpy.exp(-after / amplitude_tau)) * (time > start)
    common = 0.6 * (1 - numpy.exp(-after / common_tau)) * (time > start)
    difference = amplitude * numpy.sin(2 * numpy.pi * 20e6 * time + phase)
    return common + difference / 2, common - difference / 2


def settle(time, positive, negative, start=100e-9):
    times, amplitude, common = measure.envelope(time, positive, negative, 20e6, start)
    return measure.settling_time(times, amplitude, common, spare=100e-9) - start


def test_envelope_is_stamped_at_the_window_centre():
    # a tone switched on at 300 ns: the one-period average reaches half the amplitude when its window is centred there
    time = numpy.linspace(0, 1e-6, 40001)
    signal = 0.15 * numpy.sin(2 * numpy.pi * 20e6 * time) * (time >= 300e-9)
    times, amplitude, _ = measure.envelope(time, 1.1 + signal / 2, 1.1 - signal / 2, 20e6, 100e-9)
    assert times[numpy.argmax(amplitude >= 0.075)] == pytest.approx(300e-9, abs=2e-9)


def test_wake_follows_the_amplitude():
    # 2% of an exponential at tau ln 50; the one-period window adds about 2 ns, a stamp at its end 25 ns
    time = numpy.linspace(0, 1.5e-6, 60001)
    expected = 50e-9 * numpy.log(50)
    assert settle(time, *waking(time, 50e-9, 5e-9)) == pytest.approx(expected, abs=5e-9)
    assert settle(time, *waking(time, 100e-9, 5e-9)) == pytest.approx(2 * expected, abs=5e-9)


def test_wake_follows_the_amplitude_at_any_phase():
    # the second harmonic left by the demodulation moves the reading by up to 7 ns with the tone's phase
    time = numpy.linspace(0, 1.5e-6, 60001)
    expected = 50e-9 * numpy.log(50)
    for phase in numpy.linspace(0, numpy.pi, 7):
        assert settle(time, *waking(time, 50e-9, 5e-9, phase=phase)) == pytest.approx(expected, abs=10e-9)


def test_wake_follows_the_common_mode():
    time = numpy.linspace(0, 1.5e-6, 60001)
    expected = 80e-9 * numpy.log(0.6 / 0.02)
    assert settle(time, *waking(time, 5e-9, 80e-9)) == pytest.approx(expected, abs=3e-9)


def test_wake_is_not_fooled_by_a_swapped_output():
    time = numpy.linspace(0, 1.5e-6, 60001)
    positive, negative = waking(time, 50e-9, 5e-9)
    assert settle(time, negative, positive) == pytest.approx(settle(time, positive, negative), abs=1e-12)


def test_wake_unsettled_at_the_end_fails():
    time = numpy.linspace(0, 400e-9, 20001)
    with pytest.raises(measure.MeasureError):
        settle(time, *waking(time, 200e-9, 5e-9))


def two_pole_loop(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    frequency = numpy.logspace(3, 10, 1401)
    loop = two_pole_loop(frequency, 1000, 1e5, 1e8)
    crossing = frequency[numpy.argmin(numpy.abs(numpy.abs(loop) - 1))]
    expected = 180 - numpy.degrees(numpy.arctan(crossing / 1e5) + numpy.arctan(crossing / 1e8))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.5)
    assert 50 < expected < 56


def test_phase_margin_of_positive_feedback_is_negative():
    frequency = numpy.logspace(3, 10, 1401)
    assert measure.phase_margin(frequency, -two_pole_loop(frequency, 1000, 1e5, 1e8)) < 0


def test_phase_margin_needs_a_crossing():
    frequency = numpy.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole_loop(frequency, 1000, 1e9, 1e10))
