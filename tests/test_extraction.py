from pathlib import Path

import pytest

from fleet_biquad import extraction
from fleet_biquad.extraction import ExtractionError

CASES = Path(__file__).parent / "cases"


def test_node_capacitance_of_a_known_netlist():
    found = extraction.wiring(CASES / "extracted_core.spice")
    # node 1: 10 fF across, 8 + 12 + 4 + 4 fF to other nets, and 20 fF beside its own trim capacitor that do not count
    # node 2: 2 fF across, 6 + 2 + 4 fF to other nets
    assert found[1] == pytest.approx(17e-15, rel=1e-9)
    assert found[2] == pytest.approx(5e-15, rel=1e-9)


def test_the_trim_capacitor_side_counts_without_its_array():
    elements = extraction.capacitors(CASES / "extracted_core.spice")
    assert extraction.floating_equivalent(elements, "n1p", "n1n") == pytest.approx(22e-15, rel=1e-9)


def test_sides_in_either_order_give_the_same_node():
    elements = extraction.capacitors(CASES / "extracted_core.spice")
    assert extraction.floating_equivalent(elements, "n1n", "n1p") == extraction.floating_equivalent(elements, "n1p", "n1n")


@pytest.mark.parametrize("word, farads", [("8.5e-15", 8.5e-15), ("10f", 10e-15), ("1.5p", 1.5e-12), ("2fF", 2e-15)])
def test_values_with_and_without_a_scale(word, farads):
    assert extraction.value(word) == pytest.approx(farads)


def test_a_node_that_is_not_there_fails():
    with pytest.raises(ExtractionError, match="n3p"):
        extraction.wiring(CASES / "extracted_core.spice", {3: ("n3p", "n3n")})


def test_a_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "plain.spice"
    path.write_text(".subckt core n1p n1n\nX0 n1p n1n sky130_fd_pr__cap_mim_m3_1 l=20 w=20\n.ends\n")
    with pytest.raises(ExtractionError, match="no capacitor"):
        extraction.wiring(path)


def test_a_garbled_value_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt core n1p n1n\nC0 n1p n1n ten\n.ends\n")
    with pytest.raises(ExtractionError, match="ten"):
        extraction.wiring(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no such file"):
        extraction.wiring(tmp_path / "absent.spice")
