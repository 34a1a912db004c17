import numpy
import pytest

from fleet_biquad.benches import hd3
from fleet_biquad.ngspice import OutputError


def write_run(folder, tone, stop=None, third_dbc=-40.0, written_tone=None):
    stop = stop or hd3.SETTLE + hd3.PERIODS / tone
    time = numpy.linspace(0.0, stop, int(round(stop / 20e-12)) + 1)
    fundamental = 0.075 * numpy.sin(2 * numpy.pi * tone * time)
    third = 0.075 * 10 ** (third_dbc / 20) * numpy.sin(6 * numpy.pi * tone * time)
    rows = [f"{t:.12e} {1.1 + (a + b) / 2:.12e} {1.1 - (a + b) / 2:.12e} -3.5e-3 {written_tone or tone:.12e}"
            for t, a, b in zip(time, fundamental, third)]
    (folder / "hd3.txt").write_text("time v(outp) v(outn) i(vdd) v(tone)\n" + "\n".join(rows) + "\n")


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


@pytest.mark.parametrize("tone", [10e6, 20e6, 30e6])
def test_third_harmonic_at_the_written_tone(tmp_path, tone):
    # at 30 MHz the run ends where ngspice takes the stop time to six digits
    write_run(tmp_path, tone, stop=float(f"{hd3.SETTLE + hd3.PERIODS / tone:.6g}"))
    found = hd3.figures(tmp_path)
    assert found["hd3_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert found["output_vppd"] == pytest.approx(0.15, rel=0.02)
    assert found["power_mw"] == pytest.approx(6.3, rel=1e-6)


def test_the_default_run_still_ends_at_400_ns():
    assert hd3.SETTLE + hd3.PERIODS / 20e6 == pytest.approx(400e-9)


def test_a_tone_written_twice_too_high_fails(tmp_path):
    write_run(tmp_path, 10e6, written_tone=20e6)
    with pytest.raises(OutputError, match="not at"):
        hd3.figures(tmp_path)


def test_a_cut_run_fails(tmp_path):
    write_run(tmp_path, 20e6, stop=300e-9)
    with pytest.raises(OutputError, match="ends at 3e-07"):
        hd3.figures(tmp_path)
