"""Schematic run of a bench"""

import shutil
from pathlib import Path

import pytest

from dual_latch import schematic

CASES = Path(__file__).parent / "cases"
RUN = CASES / "sheet_run"
SCHEMATIC = CASES / "sheet_schematic"
SPECIFICATION = (RUN / "limits.toml", RUN / "config.toml")
BENCH = "tog_div2s_x1"


def test_rows_without_corners_expect_every_corner():
    rows = [{"name": "a_tt", "figure": f"{BENCH}.fmax_ghz", "corners": ["tt"]},
            {"name": "a_check", "figure": f"{BENCH}.energy_check_pct"},
            {"name": "a_area", "figure": "DIV2S_X1.area_um2"},
            {"name": "b_tt", "figure": "tog_div2s_x10.fmax_ghz", "corners": ["tt"]}]
    assert schematic.expected(BENCH, rows, ["tt", "ss"]) == [("a_tt", "tt"), ("a_check", "tt"), ("a_check", "ss")]


def test_every_row_has_a_value():
    places, gaps = schematic.missing(SCHEMATIC, BENCH, SPECIFICATION)
    assert len(places) == 10 and gaps == []


def test_a_value_missing_at_one_corner(tmp_path):
    folder = tmp_path / "schematic"
    shutil.copytree(SCHEMATIC, folder)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("div2s_x1_energy_ss,ss,29.4491,fJ,schematic\n", ""))
    places, gaps = schematic.missing(folder, BENCH, SPECIFICATION)
    assert len(places) == 10 and gaps == [("div2s_x1_energy_ss", "ss")]


def test_no_row_of_the_bench():
    with pytest.raises(ValueError, match="no specification row has a figure of tog_nobench"):
        schematic.missing(SCHEMATIC, "tog_nobench", SPECIFICATION)


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root with the case's specification and schematic results."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(RUN / "limits.toml", tmp_path / "signoff" / "dual-latch.limits.toml")
    shutil.copy(RUN / "config.toml", tmp_path / "signoff" / "dual-latch.toml")
    folder = tmp_path / "build" / "signoff" / "schematic"
    shutil.copytree(SCHEMATIC, folder)
    monkeypatch.chdir(tmp_path)
    return folder


def run_main(capsys, folder="build/signoff/schematic"):
    status = schematic.main([folder, BENCH])
    captured = capsys.readouterr()
    print(captured.out + captured.err, end="")
    return status, captured


def test_main_counts_the_values(project, capsys):
    status, captured = run_main(capsys)
    assert status == 0
    assert captured.out == "schematic: 10 of 10 values of tog_div2s_x1 in build/signoff/schematic\n"


def test_main_fails_on_a_run_that_gave_no_values(project, capsys):
    (project / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    status, captured = run_main(capsys)
    assert status == 1
    assert captured.out == "schematic: 0 of 10 values of tog_div2s_x1 in build/signoff/schematic\n"
    assert len(captured.err.splitlines()) == 10
    assert "schematic: div2s_x1_fmax_tt has no value at tt" in captured.err.splitlines()


def test_main_fails_without_values(project, capsys):
    (project / "spec" / "values.csv").unlink()
    status, captured = run_main(capsys)
    assert status == 1 and captured.out == ""
    assert captured.err == "schematic: error: no build/signoff/schematic/spec/values.csv: run signoff first\n"


def test_main_fails_on_garbled_values(project, capsys):
    values = project / "spec" / "values.csv"
    values.write_text(values.read_text().replace("3.64412,GHz", "fast,GHz"))
    status, captured = run_main(capsys)
    assert status == 1 and captured.out == ""
    assert len(captured.err.splitlines()) == 1 and "garbled record" in captured.err


def test_main_fails_on_layout_values(project, capsys):
    values = project / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",schematic\n", ",layout\n"))
    status, captured = run_main(capsys)
    assert status == 1 and "from the layout netlist, not the schematic" in captured.err


def test_main_checks_each_bench_named(project, capsys):
    status = schematic.main(["build/signoff/schematic", BENCH, "period_div2s_x1"])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out.splitlines() == [
        "schematic: 10 of 10 values of tog_div2s_x1 in build/signoff/schematic",
        "schematic: 0 of 1 values of period_div2s_x1 in build/signoff/schematic"]
    assert captured.err == "schematic: div2s_x1_min_period_tt has no value at tt\n"


def test_main_fails_on_a_gap_in_the_first_bench(project, capsys):
    values = project / "spec" / "values.csv"
    values.write_text(values.read_text().replace("div2s_x1_energy_ss,ss,29.4491,fJ,schematic\n", ""))
    status = schematic.main(["build/signoff/schematic", BENCH, BENCH])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out.count("9 of 10 values") == 2


def test_main_needs_a_bench(project, capsys):
    assert schematic.main(["build/signoff/schematic"]) == 1
    assert "usage" in capsys.readouterr().err
