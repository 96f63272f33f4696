"""Datasheet"""

import json
from pathlib import Path

import pytest

from dual_latch import liberty, results, sheet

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


ROW = {"name": "div2s_x1_fmax_tt", "figure": "tog_div2s_x1.fmax_ghz", "min": 4.2,
       "unit": "GHz", "about": "DIV2S_X1 maximum toggle rate"}


@pytest.mark.parametrize("value, status", [(4.21, "met"), (4.19, "missed")])
def test_measured_row_just_past_its_limit(value, status):
    rows = sheet.measured_rows("DIV2S_X1", [ROW], ["tt"], {("div2s_x1_fmax_tt", "tt"): (value, "GHz")})
    assert rows[0][-1] == status


def test_unmeasured_row_says_so():
    rows = sheet.measured_rows("DIV2S_X1", [ROW], ["tt"], {})
    assert rows[0][-1] == "not measured"


def test_values_missing_and_garbled(tmp_path):
    with pytest.raises(ValueError, match="run signoff first"):
        results.values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndiv2s_x1_fmax_tt,tt,fast,GHz,layout\n")
    with pytest.raises(ValueError, match="garbled"):
        results.values(path)
