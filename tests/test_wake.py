import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from fleet_biquad.benches import wake
from fleet_biquad.benches.wake import (burst, discharge_time, excursion_before, held, last_fall, read_raw, rising_edges, saved,
                                       startup, wake_time, window_mean)
from fleet_biquad.measure import MeasureError
from fleet_biquad.ngspice import OutputError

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
BURST = numpy.linspace(0, wake.STOP, 27001)


def enabled(time):
    return ((time >= wake.ENABLES[0]) & (time < wake.DISABLE)) | (time >= wake.ENABLES[1])


def node(rise=15e-9, overshoot=0.0, level=1.1):
    """Held at 0 V in power-down, a damped rise after each enable, a 150 ns discharge after en falls."""
    shape = numpy.zeros_like(BURST)
    for enable, stop in ((wake.ENABLES[0], wake.DISABLE), (wake.ENABLES[1], numpy.inf)):
        after = numpy.clip(BURST - enable - 10e-9, 0, None)
        step = level * (1 - numpy.exp(-after / rise)) + overshoot * numpy.sin(numpy.pi * numpy.clip(after / (6 * rise), 0, 1))
        shape = numpy.where((BURST >= enable) & (BURST < stop), step, shape)
    falling = (BURST >= wake.DISABLE) & (BURST < wake.DISABLE + 150e-9)
    shape[falling] = level * (1 - (BURST[falling] - wake.DISABLE) / 150e-9)
    return shape


def output(settle=40e-9, amplitude=0.15, second=None):
    """A 20 MHz differential tone whose envelope and common mode settle with the given time constants after each enable."""
    tone = numpy.sin(2 * numpy.pi * wake.TONE * BURST)
    envelope = numpy.zeros_like(BURST)
    for enable, constant in ((wake.ENABLES[0], settle), (wake.ENABLES[1], second or settle)):
        after = BURST - enable
        envelope = numpy.where((after >= 0) & enabled(BURST), 1 - numpy.exp(-numpy.clip(after, 0, None) / constant), envelope)
    common = 0.5 * envelope
    return common + amplitude / 2 * envelope * tone, common - amplitude / 2 * envelope * tone


def vectors(**changes):
    positive, negative = output(second=changes.pop("second", None))
    found = {"time": BURST, "v(outp)": positive, "v(outn)": negative}
    for sides in wake.NODES.values():
        for side in sides:
            found[side] = node()
    for name in wake.TRIM_NODES + wake.SOURCE_NODES:
        found[name] = 0.3 * enabled(BURST)
    found.update(changes)
    return found


def test_a_clean_burst_breaks_no_window():
    result, broken = burst(vectors(), "code7", 1.71)
    assert broken == []
    assert result["n1_least_v_code7_1"] >= 0.6
    assert result["n2_greatest_v_code7_2"] == pytest.approx(1.1, abs=0.01)
    assert result["node_least_v_code7"] == pytest.approx(0.0)
    assert result["trim_greatest_v_code7"] == pytest.approx(0.3)
    assert result["discharge_ns_code7"] == pytest.approx(150 * 1.0 / 1.1, abs=1)


def test_the_discharge_after_en_falls_is_outside_the_window():
    result, _ = burst(vectors(), "code7", 1.71)
    assert result["n3_least_v_code7_1"] >= 0.6
    assert held(BURST, node(), 0.6, wake.ENABLES[0], wake.DISABLE + 100e-9)[0] < 0.6


def test_an_overshoot_past_the_ceiling_is_caught_in_either_wake():
    result, broken = burst(vectors(**{"v(xdut.n2p)": node(overshoot=0.62)}), "code0", 1.71)
    assert result["n2_greatest_v_code0_1"] > 1.6 and result["n2_greatest_v_code0_2"] > 1.6
    assert len(broken) == 2 and all("n2 leaves" in reason for reason in broken)


def test_a_dip_below_vss_in_power_down_is_a_forward_junction():
    dipped = node()
    dipped[(BURST > 600e-9) & (BURST < 604e-9)] = -0.18
    result, broken = burst(vectors(**{"v(xdut.n3p)": dipped}), "code0", 1.71)
    assert result["node_least_v_code0"] == pytest.approx(-0.18)
    assert len(broken) == 1 and "a node node forward-biases" in broken[0]


@pytest.mark.parametrize("group, name", [("trim", "v(xdut.xbiquad.xtrim2.a0)"), ("source", "v(xdut.xfirst.xgm03_1.sn)")])
def test_a_negative_trim_or_source_node_is_caught_whatever_the_bit(group, name):
    negative = 0.3 * enabled(BURST) - numpy.where((BURST > 470e-9) & (BURST < 480e-9), 0.45, 0.0)
    result, broken = burst(vectors(**{name: negative}), "code0", 1.71)
    assert result[f"{group}_least_v_code0"] == pytest.approx(-0.45)
    assert len(broken) == 1 and f"a {group} node" in broken[0]


def test_the_slower_wake_sets_the_figure():
    fast, _ = burst(vectors(), "code3", 1.71)
    slow, _ = burst(vectors(second=80e-9), "code3", 1.71)
    assert slow["wake_ns_code3_1"] == pytest.approx(fast["wake_ns_code3_1"])
    assert slow["wake_ns_code3_2"] > 1.6 * fast["wake_ns_code3_2"]
    assert startup(slow, ["code3"], 1.71)["wake_ns"] == slow["wake_ns_code3_2"]


def test_wake_time_catches_a_twofold_time_constant():
    short = wake_time(BURST, *output(settle=30e-9), wake.ENABLES[0], wake.DISABLE)
    long = wake_time(BURST, *output(settle=60e-9), wake.ENABLES[0], wake.DISABLE)
    assert long == pytest.approx(2 * short, rel=0.15)


def test_the_window_opens_at_the_first_reach_of_its_floor():
    time = numpy.array([0, 40e-9, 60e-9, 80e-9, 100e-9, 120e-9])
    signal = numpy.array([0, 0, 0.3, 0.7, 0.65, 0.1])
    assert held(time, signal, 0.6, 50e-9, 110e-9) == pytest.approx((0.65, 0.7))
    with pytest.raises(MeasureError, match="never reaches"):
        held(time, numpy.array([0, 0.9, 0.3, 0.5, 0.5, 0.5]), 0.6, 50e-9, 110e-9)


def test_discharge_waits_for_the_slowest_node():
    time = numpy.linspace(0, 1, 101)
    fast, slow = numpy.where(time < 0.3, 1.0, 0.0), numpy.where(time < 0.6, 1.0, 0.0)
    assert discharge_time(time, [fast, slow], 0.2, 0.9) == pytest.approx(0.4)
    assert discharge_time(time, [slow, fast], 0.2, 0.9) == pytest.approx(0.4)
    with pytest.raises(MeasureError):
        discharge_time(time, [slow], 0.2, 0.5)


def test_startup_figures_take_the_worst_of_every_run():
    found = {}
    for label, (low, high, trim) in {"code0": (0.62, 1.2, -0.02), "code7": (0.7, 1.55, -0.107)}.items():
        for number in (1, 2):
            found[f"wake_ns_{label}_{number}"] = 200.0 + number + (label == "code7")
            for name in ("n1", "n2", "n3"):
                found[f"{name}_least_v_{label}_{number}"], found[f"{name}_greatest_v_{label}_{number}"] = low, high
        for group in ("node", "source"):
            found[f"{group}_least_v_{label}"], found[f"{group}_greatest_v_{label}"] = -0.02, high
        found[f"trim_least_v_{label}"], found[f"trim_greatest_v_{label}"] = trim, 0.5
    for labels in (["code0", "code7"], ["code7", "code0"]):
        result = startup(found, labels, 1.71)
        assert result["startup_least_v"] == 0.62
        assert result["startup_greatest_v"] == 1.55
        assert result["forward_bias_v"] == pytest.approx(0.107)
        assert result["wake_ns"] == 203.0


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


def test_saved_nodes_take_either_name():
    time = numpy.linspace(0, 1, 5)
    schematic = {"time": time, **{name: time for name in wake.TRIM_NODES}}
    assert set(saved(schematic, wake.TRIM_NODES)) == set(wake.TRIM_NODES)
    flat = {name.replace(".xtrim1.", ".xtrim1_").replace(".xtrim2.", ".xtrim2_").replace(".xtrim3.", ".xtrim3_"): time
            for name in wake.TRIM_NODES}
    assert set(saved(flat, wake.TRIM_NODES)) == set(wake.TRIM_NODES)
    assert "v(xdut.xbiquad.xgm01_1_sp)" in {re.sub(r"\.([^.()]+)\)$", r"_\1)", name) for name in wake.SOURCE_NODES}
    del flat["v(xdut.xbiquad.xtrim2_b1)"]
    with pytest.raises(OutputError, match="absent"):
        saved(flat, wake.TRIM_NODES)
    schematic["v(xdut.xbiquad.xtrim1_a0)"] = time
    with pytest.raises(OutputError, match="both names"):
        saved(schematic, wake.TRIM_NODES)


def test_the_deck_splits_into_one_run_a_code():
    from fleet_biquad.characterise import ROOT
    runs = wake.decks((ROOT / wake.DECK).read_text().split("\n", 1)[1])
    assert sorted(runs) == ["wake_code_0", "wake_code_7", "wake_design"]
    assert "alterparam code = 7" in runs["wake_code_7"] and "write wake_code_7.raw" in runs["wake_code_7"]
    assert "alterparam" not in runs["wake_design"] and "foreach code" not in runs["wake_design"]


def extracted_core(units):
    lines = [".subckt biquad inp inn n1p n1n n2p n2n vss"]
    for index in range(units):
        lines += [f"X{2 * index} source_{index}_p inp n1p vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1",
                  f"X{2 * index + 1} n1n inn source_{index}_n vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1"]
    return "\n".join([*lines, "X99 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1", ".ends"])


def test_the_extracted_core_gives_two_source_nets_a_unit():
    nets = wake.core_sources(extracted_core(wake.CORE_UNITS))
    assert len(nets) == 2 * wake.CORE_UNITS and "source_0_p" in nets and "source_0_n" in nets


def test_a_unit_short_of_its_source_nets_fails():
    with pytest.raises(OutputError, match="source nets"):
        wake.core_sources(extracted_core(wake.CORE_UNITS - 1))


def test_the_schematic_core_keeps_the_schematic_names():
    assert wake.core_sources(".subckt biquad a b\nxgm01_1 a b ota\n.ends biquad\n") is None
