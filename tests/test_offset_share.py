import math

import pytest

from fleet_biquad.benches import offset_share
from fleet_biquad.ngspice import OutputError

LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PAIR = [f"m.xdut.xbiquad.xgm01_1.xm{side}.m{LVT}" for side in (1, 2)]
LOAD = f"m.xdut.xfirst.xgm33_1.xf1.m{PFET}"
KIT = f"kit {LVT} 0.005456\nkit {PFET} 0.005856\n"
DEVICES = (
    f"sensitivity {PAIR[0]} 2E-05 1E-06 -0.5\n"
    f"sensitivity {PAIR[1]} 2E-05 1E-06 0.5\n"
    f"sensitivity {LOAD} 4E-05 1E-06 1\n"
)
COMPLETE = KIT + DEVICES + (
    f"sensitivity m.xdut.xfirst.xgm33_1.xm1.m{LVT} 2E-05 1E-06 0\n"
    f"sensitivity m.xdut.xfirst.xgm33_1.xm2.m{LVT} 2E-05 1E-06 0\n"
    f"sensitivity m.xdut.xbiquad.xgm01_1.xf1.m{PFET} 4E-05 1E-06 0\n"
)
CELLS = f"""\
.subckt ota a b
xm1 a b a a {LVT} w=20 l=1 ad=1 as=1 pd=1 ps=1
xm2 b a b b {LVT} w=20 l=1 ad=1 as=1 pd=1 ps=1
xf1 a b a a {PFET} w=40 l=1 ad=1 as=1 pd=1 ps=1 $ fixed load
xrdeg a b a sky130_fd_pr__res_high_po_1p41 l=3.26
.ends
.subckt biquad a b
xgm01_1 a b ota
.ends
.subckt first_order a b
xgm33_1 a b ota
.ends
"""


@pytest.fixture
def deck(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    path = tmp_path / "deck.sp"
    path.write_text("offset test deck\n.include cells.spice\nxdut a b filter\n.subckt filter a b\nxbiquad a b biquad\nxfirst a b first_order\n.ends\n")
    return path


def run(tmp_path, deck, log):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text(log)
    return offset_share.figures(folder, deck)


def test_threshold_sigma_follows_the_kit_area_law():
    assert offset_share.threshold_sigma(LVT, 5.456e-3, 20, 1) == pytest.approx(1.2200e-3, rel=1e-4)
    # the nfet_01v8 carries its geometry factor, 1.094 at 27 by 0.5 um
    assert offset_share.threshold_sigma("sky130_fd_pr__nfet_01v8", 3.356e-3, 27, 0.5) == pytest.approx(0.9996e-3, rel=1e-3)


def test_blocks_sum_in_power(tmp_path, deck):
    with pytest.raises(OutputError, match="no sensitivity"):
        run(tmp_path, deck, KIT + DEVICES)
    found = run(tmp_path, deck, COMPLETE)
    pair, load = 0.5 * 1.2200 * math.sqrt(2), 0.92591
    assert found["input_pair_node1_mv"] == pytest.approx(pair, rel=1e-4)
    assert found["fixed_load_node3_mv"] == pytest.approx(load, rel=1e-4)
    assert found["input_pair_node3_mv"] == 0
    assert found["offset_sigma_mv"] == pytest.approx(math.hypot(pair, load), rel=1e-4)
    assert found["input_pair_node1_share_pct"] == pytest.approx(100 * pair**2 / (pair**2 + load**2), rel=1e-4)


@pytest.mark.parametrize("log", [
    "",
    KIT,
    DEVICES,
    KIT + DEVICES.replace("-0.5", "nan"),
    KIT + DEVICES.replace(" 1\n", "\n"),
    KIT.replace("0.005456", "five") + DEVICES,
    COMPLETE.replace(f"kit {PFET} 0.005856\n", ""),
    COMPLETE + "sensitivity m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8 5E-06 5E-07 0\n",
    COMPLETE + f"sensitivity {LOAD} 4E-05 1E-06 1\n",
])
def test_missing_or_garbled_log_fails(tmp_path, deck, log):
    with pytest.raises(OutputError):
        run(tmp_path, deck, log)


def test_no_log_fails(tmp_path, deck):
    with pytest.raises(OutputError, match="no such file"):
        offset_share.figures(tmp_path, deck)


def test_device_outside_every_block_fails():
    with pytest.raises(OutputError, match="no known block"):
        offset_share.block(f"m.xdut.xspare.xm1.m{LVT}")
