from pathlib import Path

import pytest

from fleet_biquad import junctions
from fleet_biquad.junctions import JunctionError

ROOT = Path(__file__).resolve().parents[1]


def test_the_well_carries_its_expression():
    lines = junctions.expression_lines((ROOT / "circuit" / "buffer.spice").read_text())
    elements = [line.split()[0] for line in lines if not line.startswith("+")]
    assert elements.count(".func") == 2
    assert "cwell" in elements
    assert any(line.startswith("+") for line in lines)


def test_a_buffer_with_fixed_capacitances_fails():
    text = ".subckt buffer_well out vdd\ncwell out vdd 31f\n.ends buffer_well\n"
    with pytest.raises(JunctionError, match=".func"):
        junctions.expression_lines(text)


def test_a_netlist_without_the_buffer_fails():
    with pytest.raises(JunctionError, match="no buffer_well"):
        junctions.expression_lines(".subckt ota a b\n.ends ota\n")


def test_the_deck_sweeps_to_the_supply():
    deck = junctions.deck([".func depletion(v) {v}", "cwell out vdd Q='depletion(V(out,vdd))'"], 1.71, "header.spice")
    assert "alterparam reverse=0.0" in deck and "alterparam reverse=1.71" in deck
    assert "sky130_fd_pr__model__parasitic__diode_pw2dn area=74.77 perim=44.2" in deck
    assert "cdrawn out vdd 8.97f" in deck


def log(points):
    return "\n".join(f"junction {name} at {reverse} V: kit {kit} expression {expression}"
                     for name in ("well",) for reverse, kit, expression in points)


def test_errors_at_zero_and_at_the_bias():
    found = junctions.compare(log([(0.0, -7.8e-14, -7.7e-14), (1.3, -5.4e-14, -5.4e-14), (1.8, -5.0e-14, -5.2e-14)]), 1.8)
    result = junctions.figures(found, 1.3)
    assert result["well_error_zero_pct"] == pytest.approx(-1.282, abs=1e-3)
    assert result["well_error_bias_pct"] == pytest.approx(0.0)
    assert result["well_largest_error_pct"] == pytest.approx(4.0)


def test_a_short_sweep_fails():
    with pytest.raises(JunctionError, match="incomplete"):
        junctions.compare(log([(0.0, -7.8e-14, -7.7e-14), (1.3, -5.4e-14, -5.4e-14)]), 1.8)


def test_a_missing_kit_capacitance_fails():
    with pytest.raises(JunctionError, match="no capacitance"):
        junctions.compare(log([(0.0, 0.0, -7.7e-14), (1.8, -5.0e-14, -5.0e-14)]), 1.8)
