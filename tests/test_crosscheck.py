"""Second simulation checks"""

import json
from pathlib import Path

import numpy as np
import pytest

from dual_latch import crosscheck, liberty

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def square(period, stop, phase=0.0, points=40001):
    time = np.linspace(0, stop, points)
    value = np.where(((time - phase) / period) % 1.0 < 0.5, VDD, 0.0)
    return time, value


def test_divide_by_two_is_seen():
    time, clk = square(1.0, 40.0)
    _, q = square(2.0, 40.0, phase=0.2)
    assert crosscheck.divides_by_two(time, clk, q, VDD, 4.0, 40.0)


def test_divide_by_three_is_refused():
    time, clk = square(1.0, 40.0)
    _, q = square(3.0, 40.0, phase=0.2)
    assert not crosscheck.divides_by_two(time, clk, q, VDD, 4.0, 40.0)


def test_stuck_output_is_refused():
    time, clk = square(1.0, 40.0)
    assert not crosscheck.divides_by_two(time, clk, np.zeros_like(clk), VDD, 4.0, 40.0)


def test_within_just_inside_and_just_past():
    assert crosscheck.within(10.99, 10.0)
    assert not crosscheck.within(11.01, 10.0)
    assert crosscheck.within(9.01, 10.0)
    assert not crosscheck.within(8.99, 10.0)


def test_liberty_figures_from_a_written_library(tmp_path):
    data = json.loads((CASES / "char_typ.json").read_text())
    path = tmp_path / "typ.lib"
    liberty.write(path, data)
    figures = crosscheck.liberty_figures(path)
    cell = data["cells"][0]
    assert figures["min_period_ns"] == pytest.approx(cell["inputs"]["CLK"]["min_period_ns"])
    assert figures["q_rise_pj"] == pytest.approx(cell["outputs"]["Q"]["internal_energy_pj"]["rise"][0][0])
    assert figures["q_fall_pj"] == pytest.approx(cell["outputs"]["Q"]["internal_energy_pj"]["fall"][0][0])
    assert figures["clk_fall_pj"] == pytest.approx(cell["inputs"]["CLK"]["internal_energy_pj"]["fall"][0])


def test_liberty_figures_missing_min_period(tmp_path):
    data = json.loads((CASES / "char_typ.json").read_text())
    path = tmp_path / "typ.lib"
    liberty.write(path, data)
    path.write_text(path.read_text().replace("min_period", "max_period"))
    with pytest.raises(crosscheck.CrossError, match="min_period"):
        crosscheck.liberty_figures(path)
