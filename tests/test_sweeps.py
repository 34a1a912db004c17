import csv
import re
import tomllib
from pathlib import Path

import numpy
import pytest

from fleet_biquad import design, fit, sweeps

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


def placeholder_tree(root, files):
    """One file for each name or pattern of a record, so that its digest can be taken outside the tree."""
    for pattern in files:
        path = root / pattern.replace("*", "placeholder")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"{pattern}\n")


@pytest.mark.parametrize("name", sorted(RUNS))
def test_a_changed_core_netlist_changes_the_digest(name, tmp_path, monkeypatch):
    placeholder_tree(tmp_path, RUNS[name].files)
    monkeypatch.setattr(sweeps, "ROOT", tmp_path)
    before = sweeps.digest(RUNS[name].files)
    (tmp_path / sweeps.CORE).write_text(".subckt biquad inp inn\nc1 inp inn 10f\n.ends biquad\n")
    assert sweeps.digest(RUNS[name].files)[0] != before[0]


@pytest.mark.parametrize("name, corners", [("cutoff_monte_carlo", ["tt", *sweeps.PROCESS_CORNERS]),
                                           ("cutoff_temperature_ends", sweeps.END_CORNERS)])
def test_each_characterisation_read_is_in_the_digest(name, corners, tmp_path, monkeypatch):
    placeholder_tree(tmp_path, RUNS[name].files)
    monkeypatch.setattr(sweeps, "ROOT", tmp_path)
    for corner in corners:
        before = sweeps.digest(RUNS[name].files)[0]
        (tmp_path / "build" / "char" / f"{corner}.csv").write_text("name,value,unit\ngm,1,S\n")
        assert sweeps.digest(RUNS[name].files)[0] != before, corner


def test_a_characterisation_unlike_its_run_is_stale(tmp_path, monkeypatch):
    table = (Path(__file__).parent / "cases" / "char_example.csv").read_text()
    (tmp_path / "build" / "char").mkdir(parents=True)
    (tmp_path / "build" / "char" / "tt.csv").write_text(table)
    log = tmp_path / "build" / "sweeps" / "unit_corners" / "spec" / "char" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    figures = [line.split(",")[:2] for line in table.splitlines()[1:]]
    log.write_text("".join(f"{name} = {value}\n" for name, value in figures))
    monkeypatch.setattr(sweeps, "ROOT", tmp_path)
    assert sweeps.char_table("tt", "unit_corners")["gm"] == pytest.approx(float(dict(figures)["gm"]))
    log.write_text("".join(f"{name} = {float(value) * (1.01 if name == 'gm' else 1)}\n" for name, value in figures))
    with pytest.raises(sweeps.SweepError, match="differs from its run .* in gm"):
        sweeps.char_table("tt", "unit_corners")


def test_the_ends_are_the_locked_corners_at_each_temperature_end():
    root = Path(__file__).parents[1]
    locked = {corner["name"]: corner for corner in tomllib.loads((root / "signoff" / "filter.limits.toml").read_text())["corner"]}
    own = {corner["name"]: corner for corner in tomllib.loads((root / "runs" / "sweeps.toml").read_text())["corner"]}
    assert sorted((corner, temperature) for corner, temperature, _ in sweeps.ENDS) == \
        sorted((corner, temperature) for corner in sweeps.CORNERS for temperature in (-40, 85))
    for corner, temperature, name in sweeps.ENDS:
        end = (locked | own)[name]
        assert end["temp"] == temperature
        for key in ("process", "vdd", "res", "cap"):
            assert end.get(key) == locked[corner].get(key), (name, key)


def test_chi_squared_interval_of_20_samples():
    low, high = sweeps.chi_squared_interval(1.433, 20)
    assert low == pytest.approx(1.0898, abs=1e-3)
    assert high == pytest.approx(2.0930, abs=1e-3)


def test_the_bias_share_is_told_from_the_units_own():
    random = numpy.random.default_rng(3)
    common = random.normal(0, 0.02, (4000, 1, 1)) * [1.0, 0.5, 0.0]
    own = random.normal(0, 0.01, (4000, sweeps.BIAS_UNITS, 3)) * [1.0, 1.0, 0.0]
    shared, within = sweeps.split_covariance(common + own)
    assert numpy.sqrt(numpy.diag(shared)) == pytest.approx([0.02, 0.01, 0.0], abs=1e-3)
    assert numpy.sqrt(numpy.diag(within)) == pytest.approx([0.01, 0.01, 0.0], abs=2e-4)


@pytest.fixture(scope="module")
def model_inputs():
    char = design.read_characterisation(Path(__file__).parent / "cases" / "char_example.csv")
    return char, fit.read_sizes(), ({}, {}, {})


def mismatch_of(unit=(0.0, 0.0, 0.0), bias=(0.0, 0.0, 0.0)):
    return sweeps.Mismatch(numpy.diag(numpy.square(unit)), numpy.diag(numpy.square(bias)), (0.0, 0.0, 0.0))


def test_a_sample_with_no_mismatch_is_the_fit(model_inputs):
    char, sizes, drawn = model_inputs
    found = sweeps.sample(char, sizes, drawn, mismatch_of(), numpy.random.default_rng(1))
    assert found == pytest.approx(fit.cutoffs(fit.fit(char, sizes, *drawn)), rel=1e-12)


@pytest.mark.parametrize("unit, bias", [((0.01, 0, 0), (0, 0, 0)), ((0, 0.02, 0), (0, 0, 0)), ((0, 0, 0.03), (0, 0, 0)),
                                        ((0, 0, 0), (0.01, 0, 0))])
def test_each_mismatch_term_moves_the_cutoff(model_inputs, unit, bias):
    char, sizes, drawn = model_inputs
    nominal = fit.cutoffs(fit.fit(char, sizes, *drawn))
    found = sweeps.sample(char, sizes, drawn, mismatch_of(unit, bias), numpy.random.default_rng(1))
    assert found != pytest.approx(nominal, rel=1e-9)


def test_terms_left_out_keep_the_random_numbers_in_step(model_inputs):
    char, sizes, drawn = model_inputs
    mismatch = mismatch_of((0.01, 0.02, 0.03), (0.01, 0.01, 0.01))
    alone = sweeps.sample(char, sizes, drawn, mismatch, numpy.random.default_rng(5), ("unit_gm",))
    every = sweeps.sample(char, sizes, drawn, mismatch, numpy.random.default_rng(5))
    only_gm = sweeps.Mismatch(numpy.diag([1e-4, 0.0, 0.0]), 0 * mismatch.bias, mismatch.mim)
    assert alone == pytest.approx(sweeps.sample(char, sizes, drawn, only_gm, numpy.random.default_rng(5)), rel=1e-12)
    assert alone != pytest.approx(every, rel=1e-9)


def test_the_bias_deck_connects_every_port_by_name(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias iref en vbn vbnc vbnb vbp vcm pd pdb sleep vdd vss\n.ends\n"
                       ".subckt ota inp inn outp outn vcmfb vbn vbp vdd vss\n.ends\n")
    deck, names = sweeps.bias_deck("header.spice", netlist)
    assert "xbias iref en vbn vbnc vbnb vbp vcm pd pdb sleep vdd vss bias" in deck
    assert f"xunit{sweeps.BIAS_UNITS} inp inn dutp{sweeps.BIAS_UNITS} dutn{sweeps.BIAS_UNITS} vcmfb{sweeps.BIAS_UNITS} vbn vbp vdd vss ota" in deck
    assert "set num_threads=1" in deck
    assert len(names) == 2 + 3 * sweeps.BIAS_UNITS


def test_the_bias_bench_outside_sign_off_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert sweeps.main(["--bias-mirror-bench"]) == 1
    assert "not set" in capsys.readouterr().err


def monte_carlo_rows():
    lines = [line for line in (RECORDS / "cutoff_monte_carlo.csv").read_text().splitlines() if not line.startswith("#")]
    return {row["quantity"]: float(row["value"]) for row in csv.DictReader(lines)}


def test_the_model_sigma_lies_inside_the_transistors_interval():
    rows = monte_carlo_rows()
    assert rows["transistor_mismatch_sigma_low"] <= rows["model_mismatch_sigma"] <= rows["transistor_mismatch_sigma_high"]
