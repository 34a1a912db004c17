from pathlib import Path

import pytest

from fleet_biquad.benches.core_cmfb import BenchError, open_loops

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def opened():
    return open_loops((CASES / "extracted_loops.spice").read_text())


def test_the_open_core_brings_out_both_sides_of_each_break(opened):
    text, _ = opened
    assert text.splitlines()[0] == ".subckt biquad_open n1p n1n n2p n2n vdd vss vcmfb1 load1 vcmfb2 load2"


def test_only_the_controlled_loads_move(opened):
    text, moved = opened
    lines = {line.split()[0]: line.split() for line in text.splitlines()[1:]}
    assert moved == {1: 2, 2: 2}
    assert lines["X0"][2] == "load1" and lines["X1"][2] == "load1"
    assert lines["X3"][2] == "load2" and lines["X4"][2] == "load2"
    # the CMFB's own diode and the fixed load keep their gates
    assert lines["X2"][1:3] == ["vcmfb1", "vcmfb1"]
    assert lines["X5"][2] == "vbp"
    assert "C0 vcmfb1 vss 1f" in text


def test_a_hierarchical_core_fails():
    text = ".subckt biquad n1p n1n vdd vss\nxgm11_1 n1p n1n n1n n1p vcmfb1 vbn vbp vdd vss ota\n.ends\n"
    with pytest.raises(BenchError, match="flat"):
        open_loops(text, nodes=(1,))


def test_a_node_without_loads_fails():
    text = ".subckt biquad n1p n1n vdd vss\nX0 n1p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1\n.ends\n"
    with pytest.raises(BenchError, match="vcmfb1"):
        open_loops(text, nodes=(1,))


def test_a_netlist_without_the_core_fails():
    with pytest.raises(BenchError, match="no subcircuit"):
        open_loops(".subckt other a b\n.ends\n")
