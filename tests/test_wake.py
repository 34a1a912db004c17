import numpy
import pytest

from fleet_biquad.benches.wake import excursion_before, last_fall, rising_edges, window_mean
from fleet_biquad.measure import MeasureError

TIME = numpy.linspace(0, 100e-9, 1001)


def test_excursion_takes_the_larger_output_and_either_sign():
    positive = 0.02 * numpy.sin(2 * numpy.pi * 400e6 * TIME)
    negative = numpy.where(TIME < 30e-9, -0.035, 0.0)
    assert excursion_before(TIME, (positive, negative), 50e-9) == pytest.approx(0.035)
    assert excursion_before(TIME, (negative, positive), 50e-9) == pytest.approx(0.035)


def test_excursion_ignores_what_follows_the_stop():
    output = numpy.where(TIME < 50e-9, 0.01, 0.6)
    assert excursion_before(TIME, (output, output), 50e-9) == pytest.approx(0.01)


def test_excursion_needs_points_before_the_stop():
    with pytest.raises(MeasureError):
        excursion_before(TIME, (TIME, TIME), 0.0)


def test_edges_count_each_pulse_once():
    time = numpy.linspace(0, 1e-6, 10001)
    one = numpy.where((time > 60e-9) & (time < 100e-9), 1.8, 0.0)
    ringing = numpy.where(numpy.sin(2 * numpy.pi * 20e6 * time) > 0.5, 1.8, 0.0)
    assert rising_edges(time, one, 0.9, 50e-9) == 1
    assert rising_edges(time, ringing, 0.9, 50e-9) == 19
    assert rising_edges(time, 0 * time, 0.9, 50e-9) == 0


def test_last_fall_ends_the_boost():
    time = numpy.linspace(0, 1e-6, 10001)
    pulse = numpy.where((time > 60e-9) & (time < 100e-9), 1.8, 0.0)
    assert last_fall(time, pulse, 0.9, 50e-9) == pytest.approx(100e-9, abs=2e-10)
    assert last_fall(time, 0 * time, 0.9, 50e-9) == 50e-9
    with pytest.raises(MeasureError):
        last_fall(time, numpy.where(time > 60e-9, 1.8, 0.0), 0.9, 50e-9)


def test_window_mean_weights_by_time():
    time = numpy.array([0.0, 1.0, 1.1, 2.0])
    signal = numpy.array([0.0, 0.0, 1.0, 1.0])
    assert window_mean(time, signal, 1.0) == pytest.approx((0.5 * 0.1 + 0.9) / 1.0)
    with pytest.raises(MeasureError):
        window_mean(time, signal, 2.0)
