import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from fleet_biquad.benches.wake import (excursion_before, from_first_reach, last_fall, on_state_trim_nodes, read_raw,
                                       rising_edges, startup, trim_nodes, window_mean, windows)
from fleet_biquad.measure import MeasureError
from fleet_biquad.ngspice import OutputError, read_table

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


CASES = Path(__file__).parent / "cases" / "wake"


def table(name):
    return read_table(CASES / name, scale_end=1.05e-6)


def test_a_clean_start_up_breaks_no_window():
    result, broken = windows(table("nodes_clean.txt"), table("trims_clean.txt"), 7, 1.71)
    assert broken == []
    assert result["n1_least_v_code7"] >= 0.6
    assert result["n2_greatest_v_code7"] < 1.6
    assert result["node_least_v_code7"] == pytest.approx(0.0)
    assert result["trim_least_v_code7"] == pytest.approx(0.0)
    assert result["trim_greatest_v_code7"] == pytest.approx(0.9, abs=0.01)


def test_the_window_opens_at_the_first_reach_of_its_floor():
    time = numpy.array([0, 40e-9, 60e-9, 80e-9, 100e-9])
    assert from_first_reach(time, numpy.array([0, 0, 0.3, 0.7, 0.65]), 0.6, 50e-9) == pytest.approx((0.65, 0.7))
    with pytest.raises(MeasureError, match="never reaches"):
        from_first_reach(time, numpy.array([0, 0.9, 0.3, 0.5, 0.5]), 0.6, 50e-9)


def test_an_overshoot_past_the_ceiling_is_caught():
    _, broken = windows(table("nodes_overshoot.txt"), table("trims_clean.txt"), 7, 1.71)
    assert len(broken) == 1 and "n2 leaves" in broken[0]


def test_a_dip_below_vss_before_the_window_opens_is_a_forward_junction():
    result, broken = windows(table("nodes_dipped.txt"), table("trims_clean.txt"), 0, 1.71)
    assert result["node_least_v_code0"] == pytest.approx(-0.18)
    assert result["n3_least_v_code0"] >= 0.6
    assert len(broken) == 1 and "forward-biases a junction" in broken[0]


def test_a_negative_on_state_trim_node_is_caught():
    result, broken = windows(table("nodes_clean.txt"), table("trims_negative.txt"), 7, 1.71)
    assert result["trim_least_v_code7"] < -0.1
    assert len(broken) == 1 and "trim node" in broken[0]


def test_off_state_trim_nodes_are_not_judged():
    result, broken = windows(table("nodes_clean.txt"), table("trims_negative.txt"), 3, 1.71)
    assert broken == [] and "trim_least_v_code3" in result
    result, broken = windows(table("nodes_clean.txt"), table("trims_negative.txt"), 0, 1.71)
    assert broken == [] and "trim_least_v_code0" not in result


def test_on_state_nodes_follow_the_code():
    assert on_state_trim_nodes(0) == []
    assert len(on_state_trim_nodes(7)) == 18
    assert on_state_trim_nodes(4) == ["v(xdut.xbiquad.xtrim1.a2)", "v(xdut.xbiquad.xtrim1.b2)", "v(xdut.xbiquad.xtrim2.a2)",
                                       "v(xdut.xbiquad.xtrim2.b2)", "v(xdut.xfirst.xtrim3.a2)", "v(xdut.xfirst.xtrim3.b2)"]


@pytest.fixture(scope="module")
def raw_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "raw_file.sp", folder)
    done = subprocess.run(["ngspice", "-b", "raw_file.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    if done.returncode:
        pytest.fail(f"ngspice failed on raw_file.sp: {done.stdout[-400:]}")
    return folder / "raw_file.raw"


def test_raw_file_holds_the_saved_vectors(raw_run):
    vectors = read_raw(raw_run, scale_end=20e-9)
    assert set(vectors) == {"time", "v(in)", "v(out)"}
    assert vectors["v(in)"].max() == pytest.approx(1)


def test_raw_file_cut_short_fails(raw_run, tmp_path):
    (tmp_path / "cut.raw").write_bytes(raw_run.read_bytes()[:-100])
    with pytest.raises(OutputError, match="cut off"):
        read_raw(tmp_path / "cut.raw")
    with pytest.raises(OutputError, match="not at"):
        read_raw(raw_run, scale_end=30e-9)


def test_trim_nodes_take_either_name():
    time = numpy.linspace(0, 1, 5)
    schematic = {"time": time, **{name: time for name in on_state_trim_nodes(7)}}
    assert set(trim_nodes(schematic)) == {"time", *on_state_trim_nodes(7)}
    flat = {"time": time}
    for name in on_state_trim_nodes(7):
        flat[name.replace(".xtrim1.", ".xtrim1_").replace(".xtrim2.", ".xtrim2_")] = time
    assert set(trim_nodes(flat)) == {"time", *on_state_trim_nodes(7)}
    del flat["v(xdut.xbiquad.xtrim2_b1)"]
    with pytest.raises(OutputError, match="absent"):
        trim_nodes(flat)
    schematic["v(xdut.xbiquad.xtrim1_a0)"] = time
    with pytest.raises(OutputError, match="both names"):
        trim_nodes(schematic)


def test_startup_figures_take_the_worst_of_both_codes():
    found = {}
    for code, (low, high, trim) in {0: (0.62, 1.2, None), 7: (0.7, 1.55, -0.107)}.items():
        for node in ("n1", "n2", "n3"):
            found[f"{node}_least_v_code{code}"], found[f"{node}_greatest_v_code{code}"] = low, high
        found[f"node_least_v_code{code}"], found[f"node_greatest_v_code{code}"] = -0.02, high
        if trim is not None:
            found[f"trim_least_v_code{code}"] = trim
    result = startup(found, 1.71)
    assert result["startup_least_v"] == 0.62
    assert result["startup_greatest_v"] == 1.55
    assert result["forward_bias_v"] == pytest.approx(0.107)
