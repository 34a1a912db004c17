import shutil
from pathlib import Path

import pytest

from fleet_biquad import headroom
from fleet_biquad.headroom import HeadroomError

CASES = Path(__file__).parent / "cases" / "headroom"
VDD = 1.71


def test_listing_names_the_filter_devices_only():
    names = headroom.device_names((CASES / "vectors.txt").read_text())
    assert "m.xdut.xbias.xiswitch.msky130_fd_pr__nfet_01v8" in names
    assert not any("xsample" in name for name in names)
    assert len(names) == 5


def test_listing_without_devices_fails():
    with pytest.raises(HeadroomError, match="no MOS"):
        headroom.device_names("    v(outp): voltage, real, 1 long\n")


def test_roles():
    assert headroom.role("m.xdut.xbias.xiswitch.msky130_fd_pr__nfet_01v8")[2] == "switch"
    assert headroom.role("m.xdut.xbias.xdetect.msky130_fd_pr__pfet_01v8")[2] == "triode"
    assert headroom.role("m.xdut.xbiquad.xgm01_1.xt1.msky130_fd_pr__nfet_01v8") == ("ota", "xt1", "saturated")
    with pytest.raises(HeadroomError, match="no known cell"):
        headroom.role("m.xdut.xmystery.xt1.msky130_fd_pr__nfet_01v8")


def test_report_of_the_made_up_run():
    rows = headroom.headroom(CASES, VDD, headroom.QUIESCENT)
    assert headroom.flagged(rows) == []
    assert headroom.least(rows, "saturated") == pytest.approx(0.21882 - 0.15921, abs=1e-4)
    assert headroom.least(rows, "switch") == pytest.approx(1.7095 - 0.7907, abs=1e-3)
    text = headroom.format_report(rows, headroom.QUIESCENT)
    assert "xbias.xclampn" in text and "off" in text
    assert "deliberately in triode or idle" in text


def test_a_thin_margin_is_flagged_and_fails_the_report(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    path = tmp_path / "devices_1.2.txt"
    path.write_text(path.read_text().replace(
        "xmref.msky130_fd_pr__nfet_01v8[vds] = 2.1882016659e-01", "xmref.msky130_fd_pr__nfet_01v8[vds] = 1.9e-01"))
    rows = headroom.headroom(tmp_path, VDD, headroom.QUIESCENT)
    assert headroom.flagged(rows) == ["m.xdut.xbiquad.xcmfb1.xmref.msky130_fd_pr__nfet_01v8"]
    (tmp_path / headroom.REPORT).write_text(headroom.format_report(rows, headroom.QUIESCENT) + "\n")
    assert headroom.report(tmp_path) == 1


def test_a_weak_switch_is_flagged(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    path = tmp_path / "devices_1.0.txt"
    path.write_text(path.read_text().replace(
        "xiswitch.msky130_fd_pr__nfet_01v8[vgs] = 1.7094951432e+00", "xiswitch.msky130_fd_pr__nfet_01v8[vgs] = 0.92"))
    assert headroom.flagged(headroom.headroom(tmp_path, VDD, headroom.QUIESCENT)) == ["m.xdut.xbias.xiswitch.msky130_fd_pr__nfet_01v8"]


def test_clean_report_passes(tmp_path):
    (tmp_path / headroom.REPORT).write_text(headroom.format_report(headroom.headroom(CASES, VDD, headroom.QUIESCENT), headroom.QUIESCENT) + "\n")
    assert headroom.report(tmp_path) == 0


def test_missing_report_fails(tmp_path):
    with pytest.raises(HeadroomError, match="did not finish"):
        headroom.report(tmp_path)


def test_missing_quantity_fails(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    path = tmp_path / "devices_1.1.txt"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "xref.msky130_fd_pr__nfet_01v8[vdsat]" not in line))
    with pytest.raises(HeadroomError, match="no vdsat"):
        headroom.headroom(tmp_path, VDD, headroom.QUIESCENT)


def test_unparsed_line_fails(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    path = tmp_path / "devices_1.1.txt"
    path.write_text(path.read_text() + "Error: no such vector @m.xdut.xbias.xref[vds]\n")
    with pytest.raises(HeadroomError, match="unparsed"):
        headroom.headroom(tmp_path, VDD, headroom.QUIESCENT)


def test_a_device_absent_at_one_common_mode_fails(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    path = tmp_path / "devices_1.2.txt"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if ".xref." not in line) + "\n")
    with pytest.raises(HeadroomError, match="no figures at 1.2"):
        headroom.headroom(tmp_path, VDD, headroom.QUIESCENT)


def test_missing_common_mode_file_fails(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    (tmp_path / "devices_1.1.txt").unlink()
    with pytest.raises(HeadroomError, match="no such file"):
        headroom.headroom(tmp_path, VDD, headroom.QUIESCENT)


def test_probe_control_takes_every_case():
    control = headroom.probe_control(["m.xdut.xbias.xref.msky130_fd_pr__nfet_01v8"])
    for label, (level, difference) in headroom.CASES.items():
        assert f"alterparam input_cm={level}\nalterparam input_difference={difference}\nreset\nop" in control
        assert f">> devices_{label}.txt" in control
    assert {difference for _, difference in headroom.CASES.values()} == {0.0, 0.15, -0.15}
    assert {level for level, difference in headroom.CASES.values() if difference} == {1.0, 1.2}
