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


@pytest.mark.parametrize("net, other", [("n1p", "n1n"), ("inn", "inp"), ("xtrim2_a1", "xtrim2_b1"),
                                        ("xgm22_1_sp", "xgm22_1_sn"), ("vbp", "vbp"), ("vss", "vss")])
def test_each_net_and_its_other_side(net, other):
    assert extraction.other_side(net) == other


def test_sides_side_by_side():
    rows = {(pair, net): (one, two) for pair, net, one, two in extraction.balance(extraction.capacitors(CASES / "extracted_pairs.spice"))}
    assert rows[("n1n", "n1p"), "vss"] == pytest.approx((101.5e-15, 100e-15))
    # the other side of n2p is n2n: n1n to n2n against n1p to n2p
    assert rows[("n1n", "n1p"), "n2n"] == pytest.approx((3.5e-15, 3e-15))
    assert rows[("n1n", "n1p"), "n2p"] == pytest.approx((0.0, 0.4e-15))
    # every net Magic leaves unnamed counts as one
    assert rows[("n1n", "n1p"), "unnamed"] == pytest.approx((2.5e-15, 2e-15))
    assert rows[("n2n", "n2p"), "vdd"] == pytest.approx((0.0, 5e-15))


@pytest.mark.parametrize("one, two, apart", [(100e-15, 101.9e-15, False), (100e-15, 102.5e-15, True),
                                             (3e-15, 3.9e-15, False), (3e-15, 4.1e-15, True)])
def test_sides_agree_within_two_percent_or_one_femtofarad(one, two, apart):
    assert extraction.disagrees(one, two) is apart


def test_bottom_plates_of_each_side():
    elements = extraction.capacitors(CASES / "extracted_pairs.spice")
    assert extraction.bottom_plates(elements, "xtrim1", bits=1) == pytest.approx((12e-15, 14e-15))


UNIT = "X90 xgm11_1_sp xgm11_1_sn vss sky130_fd_pr__res_high_po_1p41 l=3.26\nC90 xgm11_1_sp vss 10f\nC91 xgm11_1_sn vss 10f\n.ends"


def test_a_netlist_whose_sides_disagree_fails(tmp_path, capsys):
    path = tmp_path / "pairs.spice"
    path.write_text((CASES / "extracted_pairs.spice").read_text().replace(".ends", UNIT))
    assert extraction.main([str(path)]) == 1
    assert "items apart" in capsys.readouterr().err


def test_a_netlist_whose_sides_agree_passes(tmp_path, capsys):
    path = tmp_path / "even.spice"
    path.write_text(".subckt core n1p n1n n2p n2n vss\nC0 n1p vss 50f\nC1 n1n vss 50.5f\nC2 n2p vss 20f\nC3 n2n vss 20f\n"
                    "C4 n1p n1n 5f\nC5 n2p n2n 1f\n" + UNIT + "\n")
    assert extraction.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "node 2 wiring 11.0 fF" in printed and "n1n/n1p: worst to vss" in printed


def test_source_nodes_of_known_units():
    path = CASES / "extracted_units.spice"
    nodes = extraction.source_nodes(extraction.capacitors(path), extraction.degeneration_ends(path))
    assert nodes["xgm11_1"] == pytest.approx((22e-15, 21.5e-15))
    # a unit that Magic leaves unnamed is shown by its two nets
    assert nodes["net_1_2_3 net_4_5_6"] == pytest.approx((22.2e-15, 21.8e-15))
    assert extraction.source_reference(nodes) == pytest.approx(21.9e-15)


def test_a_unit_whose_source_node_stands_apart_fails(tmp_path, capsys):
    path = tmp_path / "apart.spice"
    path.write_text((CASES / "extracted_units.spice").read_text().replace("C3 net_1_2_3 vss 20.2f", "C3 net_1_2_3 vss 24f"))
    assert extraction.main([str(path)]) == 1
    assert "(apart)" in capsys.readouterr().out


def test_a_netlist_without_degeneration_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt core n1p n1n\nX0 n1p n1n vss sky130_fd_pr__res_high_po_0p35 l=3\nC0 n1p n1n 1f\n.ends\n")
    with pytest.raises(ExtractionError, match="degeneration"):
        extraction.degeneration_ends(path)


def test_trim_centroids_of_known_positions():
    distances = extraction.trim_centroids(extraction.mim_positions(CASES / "trim_positions.ext"))
    assert distances == pytest.approx({0: 0.0, 1: 0.0})


def test_a_bit_whose_sides_stand_apart(tmp_path):
    # one of bit 0's a side moves 2000 units of 5 nm, which takes that side's centroid 5 um away
    path = tmp_path / "apart.ext"
    path.write_text((CASES / "trim_positions.ext").read_text().replace(
        'mim_m3_1 -1000 0 -999 1', 'mim_m3_1 1000 0 1001 1'))
    distances = extraction.trim_centroids(extraction.mim_positions(path))
    assert distances[0] == pytest.approx(5e-6) and distances[1] == 0.0


def test_positions_without_a_scale_fail(tmp_path):
    path = tmp_path / "garbled.ext"
    path.write_text("\n".join(line for line in (CASES / "trim_positions.ext").read_text().splitlines()
                              if not line.startswith("scale")) + "\n")
    with pytest.raises(ExtractionError, match="position"):
        extraction.mim_positions(path)


def test_sides_that_do_not_pair_fail(tmp_path):
    path = tmp_path / "unpaired.ext"
    path.write_text((CASES / "trim_positions.ext").read_text().replace('"b0" 0 3402744', '"b9" 0 3402744', 1))
    with pytest.raises(ExtractionError, match="bottom-plate nets"):
        extraction.trim_centroids(extraction.mim_positions(path))
