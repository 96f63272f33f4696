"""Datasheet"""

import json
import shutil
from pathlib import Path

import pytest

from dual_latch import liberty, results, sheet
from dual_latch.cli import main

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def library(tmp_path):
    data = json.loads((CASES / "char_typ.json").read_text())
    path = tmp_path / "typ.lib"
    liberty.write(path, data)
    return path, data["cells"][0]


def test_liberty_figures_match_the_written_data(library):
    path, cell = library
    figures = sheet.liberty_figures(path, "DIV2S_X1")
    clock = cell["inputs"]["CLK"]
    assert figures["min_period_ns"] == pytest.approx(clock["min_period_ns"])
    assert figures["min_pulse_high_ns"] == pytest.approx(clock["min_pulse_width_high_ns"][0])
    assert figures["min_pulse_low_ns"] == pytest.approx(clock["min_pulse_width_low_ns"][0])
    assert figures["clk_rise_capacitance_ff"] == pytest.approx(clock["rise_capacitance_pf"] * 1e3)
    arc = cell["outputs"]["Q"]["arcs"][0]
    assert figures["q_rise_ns"] == pytest.approx(arc["cell_rise_ns"][0][0])
    assert figures["q_fall_ns"] == pytest.approx(arc["cell_fall_ns"][0][0])


def test_missing_liberty_and_cell(library, tmp_path):
    path, _ = library
    with pytest.raises(sheet.SheetError, match="no Liberty"):
        sheet.liberty_figures(tmp_path / "none.lib", "DIV2S_X1")
    with pytest.raises(sheet.SheetError, match="no cell DIV2T_X1"):
        sheet.liberty_figures(path, "DIV2T_X1")


RUN = CASES / "sheet_run"
SCHEMATIC = CASES / "sheet_schematic"
LIBRARIES = Path(__file__).parents[1] / "lib"
SPECIFICATION = (RUN / "limits.toml", RUN / "config.toml")
KIT = "sg13g2_dfrbp_1 as a toggle"


def datasheet(run=RUN, schematic=SCHEMATIC):
    text = sheet.sheet("DIV2S_X1", lib_dir=LIBRARIES, run=run, specification=SPECIFICATION,
                       schematic_run=schematic)
    print(text, end="")
    return text


def table_after(text, header):
    """Rows of the markdown table whose header line starts with header."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(header))
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip("|").split(" | ")])
    return rows


def statuses(text):
    return {(row[0], row[1]): row[-1] for row in table_after(text, "| Row |")}


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


def test_rows_carry_signoff_verdicts():
    assert statuses(datasheet()) == {
        ("div2s_x1_area", "the bounding box of DIV2S_X1"): "met",
        ("div2s_x1_area_stretch", "the bounding box of DIV2S_X1"): "stretch missed",
        ("div2s_x1_fmax_tt", "tt"): "pending (DIV2S_X1 as drawn divides up to 1.82 GHz at tt and 1.04 GHz at ss)",
        ("div2s_x1_fmax_ss", "ss"): "missed",
        ("div2s_x1_energy_tt", "tt"): "pending (DIV2S_X1 as drawn takes 86.6 fJ at tt and 68.5 fJ at ss per output cycle)",
        ("div2s_x1_energy_ss", "ss"): "pending (DIV2S_X1 as drawn takes 86.6 fJ at tt and 68.5 fJ at ss per output cycle)",
        ("div2s_x1_fmax_stretch", "tt"): "stretch missed",
        ("div2s_x1_energy_stretch", "tt"): "not measured",
        ("div2s_x1_min_period_tt", "tt"): "met",
    }


def test_stretch_notes_in_each_outcome():
    notes = ["stretch row a_stretch, met: 1 GHz (at least 0.5) at tt",
             "stretch row b_stretch, missed: 1 GHz (at least 6) at tt",
             "stretch row c_stretch, not measured: there is no [[bench]] named tog_c yet",
             "c_fmax_tt: the typical corner's own limit"]
    data = {"checks": {"spec": {"items": [], "notes": notes}}}
    assert results.spec_verdicts(data) == {
        "a_stretch": ("stretch met", "1 GHz (at least 0.5) at tt"),
        "b_stretch": ("stretch missed", "1 GHz (at least 6) at tt"),
        "c_stretch": ("stretch, not measured", "there is no [[bench]] named tog_c yet"),
    }


def test_verdicts_follow_the_report_not_the_limits(tmp_path):
    run = copy_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "div2s_x1_area":
            item["status"] = "fail"
        if item["name"] == "div2s_x1_fmax_ss":
            item["status"] = "pass"
    notes = report["checks"]["spec"]["notes"]
    notes[notes.index(next(note for note in notes if "div2s_x1_fmax_stretch" in note))] = \
        "stretch row div2s_x1_fmax_stretch, met: 1.822062 GHz (at least 6) at tt"
    (run / "report.json").write_text(json.dumps(report))

    found = statuses(datasheet(run))
    assert found[("div2s_x1_area", "the bounding box of DIV2S_X1")] == "missed"
    assert found[("div2s_x1_fmax_ss", "ss")] == "met"
    assert found[("div2s_x1_fmax_stretch", "tt")] == "stretch met"
    assert found[("div2s_x1_area_stretch", "the bounding box of DIV2S_X1")] == "stretch missed"


def test_kit_flop_beside_the_cell():
    text = datasheet()
    assert table_after(text, "| Cell |") == [
        ["DIV2S_X1", "tt", "1.822 GHz", "3.644 GHz", "86.59 fJ", "36.97 fJ"],
        [KIT, "tt", "3.2 GHz", "3.644 GHz", "131.2 fJ", "117.9 fJ"],
        ["DIV2S_X1", "ss", "1.041 GHz", "2.173 GHz", "68.5 fJ", "29.45 fJ"],
        [KIT, "ss", "1.95 GHz", "2.221 GHz", "105.7 fJ", "94.08 fJ"],
    ]
    assert not any(row[0].startswith("kit_") for row in table_after(text, "| Row |"))


def test_kit_flop_not_measured_at_one_corner(tmp_path):
    run = copy_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith(("kit_fmax_ss", "kit_energy_ss"))))
    rows = table_after(datasheet(run), "| Cell |")
    assert rows[1] == [KIT, "tt", "3.2 GHz", "3.644 GHz", "131.2 fJ", "117.9 fJ"]
    assert rows[3] == [KIT, "ss", "not measured", "2.221 GHz", "not measured", "94.08 fJ"]


def test_no_results_names_the_command(tmp_path):
    with pytest.raises(sheet.SheetError) as error:
        datasheet(tmp_path / "none")
    assert str(error.value) == (f"no signoff results in {tmp_path / 'none'}: run `make` or "
                                "`signoff run signoff/dual-latch.toml` first")


def test_dl_sheet_without_results(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "lib").symlink_to(LIBRARIES)
    assert main(["sheet", "DIV2S_X1"]) == 1
    err = capsys.readouterr().err
    print(err, end="")
    assert err == ("dl sheet: error: no signoff results in build/signoff/dual-latch: run `make` or "
                   "`signoff run signoff/dual-latch.toml` first\n")


def garble_json(run):
    (run / "report.json").write_text('{"checks": {"spec": ')


def drop_spec(run):
    (run / "report.json").write_text('{"verdict": "PARTIAL", "checks": {"drc": {"status": "pass", "items": []}}}')


def error_status(run):
    text = (run / "report.json").read_text()
    (run / "report.json").write_text(text.replace('"status": "pass", "text": "49.92', '"status": "error", "text": "49.92'))


def garble_stretch_note(run):
    text = (run / "report.json").read_text()
    (run / "report.json").write_text(text.replace("stretch row div2s_x1_area_stretch, missed:",
                                                  "stretch row div2s_x1_area_stretch missed"))


def report_folder(run):
    (run / "report.json").unlink()
    (run / "report.json").mkdir()


def drop_values(run):
    (run / "spec" / "values.csv").unlink()


def garble_values(run):
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("3.2,GHz", "fast,GHz"))


@pytest.mark.parametrize("spoil, text", [
    (garble_json, "garbled report"),
    (drop_spec, "has no spec check"),
    (error_status, "garbled report"),
    (garble_stretch_note, "garbled report"),
    (report_folder, "unreadable report"),
    (drop_values, "run signoff first"),
    (garble_values, "garbled record"),
])
def test_bad_results_fail_with_one_line(tmp_path, monkeypatch, capsys, spoil, text):
    run = tmp_path / "build" / "signoff" / "dual-latch"
    shutil.copytree(RUN, run)
    (tmp_path / "signoff").mkdir()
    shutil.copy(RUN / "limits.toml", tmp_path / "signoff" / "dual-latch.limits.toml")
    shutil.copy(RUN / "config.toml", tmp_path / "signoff" / "dual-latch.toml")
    (tmp_path / "lib").symlink_to(LIBRARIES)
    monkeypatch.chdir(tmp_path)
    assert main(["sheet", "DIV2S_X1"]) == 0
    capsys.readouterr()

    spoil(run)
    assert main(["sheet", "DIV2S_X1"]) == 1
    err = capsys.readouterr().err
    print(err, end="")
    assert len(err.splitlines()) == 1 and err.startswith("dl sheet: error: ") and text in err


def test_values_missing_and_garbled(tmp_path):
    with pytest.raises(ValueError, match="run signoff first"):
        results.values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndiv2s_x1_fmax_tt,tt,fast,GHz,layout\n")
    with pytest.raises(ValueError, match="garbled"):
        results.values(path)


@pytest.mark.parametrize("text, message", [
    ("", "garbled header None"),
    ("row,where,value\ndiv2s_x1_fmax_tt,tt,1.8\n", "garbled header"),
    ("row,where,value,unit,netlist\ndiv2s_x1_fmax_tt,tt,1.8,GHz\n", "garbled record"),
    ("row,where,value,unit,netlist\ndiv2s_x1_fmax_tt,tt,1.8,GHz,layout,1.9\n", "garbled record"),
    ("row,where,value,unit,netlist\ndiv2s_x1_fmax_tt,tt,1.8,GHz,layout\ndiv2s_x1_fmax_tt,tt,1.9,GHz,layout\n",
     "second record of div2s_x1_fmax_tt at tt"),
])
def test_values_refuse_malformed_files(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        results.values(path)


def test_values_from_another_netlist(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndiv2s_x1_fmax_tt,tt,1.8,GHz,schematic\n"
                    "div2s_x1_fmax_ss,ss,1.0,GHz,layout\n")
    assert results.values(path) == {("div2s_x1_fmax_tt", "tt"): (1.8, "GHz"), ("div2s_x1_fmax_ss", "ss"): (1.0, "GHz")}
    with pytest.raises(ValueError, match="div2s_x1_fmax_ss at ss is from the layout netlist, not the schematic"):
        results.values(path, netlist="schematic")


def test_corner_names_in_order():
    assert results.corners(SPECIFICATION) == ["tt", "ss"]


def schematic_column(text):
    return {(row[0], row[1]): row[3] for row in table_after(text, "| Row |")}


def copy_schematic(tmp_path):
    folder = tmp_path / "schematic"
    shutil.copytree(SCHEMATIC, folder)
    return folder


def test_schematic_beside_each_toggle_row():
    text = datasheet()
    assert schematic_column(text) == {
        ("div2s_x1_area", "the bounding box of DIV2S_X1"): "",
        ("div2s_x1_area_stretch", "the bounding box of DIV2S_X1"): "",
        ("div2s_x1_fmax_tt", "tt"): "3.644 GHz",
        ("div2s_x1_fmax_ss", "ss"): "2.173 GHz",
        ("div2s_x1_energy_tt", "tt"): "36.97 fJ",
        ("div2s_x1_energy_ss", "ss"): "29.45 fJ",
        ("div2s_x1_fmax_stretch", "tt"): "3.644 GHz",
        ("div2s_x1_energy_stretch", "tt"): "36.97 fJ",
        ("div2s_x1_min_period_tt", "tt"): "",
    }
    rows = {(row[0], row[1]): row for row in table_after(text, "| Row |")}
    assert rows[("div2s_x1_fmax_tt", "tt")][2] == "1.822 GHz"
    assert rows[("div2s_x1_energy_stretch", "tt")][2] == ""
    assert "make schematic" not in text


def test_schematic_leaves_the_verdicts_to_signoff(tmp_path):
    run = copy_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "div2s_x1_fmax_ss":
            item["status"] = "pass"
    (run / "report.json").write_text(json.dumps(report))

    # The schematic's 2.17 GHz is under the 2.3 GHz limit and its 36.97 fJ under 60 fJ
    found = statuses(datasheet(run))
    assert found[("div2s_x1_fmax_ss", "ss")] == "met"
    assert found[("div2s_x1_energy_tt", "tt")] == \
        "pending (DIV2S_X1 as drawn takes 86.6 fJ at tt and 68.5 fJ at ss per output cycle)"
    assert found[("div2s_x1_energy_stretch", "tt")] == "not measured"


def test_schematic_not_measured_at_one_corner(tmp_path):
    folder = copy_schematic(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if ",ss," not in line))
    text = datasheet(schematic=folder)
    assert schematic_column(text)[("div2s_x1_fmax_ss", "ss")] == "not measured"
    assert schematic_column(text)[("div2s_x1_fmax_tt", "tt")] == "3.644 GHz"
    rows = table_after(text, "| Cell |")
    assert rows[2] == ["DIV2S_X1", "ss", "1.041 GHz", "not measured", "68.5 fJ", "not measured"]
    assert rows[3] == [KIT, "ss", "1.95 GHz", "not measured", "105.7 fJ", "not measured"]


def test_schematic_not_run_names_the_command(tmp_path):
    folder = tmp_path / "none"
    text = datasheet(schematic=folder)
    column = schematic_column(text)
    assert {key: value for key, value in column.items() if value} == {
        ("div2s_x1_fmax_tt", "tt"): "not run",
        ("div2s_x1_fmax_ss", "ss"): "not run",
        ("div2s_x1_energy_tt", "tt"): "not run",
        ("div2s_x1_energy_ss", "ss"): "not run",
        ("div2s_x1_fmax_stretch", "tt"): "not run",
        ("div2s_x1_energy_stretch", ""): "not run",
    }
    assert statuses(text)[("div2s_x1_fmax_tt", "tt")].startswith("pending")
    assert table_after(text, "| Cell |")[0] == ["DIV2S_X1", "tt", "1.822 GHz", "not run", "86.59 fJ", "not run"]

    # Name the command under each table
    line = f"No schematic results in {folder}: run `make schematic` to make them."
    lines = text.splitlines()
    ends = [i for i, text_line in enumerate(lines) if text_line.startswith("|")
            and (i + 1 == len(lines) or not lines[i + 1].startswith("|"))]
    assert [lines[end + 2] for end in ends[-2:]] == [line, line]


def test_dl_sheet_without_schematic_results(tmp_path, monkeypatch, capsys):
    run = tmp_path / "build" / "signoff" / "dual-latch"
    shutil.copytree(RUN, run)
    (tmp_path / "signoff").mkdir()
    shutil.copy(RUN / "limits.toml", tmp_path / "signoff" / "dual-latch.limits.toml")
    shutil.copy(RUN / "config.toml", tmp_path / "signoff" / "dual-latch.toml")
    (tmp_path / "lib").symlink_to(LIBRARIES)
    monkeypatch.chdir(tmp_path)
    assert main(["sheet", "DIV2S_X1"]) == 0
    out = capsys.readouterr().out
    print(out, end="")
    assert "No schematic results in build/signoff/schematic: run `make schematic` to make them." in out
    assert "| div2s_x1_fmax_tt | tt | 1.822 GHz | not run |" in out


def drop_schematic_values(folder):
    (folder / "spec" / "values.csv").unlink()


def garble_schematic_value(folder):
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("36.9665,fJ", "low,fJ"))


def empty_schematic_values(folder):
    (folder / "spec" / "values.csv").write_text("")


def short_schematic_record(folder):
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("2.17325,GHz,schematic", "2.17325"))


def long_schematic_record(folder):
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("2.17325,GHz,schematic", "2.17325,GHz,schematic,2.2"))


def layout_record(folder):
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("2.17325,GHz,schematic", "2.17325,GHz,layout"))


def second_record(folder):
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text() + "div2s_x1_fmax_tt,tt,3.5,GHz,schematic\n")


@pytest.mark.parametrize("spoil, text", [
    (drop_schematic_values, "run `make schematic` and let it finish"),
    (garble_schematic_value, "garbled record"),
    (empty_schematic_values, "garbled header"),
    (short_schematic_record, "garbled record"),
    (long_schematic_record, "garbled record"),
    (layout_record, "from the layout netlist, not the schematic"),
    (second_record, "second record of div2s_x1_fmax_tt at tt"),
])
def test_bad_schematic_results_fail_with_one_line(tmp_path, monkeypatch, capsys, spoil, text):
    run = tmp_path / "build" / "signoff" / "dual-latch"
    folder = tmp_path / "build" / "signoff" / "schematic"
    shutil.copytree(RUN, run)
    shutil.copytree(SCHEMATIC, folder)
    (tmp_path / "signoff").mkdir()
    shutil.copy(RUN / "limits.toml", tmp_path / "signoff" / "dual-latch.limits.toml")
    shutil.copy(RUN / "config.toml", tmp_path / "signoff" / "dual-latch.toml")
    (tmp_path / "lib").symlink_to(LIBRARIES)
    monkeypatch.chdir(tmp_path)
    assert main(["sheet", "DIV2S_X1"]) == 0
    assert "| div2s_x1_fmax_tt | tt | 1.822 GHz | 3.644 GHz |" in capsys.readouterr().out

    spoil(folder)
    assert main(["sheet", "DIV2S_X1"]) == 1
    captured = capsys.readouterr()
    print(captured.err, end="")
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1 and captured.err.startswith("dl sheet: error: ") \
        and text in captured.err
