import numpy
import pytest

from fleet_biquad.ngspice import OutputError, read_figures, read_table


def test_ac_table_is_complex(ladder_run):
    table = read_table(ladder_run / "ac.txt", scale_end=1e10)
    assert set(table) == {"frequency", "v(out)"}
    assert numpy.iscomplexobj(table["v(out)"])
    assert abs(table["v(out)"][0]) == pytest.approx(1, abs=1e-3)


def test_transient_table_is_real(ladder_run):
    table = read_table(ladder_run / "tran.txt", scale_end=20e-9)
    assert not numpy.iscomplexobj(table["v(in)"])
    assert table["v(in)"].max() == pytest.approx(1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OutputError, match="no such file"):
        read_table(tmp_path / "absent.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(OutputError, match="empty"):
        read_table(tmp_path / "empty.txt")


def test_cut_off_line_fails(ladder_run, tmp_path):
    lines = (ladder_run / "ac.txt").read_text().splitlines(keepends=True)
    middle = len(lines) // 2
    (tmp_path / "cut.txt").write_text("".join(lines[:middle]) + lines[middle][:30])
    with pytest.raises(OutputError, match="cut off"):
        read_table(tmp_path / "cut.txt")


def test_whole_lines_short_of_the_end_fail(ladder_run, tmp_path):
    lines = (ladder_run / "ac.txt").read_text().splitlines(keepends=True)
    (tmp_path / "short.txt").write_text("".join(lines[:-5]))
    with pytest.raises(OutputError, match="not at"):
        read_table(tmp_path / "short.txt", scale_end=1e10)


def test_garbled_value_fails(ladder_run, tmp_path):
    text = (ladder_run / "tran.txt").read_text().replace("e-08", "e-0x", 1)
    (tmp_path / "garbled.txt").write_text(text)
    with pytest.raises(OutputError, match="not numeric"):
        read_table(tmp_path / "garbled.txt")


def test_missing_column_fails(ladder_run, tmp_path):
    lines = (ladder_run / "tran.txt").read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    (tmp_path / "column.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(OutputError, match="columns"):
        read_table(tmp_path / "column.txt")


def test_no_header_fails(ladder_run, tmp_path):
    lines = (ladder_run / "tran.txt").read_text().splitlines(keepends=True)
    (tmp_path / "headless.txt").write_text("".join(lines[1:]))
    with pytest.raises(OutputError, match="header"):
        read_table(tmp_path / "headless.txt")


def test_figures_keep_the_last_value():
    text = "gm = 3.2e-04\nnoise\nphase_margin_deg = 61.5\nphase_margin_deg = 58.0\nbad = failed\n"
    assert read_figures(text) == {"gm": 3.2e-4, "phase_margin_deg": 58.0}
