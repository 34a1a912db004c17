import math
from pathlib import Path

import pytest

from fleet_biquad.datasheet import DatasheetError, drift, drift_table, margin, rows, table, trim_codes, values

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


def write_trim_codes(path, cold, typical, hot, codes=8):
    """A trim code record whose cutoffs fall by the same ratio from each code to the next."""
    lines = ["# command: made up for the test", "corner,temp_c," + ",".join(f"f3db_code{code}_mhz" for code in range(codes)) + ",best_code,f3db_trimmed_mhz"]
    for corner in ("tt", "ss_1v71_m40", "ff_1v89_85"):
        for temperature, start in ((-40, cold), (27, typical), (85, hot)):
            cutoffs = [start / 1.08**code for code in range(codes)]
            lines.append(f"{corner},{temperature}," + ",".join(f"{value:.6f}" for value in cutoffs) + ",3,100")
    path.write_text("\n".join(lines) + "\n")


def test_drift_at_a_fixed_code(tmp_path):
    write_trim_codes(tmp_path / "trim.csv", 140.0, 125.0, 115.0)
    per_degree, percent, span = drift(trim_codes(tmp_path / "trim.csv"), "tt", 3)
    assert per_degree == pytest.approx((115.0 - 140.0) / 1.08**3 / 125)
    assert percent == pytest.approx(100 * per_degree / (125.0 / 1.08**3))
    assert span == pytest.approx(math.log(1.08) / (math.log(140.0 / 115.0) / 125))


def test_the_last_code_takes_the_step_below_it(tmp_path):
    write_trim_codes(tmp_path / "trim.csv", 140.0, 125.0, 115.0)
    assert drift(trim_codes(tmp_path / "trim.csv"), "tt", 7)[2] == pytest.approx(drift(trim_codes(tmp_path / "trim.csv"), "tt", 6)[2])


def test_a_missing_temperature_is_an_error(tmp_path):
    write_trim_codes(tmp_path / "trim.csv", 140.0, 125.0, 115.0)
    text = "\n".join(line for line in (tmp_path / "trim.csv").read_text().splitlines() if not line.startswith("ff_1v89_85,85"))
    (tmp_path / "trim.csv").write_text(text + "\n")
    with pytest.raises(DatasheetError, match="ff_1v89_85"):
        drift(trim_codes(tmp_path / "trim.csv"), "ff_1v89_85", 3)


def test_the_drift_table_has_a_line_for_each_corner(tmp_path):
    write_trim_codes(tmp_path / "trim.csv", 140.0, 125.0, 115.0)
    text = drift_table(tmp_path / "trim.csv", 3)
    assert all(f"* - {corner}" in text for corner in ("tt", "ss_1v71_m40", "ff_1v89_85"))


def test_the_drift_table_gives_the_error_at_the_code_at_each_temperature(tmp_path):
    write_trim_codes(tmp_path / "trim.csv", 140.0, 125.0, 115.0)
    text = drift_table(tmp_path / "trim.csv", 3)
    assert "Error from 100 MHz at code 3 at -40, 27 and 85 C (%)" in text
    assert text.count("     - 11.1, -0.8, -8.7\n") == 3
