import numpy
import pytest

from fleet_biquad.benches.rejection import rejection
from fleet_biquad.ngspice import OutputError

FREQUENCY = numpy.logspace(6, numpy.log10(200e6), 93)


def write(path, columns):
    names = ["frequency"]
    values = [FREQUENCY]
    for name, value in columns.items():
        names += [name, name]
        values += [value.real, value.imag]
    rows = numpy.column_stack(values)
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n"
    path.write_text(text)


def lowpass(frequency):
    s = 1j * frequency / 100e6
    return 1 / ((1 + s) * (1 + s + s * s))


def test_rejection_is_worst_where_the_gain_has_fallen(tmp_path):
    one = numpy.ones(len(FREQUENCY), complex)
    write(tmp_path / "differential", {"output": lowpass(FREQUENCY), "input": one})
    write(tmp_path / "supply", {"output": 1e-3 * FREQUENCY / 1e6 * 1j, "ripple": one})
    found = rejection(tmp_path, "supply")
    assert found["worst_frequency_mhz"] == pytest.approx(200)
    expected = 20 * numpy.log10(abs(lowpass(200e6)) / 0.2)
    assert found["rejection_db"] == pytest.approx(expected, abs=1e-6)
    assert found["leak_db"] == pytest.approx(20 * numpy.log10(0.2), abs=1e-6)


def test_a_symmetric_schematic_cannot_give_a_figure(tmp_path):
    one = numpy.ones(len(FREQUENCY), complex)
    write(tmp_path / "differential", {"output": lowpass(FREQUENCY), "input": one})
    write(tmp_path / "common", {"output": 0 * one, "input": one})
    with pytest.raises(OutputError):
        rejection(tmp_path, "common")
