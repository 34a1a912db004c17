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
