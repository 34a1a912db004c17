import re
from collections import Counter
from pathlib import Path

from fleet_biquad.model import MULTIPLES

ROOT = Path(__file__).resolve().parents[1]
CONNECTIONS = {
    ("biquad", "inp inn n1p n1n"): "gm01",
    ("biquad", "n1p n1n n1n n1p"): "gm11",
    ("biquad", "n2p n2n n1n n1p"): "gm21",
    ("biquad", "n1p n1n n2p n2n"): "gm12",
    ("biquad", "n2p n2n n2n n2p"): "gm22",
    ("first_order", "inp inn n3p n3n"): "gm03",
    ("first_order", "n3p n3n n3n n3p"): "gm33",
}


def instances(cell, model):
    text = (ROOT / "circuit" / f"{cell}.spice").read_text()
    return [line.split()[1:-1] for line in text.splitlines() if line.lower().startswith("x") and line.split()[-1] == model]


def test_unit_instances_match_the_design():
    counted = Counter()
    for cell in ("biquad", "first_order"):
        for nodes in instances(cell, "ota"):
            counted[CONNECTIONS[(cell, " ".join(nodes[:4]))]] += 1
    written = dict(re.findall(r"\bunits_(\w+)=(\d+)", (ROOT / "design" / "filter.spice").read_text()))
    assert {name: int(count) for name, count in written.items()} == MULTIPLES
    assert dict(counted) == MULTIPLES


def test_no_multiplier_on_own_subcircuits():
    own = {path.stem for path in (ROOT / "circuit").glob("*.spice")}
    for path in (ROOT / "circuit").glob("*.spice"):
        for line in path.read_text().splitlines():
            words = line.lower().split()
            if not words or not words[0].startswith("x"):
                continue
            model = [word for word in words if "=" not in word][-1]
            if model in own:
                assert not any(word.startswith("m=") for word in words), f"{path.name}: {line}"


def test_every_transistor_has_junction_areas():
    for path in (ROOT / "circuit").glob("*.spice"):
        for line in path.read_text().splitlines():
            if re.search(r"sky130_fd_pr__[np]fet", line):
                for key in ("ad=", "as=", "pd=", "ps="):
                    assert key in line, f"{path.name}: {line}"
