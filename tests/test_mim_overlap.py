import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

from fleet_biquad.extraction import ExtractionError, capacitors
from fleet_biquad.mim_overlap import MAGIC_RC, MIM, lone_couplings, mims, remove

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

NETLIST = f"""* made-up core
.subckt core a b c vss
X0 a b {MIM} w=10 l=10
X1 b a {MIM} w=10 l=10
X2 c vss {MIM} w=4 l=4
X3 vss vss {MIM} w=7 l=7
C0 a b 25f
C1 a vss 4f
C2 b vss 4.1f
C3 c vss 2f
C4 a c 0.5f
.ends core
"""


def test_each_mim_takes_its_own_coupling_off_its_two_nets():
    text, removed = remove(NETLIST, {(10.0, 10.0): 9e-15, (4.0, 4.0): 1.5e-15})
    before = {frozenset(pair[:2]): pair[2] for pair in capacitors_of(NETLIST)}
    after = {frozenset(pair[:2]): pair[2] for pair in capacitors_of(text)}
    assert after[frozenset("ab")] == pytest.approx(7e-15)
    assert after[frozenset(("c", "vss"))] == pytest.approx(0.5e-15)
    for pair in before.keys() - {frozenset("ab"), frozenset(("c", "vss"))}:
        assert after[pair] == before[pair]
    assert sum(removed.values()) == pytest.approx(19.5e-15)
    assert len(mims(text)) == 4


def test_less_than_the_mims_own_coupling_is_an_error():
    with pytest.raises(ExtractionError, match="less than"):
        remove(NETLIST, {(10.0, 10.0): 13e-15, (4.0, 4.0): 1.5e-15})


def test_a_mim_whose_plates_have_no_capacitance_is_an_error():
    with pytest.raises(ExtractionError, match="no capacitance"):
        remove(NETLIST.replace("C3 c vss 2f\n", ""), {(10.0, 10.0): 9e-15, (4.0, 4.0): 1.5e-15})


def capacitors_of(text):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "netlist.spice"
        path.write_text(text)
        return capacitors(path)


def between(elements, a, b):
    return sum(farads for one, two, farads in elements if {one, two} == {a, b})


def test_a_lone_mim_loses_its_plate_coupling_and_nothing_else(tmp_path, monkeypatch):
    for tool in ("magic", "signoff"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    (tmp_path / "layout").symlink_to(ROOT / "layout")
    monkeypatch.chdir(tmp_path)
    size = (20.24, 20.24)
    lone = lone_couplings({size})[size]
    # the 20.24 um MIM of the kit's generator, as Magic's rules give it
    assert lone == pytest.approx(36.68e-15, rel=0.01)

    drawn = subprocess.run(
        f"magic -dnull -noconsole -rcfile {MAGIC_RC} {CASES / 'wired_mim.tcl'} < /dev/null",
        shell=True, capture_output=True, text=True,
    )
    assert "wired: wired_mim" in drawn.stdout, drawn.stdout[-2000:]
    Path("build/mim/wired.spice").write_text(f".subckt wired_mim top bottom\nxc top bottom {MIM} w=20.24 l=20.24\n.ends\n")
    Path("build/mim/wired.toml").write_text(
        'kind = "analog"\nkit = "sky130"\n[library]\ncells = ["wired_mim"]\n'
        'layout = "build/mim/{cell}.gds"\nschematic = "build/mim/wired.spice"\n'
    )
    extract = subprocess.run(["signoff", "extract", "build/mim/wired.toml", "wired_mim"], capture_output=True, text=True)
    assert extract.returncode == 0, extract.stdout + extract.stderr

    for name, wire in (("mim_20p24_20p24", False), ("wired_mim", True)):
        text = Path(f"build/extracted/{name}.spice").read_text()
        result, removed = remove(text, {size: lone})
        before, after = capacitors_of(text), capacitors_of(result)
        assert sum(removed.values()) == pytest.approx(lone)
        assert between(after, "top", "bottom") == pytest.approx(between(before, "top", "bottom") - lone)
        if wire:
            # the plain metal over metal beside the MIM stays
            assert between(after, "top", "bottom") > 3e-15
        else:
            assert between(after, "top", "bottom") == pytest.approx(0, abs=1e-20)
        others = sorted(element for element in before if {element[0], element[1]} != {"top", "bottom"})
        assert others == sorted(element for element in after if {element[0], element[1]} != {"top", "bottom"})
