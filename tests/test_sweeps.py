import re
from pathlib import Path

import pytest

from fleet_biquad import sweeps

RECORDS = Path(__file__).parents[1] / "runs"
RUNS = {run.name: run for run in sweeps.RUNS}


def heading(path):
    lines = path.read_text().splitlines()
    found = {}
    for line in lines:
        if not line.startswith("# "):
            break
        name, _, value = line[2:].partition(": ")
        found.setdefault(name, value)
    return found


def test_every_run_has_a_record():
    assert sorted(path.stem for path in RECORDS.glob("*.csv")) == sorted(RUNS)


@pytest.mark.parametrize("name", sorted(RUNS))
def test_record_is_not_stale(name):
    path = RECORDS / f"{name}.csv"
    assert path.is_file(), f"{path} is missing; run make sweeps"
    found = heading(path)
    assert found["command"] == " && ".join(" ".join(command) for command in RUNS[name].commands)
    recorded = re.match(r"sha256 ([0-9a-f]{64}) of (\d+) files", found["digest"])
    assert recorded, f"{path}: no digest line"
    assert recorded[1] == sweeps.digest(RUNS[name].files)[0], f"{path} is stale: what it simulated has changed since; run make sweeps"


@pytest.mark.parametrize("name", sorted(RUNS))
def test_record_holds_figures(name):
    lines = [line for line in (RECORDS / f"{name}.csv").read_text().splitlines() if not line.startswith("#")]
    assert len(lines) >= 2, f"{name}: the record holds no figures"


def test_digest_follows_the_content(tmp_path, monkeypatch):
    (tmp_path / "a.spice").write_text("r1 a b 1k\n")
    monkeypatch.setattr(sweeps, "ROOT", tmp_path)
    before = sweeps.digest(["*.spice"])
    (tmp_path / "a.spice").write_text("r1 a b 2k\n")
    assert sweeps.digest(["*.spice"]) != before
    assert before[1] == 1


def test_digest_of_a_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "ROOT", tmp_path)
    with pytest.raises(sweeps.SweepError, match="no file matches"):
        sweeps.digest(["circuit/*.spice"])


@pytest.mark.parametrize("levels, values, expected", [
    ([0.1, 0.2, 0.3], [-50.0, -40.0, -30.0], 0.25),
    ([0.1, 0.2, 0.3], [-50.0, -45.0, -40.0], None),
    ([0.1, 0.2, 0.3], [-30.0, -28.0, -26.0], 0.1),
])
def test_level_at_which_hd3_reaches_the_limit(levels, values, expected):
    found = sweeps.crossing(levels, values, -35.0)
    assert found == (pytest.approx(expected) if expected is not None else None)


def test_sweep_points_are_read_from_run_names():
    runs = {"tt_tone_5000000.0": {"hd3_dbc": -50.0}, "tt_tone_20000000.0": {"hd3_dbc": -45.0}, "ff_1v89_85_tone_5000000.0": {}}
    assert list(sweeps.sweep_value(runs, "tt", "tone")) == [5e6, 20e6]


def test_process_between_the_tables():
    tables = {"tt": {"gm": 1.0, "mim_area": 2.0, "mim_perimeter": 0.1},
              "ss_1v8_27": {"gm": 0.7, "mim_area": 2.3, "mim_perimeter": 0.2},
              "ff_1v8_27": {"gm": 1.6, "mim_area": 1.7, "mim_perimeter": 0.05}}
    assert sweeps.at_process(tables, 3.0)["gm"] == pytest.approx(1.6)
    assert sweeps.at_process(tables, -1.5)["gm"] == pytest.approx(0.85)
    assert sweeps.at_process(tables, -3.0)["mim_area"] == 2.0


def test_kit_mim_spread():
    area, side, mismatch = sweeps.kit_mim_spread()
    assert area == pytest.approx(0.027)
    assert side == pytest.approx(0.024)
    assert mismatch == pytest.approx(4.7e-3)
