from pathlib import Path

import pytest

from fleet_biquad.datasheet import DatasheetError, margin, rows, table, values

ROOT = Path(__file__).resolve().parents[1]
ROOT_CONFIGURATION = "signoff/filter.toml"


def write_values(path, skip=()):
    lines = ["row,where,value,unit,netlist"]
    for row in rows(ROOT_CONFIGURATION):
        if row["name"] in skip:
            continue
        for corner in ("tt", "ss_1v71_m40", "ff_1v89_85"):
            if row.get("at"):
                lines += [f"{row['name']},{corner} temp={t},1.5,x,schematic" for t in (-40, 27, 85)]
            else:
                lines.append(f"{row['name']},{corner},1.5,x,schematic")
    path.write_text("\n".join(lines) + "\n")


def test_every_row_of_the_configuration_gets_a_line(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    write_values(tmp_path / "values.csv")
    text = table(ROOT_CONFIGURATION, values(tmp_path / "values.csv"), "run")
    for row in rows(ROOT_CONFIGURATION):
        assert f"* - {row['name']} (" in text
    assert "1.5, 1.5, 1.5" in text


def test_a_row_missing_from_the_run_is_an_error(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    write_values(tmp_path / "values.csv", skip={"noise"})
    with pytest.raises(DatasheetError, match="noise"):
        table(ROOT_CONFIGURATION, values(tmp_path / "values.csv"), "run")


def test_margin_is_the_distance_to_the_nearer_limit():
    assert margin({"min": 94, "max": 106}, 97.0) == 3.0
    assert margin({"max": -35}, -43.7) == pytest.approx(8.7)
    assert margin({}, 1.0) is None
