import math
from pathlib import Path

import numpy
import pytest

from fleet_biquad import design
from fleet_biquad.model import MULTIPLES

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def char():
    return design.read_characterisation(CASES / "char_example.csv")


@pytest.fixture(scope="module")
def result(char):
    return design.design(char)


def test_gain_is_the_closed_form(char, result):
    _, report = result
    circuit = report["circuit"]
    gm = {name: count * char["gm"] for name, count in MULTIPLES.items()}
    loss = {node: circuit.nodes[node].conductance for node in (1, 2, 3)}
    biquad = gm["gm01"] * gm["gm12"] / ((gm["gm11"] + loss[1]) * (gm["gm22"] + loss[2]) + gm["gm12"] * gm["gm21"])
    first = gm["gm03"] / (gm["gm33"] + loss[3])
    assert circuit.dc_gain() == pytest.approx(biquad * first * char["buffer_gain"], rel=1e-6)
    assert biquad * first < 8 / 7


def test_design_code_sits_on_the_cutoff(result):
    _, report = result
    cutoffs = design.predicted_cutoffs(report["circuit"])
    assert cutoffs[design.DESIGN_CODE] == pytest.approx(design.CUTOFF, rel=0.01)
    assert all(numpy.diff(cutoffs) < 0)
    assert cutoffs[0] / design.CUTOFF > 1.30 and cutoffs[7] / design.CUTOFF < 0.76


def test_losses_leave_enough_q(result):
    _, report = result
    assert report["best_q"] > design.LEAST_REACHABLE_Q


def test_node_1_carries_eight_outputs():
    outputs, inputs = design.node_counts()
    assert outputs == {1: 8, 2: 3, 3: 2}
    assert inputs == {1: 3, 2: 5, 3: 1}


def test_missing_table_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no characterisation"):
        design.read_characterisation(tmp_path / "tt.csv")


def test_table_without_a_row_fails(tmp_path):
    lines = (CASES / "char_example.csv").read_text().splitlines()
    (tmp_path / "tt.csv").write_text("\n".join(line for line in lines if not line.startswith("tau2")) + "\n")
    with pytest.raises(design.DesignError, match="tau2"):
        design.read_characterisation(tmp_path / "tt.csv")


def test_garbled_table_fails(tmp_path):
    text = (CASES / "char_example.csv").read_text().replace("3.2e-4", "3.2e-4x")
    (tmp_path / "tt.csv").write_text(text)
    with pytest.raises(design.DesignError, match="no number"):
        design.read_characterisation(tmp_path / "tt.csv")


def test_square_capacitor_inverts_the_model(char):
    side = design.square_capacitor(0.8e-12, char)
    assert design.mim(side, char) == pytest.approx(0.8e-12, rel=2e-3)
    assert math.isclose(side, round(side / design.GRID) * design.GRID)


def extreme(char, gm, area):
    """A corner's table as the typical one with its Gm and MIM area scaled."""
    return char | {"gm": char["gm"] * gm, "mim_area": char["mim_area"] * area}


def test_trim_range_is_centred_on_the_corner_spread(char):
    _, report = design.centred(char, extreme(char, 0.8, 1.05), extreme(char, 1.3, 0.95))
    margins = design.trim_margins(report["cutoffs"], report["spread"])
    assert math.sqrt(margins["slow_end"] * margins["fast_end"]) == pytest.approx(design.CUTOFF, rel=1e-3)
    assert margins["slow_end"] / design.CUTOFF == pytest.approx(math.sqrt(margins["range"] / margins["spread"]), rel=1e-3)


def test_the_spread_follows_the_extreme_tables(char):
    sizes, _ = design.design(char)
    _, narrow = design.corner_spread(sizes, char, extreme(char, 0.9, 1.0), extreme(char, 1.1, 1.0))
    _, wide = design.corner_spread(sizes, char, extreme(char, 0.8, 1.05), extreme(char, 1.3, 0.95))
    assert wide["slow"] < narrow["slow"] < 1 < narrow["fast"] < wide["fast"]
    assert narrow["slow"] == pytest.approx(0.9, rel=0.03)


def test_the_typical_table_at_its_own_corner_is_the_design(char, result):
    sizes, report = result
    own = design.predicted_cutoffs(design.at_corner(char, sizes))
    # the design's own circuit keeps each switch's width before it is rounded to the grid
    assert own == pytest.approx(design.predicted_cutoffs(report["circuit"]), rel=1e-5)


def test_a_missing_extreme_table_names_its_corner(tmp_path):
    (tmp_path / "tt.csv").write_text((CASES / "char_example.csv").read_text())
    assert design.main([str(tmp_path / "tt.csv"), "--output", str(tmp_path / "filter.spice")]) == 1
    assert not (tmp_path / "filter.spice").exists()


def test_no_hand_copied_spread_remains():
    assert not hasattr(design, "SPREAD_SLOW") and not hasattr(design, "SPREAD_FAST")


def test_half_step_is_the_largest_step_either_way_round():
    rising = [8.0, 7.0, 6.0, 5.0, 4.0, 3.0, 2.0, 1.6]
    falling = [8.0, 4.0, 3.5, 3.0, 2.5, 2.0, 1.5, 1.0]
    spread = {"slow": 0.8, "fast": 1.3}
    assert design.trim_margins(rising, spread)["half_step"] == pytest.approx(math.sqrt(1.5) - 1)
    assert design.trim_margins(falling, spread)["half_step"] == pytest.approx(math.sqrt(2) - 1)
    assert design.trim_margins(falling, spread)["range"] == pytest.approx(8)
    assert design.trim_margins(falling, spread)["spread"] == pytest.approx(1.625)


def test_the_fit_of_a_core_without_wiring_is_near_the_design(char, result):
    sizes, report = result
    found = design.corner_cutoffs(char, sizes, ({}, {}, {}))
    assert found == pytest.approx(design.predicted_cutoffs(report["circuit"]), rel=0.03)


def test_the_drawn_trim_wiring_narrows_the_range(char, result):
    sizes, _ = result
    bare = design.corner_cutoffs(char, sizes, ({}, {}, {}))
    wired = design.corner_cutoffs(char, sizes, ({}, {}, {node: (20e-15, 20e-15, 20e-15) for node in (1, 2)}))
    assert wired[0] / wired[7] < bare[0] / bare[7]
