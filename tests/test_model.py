import math
import subprocess
from pathlib import Path

import numpy
import pytest

from fleet_biquad import design, fit
from fleet_biquad.benches import model as bench
from fleet_biquad.measure import MeasureError
from fleet_biquad.ngspice import OutputError
from fleet_biquad.model import MULTIPLES, Filter, Node, Trim, Unit

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
GM = 0.32e-3
TAU2 = 30e-12


def ideal_switches(code_capacitance=40e-15, open_bits=(3e-15, 5e-15, 9e-15)):
    trim = Trim(code_capacitance, 0.0, 2e-15, open_bits)
    nodes = {1: Node(2.6e-12, 40e-6, trim), 2: Node(0.7e-12, 15e-6, trim), 3: Node(0.5e-12, 10e-6, trim)}
    return Filter(Unit(GM, 5e-6, 0.0, 0.0, TAU2), nodes, dict(MULTIPLES), 0.97, 900e6)


def node_total(code, open_bits=(3e-15, 5e-15, 9e-15)):
    return 2e-15 + sum(2**bit * 40e-15 if code >> bit & 1 else open_bits[bit] for bit in range(3))


@pytest.mark.parametrize("code", [0, 3, 5, 7])
def test_biquad_poles_are_the_roots_of_the_two_nodes(code):
    circuit = ideal_switches()
    c1, c2 = 2.6e-12 + node_total(code), 0.7e-12 + node_total(code)
    node1 = numpy.array([c1 - GM * TAU2, GM + 40e-6])
    node2 = numpy.array([c2 - GM * TAU2, GM + 15e-6])
    loop = 2 * GM * 3 * GM * numpy.polymul([-TAU2, 1], [-TAU2, 1])
    roots = numpy.roots(numpy.polyadd(numpy.polymul(node1, node2), loop))
    natural = abs(roots[0])
    omega_0ni, q_0ni = circuit.biquad_poles(code, 2 * math.pi * 100e6)
    assert omega_0ni == pytest.approx(natural, rel=1e-9)
    assert q_0ni == pytest.approx(natural / (-2 * roots[0].real), rel=1e-9)


@pytest.mark.parametrize("code", [0, 6])
def test_first_order_pole_is_the_root_of_node_3(code):
    c3 = 0.5e-12 + node_total(code)
    root = (GM + 10e-6) / (c3 - GM * TAU2)
    assert ideal_switches().omega_cni(code, 2 * math.pi * 100e6) == pytest.approx(root, rel=1e-9)


def test_an_open_bit_leaves_only_its_own_capacitance():
    trim = Trim(40e-15, 0.0, 0.0, (3e-15, 5e-15, 9e-15))
    s = 2j * math.pi * 1e8
    assert trim.admittance(0, s).imag / s.imag == pytest.approx(17e-15)
    assert trim.admittance(7, s).imag / s.imag == pytest.approx(280e-15)
    assert trim.admittance(1, s).imag / s.imag == pytest.approx(40e-15 + 14e-15)


def test_the_switch_resistance_adds_loss_and_takes_capacitance():
    s = 2j * math.pi * 1e8
    ideal, lossy = Trim(40e-15, 0.0).admittance(4, s), Trim(40e-15, 500.0).admittance(4, s)
    assert ideal.real == 0 and lossy.real > 0
    assert lossy.imag < ideal.imag


def test_the_core_is_cut_from_the_netlist(tmp_path):
    core = fit.core_subcircuit(CASES / "core_netlist.spice", tmp_path)
    text = core.read_text()
    assert text.startswith(".subckt biquad") and text.rstrip().endswith(".ends biquad")
    assert "ota" not in text
    assert not fit.is_schematic(core)
    assert fit.is_schematic(ROOT / "circuit" / "biquad.spice")


def test_a_netlist_without_the_core_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no subcircuit biquad"):
        fit.core_subcircuit(CASES / "extracted_core.spice", tmp_path)


def test_drawn_core_of_a_known_netlist(tmp_path):
    wire, across, switch_side = fit.drawn_core(fit.core_subcircuit(CASES / "core_netlist.spice", tmp_path))
    # node 1: 10 fF across and 8 + 8 fF to vss; node 2: 2 fF across and 6 + 2 fF to vss
    assert wire == pytest.approx({1: 14e-15, 2: 4e-15})
    # 3 + 3 + 12 + 12 fF beside the trim capacitors, over seven units a side on two sides
    assert across[1] == pytest.approx(30e-15 / 14)
    assert across[2] == 0
    # bit 0: 5 and 7 fF to vss on the two sides and 1 fF between them; bit 2: 4 fF to a control line on one side
    assert switch_side[1] == pytest.approx((8e-15, 0.0, 2e-15))
    assert switch_side[2] == (0.0, 0.0, 0.0)


@pytest.fixture(scope="module")
def char():
    return design.read_characterisation(CASES / "char_example.csv")


def test_fit_adds_the_core_to_each_node(char, tmp_path):
    sizes = fit.read_sizes(ROOT / "design" / "filter.spice")
    plain = fit.fit(char, sizes, {}, {}, {})
    drawn = fit.fit(char, sizes, {1: 14e-15, 2: 4e-15}, {1: 2e-15}, {1: (8e-15, 0.0, 0.0)})
    assert drawn.nodes[1].capacitance - plain.nodes[1].capacitance == pytest.approx(14e-15)
    assert drawn.nodes[2].capacitance - plain.nodes[2].capacitance == pytest.approx(4e-15)
    assert drawn.nodes[3].capacitance == plain.nodes[3].capacitance
    assert drawn.nodes[1].trim.unit_capacitance - plain.nodes[1].trim.unit_capacitance == pytest.approx(1e-15)
    side = 2 * drawn.nodes[1].trim.unit_capacitance
    assert drawn.nodes[1].trim.off_bits[0] - plain.nodes[1].trim.off_bits[0] == pytest.approx(side * 8e-15 / (side + 8e-15) / 2)
    cutoffs = fit.cutoffs(drawn)
    assert all(numpy.diff(cutoffs) < 0)
    assert all(drawn_cutoff < plain_cutoff for drawn_cutoff, plain_cutoff in zip(cutoffs, fit.cutoffs(plain)))


def test_node_1_carries_the_units_of_the_design(char):
    sizes = fit.read_sizes(ROOT / "design" / "filter.spice")
    circuit = fit.fit(char, sizes, {}, {}, {})
    own = 2 * fit.mim(char, sizes["c1_w"], sizes["c1_l"])
    units = 8 * char["cout"] + 3 * char["cin"] + char["cmfb_csense"]
    assert circuit.nodes[1].capacitance == pytest.approx(own + units)
    assert circuit.nodes[1].conductance == pytest.approx(8 * char["gout"] + char["cmfb_gsense"])


def test_the_filter_wire_load_on_node_2():
    # 15 fF from each side of node 2 to VSS in the filter's netlist
    assert fit.filter_wiring(2) == pytest.approx(7.5e-15)


def test_sizes_without_a_parameter_fail(tmp_path):
    lines = (ROOT / "design" / "filter.spice").read_text().replace(" c2_l=", " c2_length=")
    (tmp_path / "filter.spice").write_text(lines)
    with pytest.raises(fit.FitError, match="c2_l"):
        fit.read_sizes(tmp_path / "filter.spice")


def test_a_garbled_size_fails(tmp_path):
    (tmp_path / "filter.spice").write_text(".param c1_w=2x1\n")
    with pytest.raises(fit.FitError, match="not a number"):
        fit.read_sizes(tmp_path / "filter.spice")


@pytest.mark.parametrize("predicted, measured, expected", [
    ([103e6, 95e6], [100e6, 100e6], 5.0),
    ([95e6, 103e6], [100e6, 100e6], 5.0),
    ([200e6, 100e6], [100e6, 100e6], 100.0),
    ([50e6, 100e6], [100e6, 100e6], 50.0),
])
def test_worst_error_takes_the_largest_magnitude(predicted, measured, expected):
    assert bench.worst(predicted, measured) == pytest.approx(expected)


def test_cutoffs_missing_a_code_fail():
    with pytest.raises(MeasureError, match="7 predicted"):
        bench.worst([100e6] * 7, [100e6] * 8)


def test_whole_filter_deck_includes_point_back_to_the_benches(tmp_path):
    deck = bench.resolved(ROOT / "benches" / "ac.sp", tmp_path).read_text()
    assert ".include $ROOT/benches/../circuit/filter.spice" in deck
    assert ".include $ROOT/benches/fixture.spice" in deck
    assert "alterparam code" in deck


def test_the_bench_outside_sign_off_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main() == 1
    assert "not set" in capsys.readouterr().err


def write_whole_filter_tables(folder, cutoff=100e6):
    frequency = numpy.geomspace(1e6, bench.ac.STOP, 133)
    response = 1 / (1 + 1j * frequency / cutoff)
    for code in range(8):
        rows = [f"{f:.12e} {r.real:.12e} {r.imag:.12e} 1.0 0.0" for f, r in zip(frequency, response)]
        (folder / f"ac_code_{code}").write_text("frequency output output input input\n" + "\n".join(rows) + "\n")


def test_the_transistor_cutoffs_are_read_from_the_whole_filter(tmp_path):
    write_whole_filter_tables(tmp_path)
    found = bench.ac.figures(tmp_path)
    assert [found[f"f3db_code{code}_mhz"] for code in range(8)] == pytest.approx([100.0] * 8, rel=2e-3)


def test_a_cut_whole_filter_table_fails(tmp_path):
    write_whole_filter_tables(tmp_path)
    path = tmp_path / "ac_code_5"
    path.write_text(path.read_text()[:-2000])
    with pytest.raises(OutputError):
        bench.ac.figures(tmp_path)


def test_the_model_fault_still_applies():
    done = subprocess.run(["git", "apply", "--check", "tests/faults/model_core_wiring.patch"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_a_transconductor_keeps_its_own_tau2():
    circuit = ideal_switches()
    s = 2j * math.pi * 1e8
    circuit.tau2_spread["gm12"] = 1.1
    assert circuit.transconductance("gm12", s) == pytest.approx(2 * GM * (1 - s * 1.1 * TAU2))
    assert circuit.transconductance("gm21", s) == pytest.approx(3 * GM * (1 - s * TAU2))
