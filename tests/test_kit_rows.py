"""Kit rows stand-in"""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("kit_rows", Path(__file__).parents[1] / "benches" / "kit_rows.py")
kit_rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_rows)

LIMITS = """
kind = "cells"
kit = "ihp-sg13g2"
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[spec]]
name = "kit_fmax_tt"
figure = "tog_kit.fmax_ghz"
min = 2.0
max = 4.0
corners = ["tt"]
[[spec]]
name = "kit_energy_check"
figure = "tog_kit.energy_check_pct"
min = -2
max = 2
[[spec]]
name = "div2s_x1_area"
figure = "DIV2S_X1.area_um2"
max = 65
"""


def setup(tmp_path, tt_run, tt_post="", ss_run="", ss_post=""):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    for corner, run, post in (("tt", tt_run, tt_post), ("ss", ss_run, ss_post)):
        folder = tmp_path / "runs" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(run)
        (folder / "post.log").write_text(post)
    return limits, tmp_path / "runs"


def test_rows_within_bounds(tmp_path):
    limits, runs = setup(tmp_path, "fmax_ghz = 3.2\n", "energy_check_pct = -0.3\n", "", "energy_check_pct = 1.99\n")
    assert kit_rows.main(limits, runs) == 0


@pytest.mark.parametrize("tt_fmax, ss_check", [("4.01", "0"), ("1.99", "0"), ("3.2", "2.01"), ("3.2", "-2.01")])
def test_rows_just_past_a_bound(tmp_path, tt_fmax, ss_check):
    limits, runs = setup(tmp_path, f"fmax_ghz = {tt_fmax}\n", "energy_check_pct = 0\n", "", f"energy_check_pct = {ss_check}\n")
    assert kit_rows.main(limits, runs) == 1


def test_missing_figure_fails(tmp_path, capsys):
    limits, runs = setup(tmp_path, "fmax_ghz = 3.2\n", "energy_check_pct = 0\n", "", "")
    assert kit_rows.main(limits, runs) == 1
    assert "printed no energy_check_pct" in capsys.readouterr().out


def test_missing_log_fails(tmp_path, capsys):
    limits, runs = setup(tmp_path, "fmax_ghz = 3.2\n", "energy_check_pct = 0\n", "", "energy_check_pct = 0\n")
    (runs / "ss" / "post.log").unlink()
    assert kit_rows.main(limits, runs) == 1
    assert "no " in capsys.readouterr().out


def test_garbled_value_is_not_read(tmp_path):
    limits, runs = setup(tmp_path, "fmax_ghz = 3.2x\n", "energy_check_pct = 0\n", "", "energy_check_pct = 0\n")
    assert kit_rows.main(limits, runs) == 1
