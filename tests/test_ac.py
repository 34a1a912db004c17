import numpy
import pytest

from fleet_biquad import measure
from fleet_biquad.benches.ac import attenuation


def test_attenuation_of_a_third_order_butterworth_at_three_times_its_cutoff():
    frequency = numpy.logspace(6, numpy.log10(2e9), 300)
    response = measure.butterworth(frequency, 100e6)
    assert attenuation(frequency, response, 300e6) == pytest.approx(10 * numpy.log10(1 + 3**6), abs=0.01)
