from pathlib import Path

import pytest

from fleet_biquad import layout
from fleet_biquad.layout import NetlistError

CASES = Path(__file__).parent / "cases"


def test_sizes_and_nets_come_through_the_hierarchy():
    parameters, cells = layout.read([CASES / "drawn_cell.spice"])
    devices = {device["name"]: device for device in layout.flatten(cells, "top", parameters)}
    assert devices["xleaf/xc"]["w"] == 7.5 and devices["xleaf/xc"]["model"] == "cap_mim_m3_1"
    assert devices["xleaf/xc"]["nets"] == ["p", "xleaf/a"]
    assert devices["xleaf/xs"]["w"] == 15.0 and devices["xleaf/xs"]["nets"] == ["xleaf/a", "n", "vss", "vss"]
    assert devices["xr"]["l"] == 25.0 and devices["xr"]["group"] == "xr"
    assert devices["xleaf/xs"]["group"] == "xleaf"


def test_an_ideal_element_fails(tmp_path):
    path = tmp_path / "ideal.spice"
    path.write_text(".subckt top p n\ncwire p n 1f\n.ends\n")
    parameters, cells = layout.read([path])
    with pytest.raises(NetlistError, match="ideal"):
        layout.flatten(cells, "top", parameters)


def test_an_unknown_subcircuit_fails(tmp_path):
    path = tmp_path / "unknown.spice"
    path.write_text(".subckt top p n\nx1 p n absent\n.ends\n")
    parameters, cells = layout.read([path])
    with pytest.raises(NetlistError, match="absent"):
        layout.flatten(cells, "top", parameters)


ROOT = Path(__file__).parent.parent
CORE = [ROOT / name for name in ("design/filter.spice", "circuit/ota.spice", "circuit/cmfb.spice", "circuit/trim.spice", "circuit/biquad.spice")]


@pytest.fixture(scope="module")
def core():
    parameters, cells = layout.read(CORE)
    devices = layout.flatten(cells, "biquad", parameters)
    tiers, mirror = layout.plan(devices)
    return devices, tiers, mirror


def drawn(tiers):
    for tier in tiers:
        for name, lower, upper in tier["groups"]:
            yield from ((name, device) for device in lower + upper)


def test_every_pair_swaps_sides(core):
    _, _, mirror = core
    for p, n in (("inp", "inn"), ("n1p", "n1n"), ("n2p", "n2n"), ("xtrim1/a2", "xtrim1/b2")):
        assert mirror[p] == n and mirror[n] == p
    assert "vbp" not in mirror and "vcmfb1" not in mirror


def test_a_unit_and_its_mirror_unit_exchange_their_inner_nets(core):
    _, _, mirror = core
    assert mirror["xgm01_1/sp"] == "xgm01_2/sn"
    assert mirror["xgm11_1/sp"] == "xgm11_1/sn"


def test_a_paired_unit_is_interdigitated(core):
    _, tiers, _ = core
    lower = next(lower for tier in tiers for name, lower, _ in tier["groups"] if name == "xgm12_1")
    order = [device["name"].split("/")[-1] for device in lower if not device["name"].startswith("dummy/")]
    assert order == ["xt1", "xt2", "xm1", "xm2", "xrdeg", "xm2", "xm1", "xt2", "xt1"]
    assert all(device["w"] == 10 for device in lower if device["name"].endswith("xm1"))


def test_a_lone_unit_is_drawn_as_halves(core):
    devices, tiers, _ = core
    pair = next(device for name, device in drawn(tiers) if device["name"] == "xgm22_1/xm1")
    assert pair["w"] == 10 and pair["nf"] == 2
    resistor = next(device for name, device in drawn(tiers) if device["name"] == "xgm22_1/xrdeg")
    assert resistor.get("single") and resistor["l"] == 3.26


def test_the_blocks_sit_in_the_two_middle_tiers_at_the_axis(core):
    _, tiers, _ = core
    firsts = [tier["groups"][0][0] for tier in tiers]
    assert firsts[:2] == ["block1", "block2"]


def test_a_device_left_out_of_the_plan_fails(core):
    devices, tiers, mirror = core
    name, lower, upper = tiers[1]["groups"][0]
    short = [dict(tier, groups=list(tier["groups"])) for tier in tiers]
    short[1]["groups"][0] = (name, [d for d in lower if not d["name"].endswith("xs1a")], upper)
    with pytest.raises(layout.PlanError, match="xtrim2/a1"):
        layout.check(devices, short, mirror)


def test_a_device_on_the_wrong_nets_fails(core):
    # an antiparallel pair drawn the other way round is the same circuit, so the test moves a trim capacitor
    devices, tiers, mirror = core
    name, lower, upper = tiers[0]["groups"][0]
    unit = next(d for d in upper if d["name"] == "xtrim1/xc0p")
    wrong = [dict(tier, groups=list(tier["groups"])) for tier in tiers]
    wrong[0]["groups"][0] = (name, lower, [dict(d, nets=["n1p", "xtrim1/a1"]) if d is unit else d for d in upper])
    with pytest.raises(layout.PlanError, match="cap_mim_m3_1"):
        layout.check(devices, wrong, mirror)


def test_trim_bit_one_stands_in_one_column(core):
    _, tiers, _ = core
    for node, tier in ((1, tiers[0]), (2, tiers[1])):
        name, lower, upper = tier["groups"][0]
        aligned = [device for device in lower if device.get("align")]
        assert [(device["name"], device["align"]) for device in aligned] == [(f"xtrim{node}/xc1n2", f"xtrim{node}/xc1p1")]
        assert any(device["name"] == f"xtrim{node}/xc1p1" for device in upper)
