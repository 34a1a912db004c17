import numpy
import pytest

from fleet_biquad.benches import buffer_settling
from fleet_biquad.measure import MeasureError
from fleet_biquad.ngspice import OutputError

PERIOD = 2.5e-9
STEP = 10e-12
TONE = 20e6


def clock(time):
    """The bench's 400 MHz clock: 50 ps edges, high from 50 ps to 1.25 ns of each period."""
    phase = numpy.mod(time, PERIOD)
    rise = numpy.clip(phase / 50e-12, 0, 1)
    fall = numpy.clip((phase - 1.25e-9) / 50e-12, 0, 1)
    return 1.8 * (rise - fall)


def waveforms(error_at_end=1e-3, error_elsewhere=5e-3, stop=buffer_settling.STOP):
    """Unloaded outputs carrying the tone, and held samples off by a known amount at each track end and more elsewhere."""
    time = numpy.arange(0, stop + STEP / 2, STEP)
    tone = 0.075 * numpy.sin(2 * numpy.pi * TONE * time)
    free_p, free_n = 0.48 + tone, 0.48 - tone
    phase = numpy.mod(time, PERIOD)
    # the error peaks at the track end and is larger still in the hold phase, so a wrong instant reads wrong
    at_end = numpy.exp(-((phase - 1.25e-9) / 100e-12) ** 2)
    in_hold = (phase > 1.5e-9) & (phase < 2.4e-9)
    error = error_at_end * numpy.cos(2 * numpy.pi * TONE * (time - 1.25e-9)) * at_end + error_elsewhere * in_hold
    return time, free_p + error / 2, free_n - error / 2, free_p, free_n, clock(time)


def write_run(folder, stop=buffer_settling.STOP, **arguments):
    columns = waveforms(stop=stop, **arguments)
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    header = "time v(sample_p) v(sample_n) v(free_p) v(free_n) v(clock)"
    (folder / "settling.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def test_track_ends_fall_once_a_period_at_the_end_of_tracking():
    time = numpy.arange(0, 20e-9, STEP)
    ends = buffer_settling.track_ends(time, clock(time), 5e-9)
    assert len(ends) == 6
    assert numpy.allclose(ends - PERIOD * numpy.floor(ends / PERIOD), 1.25e-9 + 0.5e-12, atol=1e-13)


def test_the_error_is_read_at_the_track_ends():
    found = buffer_settling.settling_error(*waveforms(error_at_end=1e-3), start=buffer_settling.SETTLE)
    assert found == pytest.approx(1e-3, rel=0.01)


def test_twice_the_error_reads_twice():
    found = buffer_settling.settling_error(*waveforms(error_at_end=2e-3), start=buffer_settling.SETTLE)
    assert found == pytest.approx(2e-3, rel=0.01)


def test_a_swapped_side_reads_the_whole_signal():
    time, sample_p, sample_n, free_p, free_n, edges = waveforms(error_at_end=1e-3)
    found = buffer_settling.settling_error(time, sample_n, sample_p, free_p, free_n, edges, buffer_settling.SETTLE)
    assert found > 0.1


def test_the_figure_is_in_millivolts(tmp_path):
    write_run(tmp_path, error_at_end=0.4e-3)
    assert buffer_settling.figures(tmp_path)["settling_error_mv"] == pytest.approx(0.4, rel=0.01)


def test_a_cut_run_fails(tmp_path):
    write_run(tmp_path, stop=150e-9)
    with pytest.raises(OutputError, match="ends at"):
        buffer_settling.figures(tmp_path)


def test_too_few_track_ends_fail():
    time, *signals = waveforms()
    with pytest.raises(MeasureError, match="track ends"):
        buffer_settling.settling_error(time, *signals, start=190e-9)


def test_a_clock_that_never_moves_fails():
    time, sample_p, sample_n, free_p, free_n, _ = waveforms()
    with pytest.raises(MeasureError, match="never moves"):
        buffer_settling.settling_error(time, sample_p, sample_n, free_p, free_n, 0 * time + 1.8, buffer_settling.SETTLE)
