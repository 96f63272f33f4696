"""Cells that dl char characterises"""

import dataclasses

import pytest

from dual_latch import char
from dual_latch.generate import plan_for


def test_char_leaves_out_a_cell_without_output_functions():
    names = [plan.name for plan in char.characterised_cells()]
    print(f"characterised: {names}")
    assert "DIV2S_X1" in names and "DIV2SR_X1" in names
    assert "DIV23_X1" not in names


def test_every_characterised_cell_names_a_max_load_for_each_output():
    for plan in char.characterised_cells():
        loads = char.max_loads(plan)
        print(f"{plan.name}: {loads}")
        assert set(loads) == set(plan.outputs)
        assert all(0 < load <= char.LOADS_PF[-1] for load in loads.values())


def test_a_cell_without_a_max_load_fails():
    plan = dataclasses.replace(plan_for("DIV2S_X1"), max_load={"Q": 0.008})
    with pytest.raises(char.CharError, match="DIV2S_X1 names no max_load for Q_N"):
        char.max_loads(plan)


def test_the_period_bench_loads_each_output_with_its_max_load(tmp_path):
    plan = plan_for("DIV2S_X1")
    text = char.bench(plan, tmp_path / "DIV2S_X1.spice", char.CORNERS["typ"], char.PULSES,
                      loads=char.max_loads(plan))
    assert "cload_q q 0 0.008p" in text
    assert "cload_q_n q_n 0 0.001p" in text
    assert "{load}" not in text.split("xdut")[1]


def test_an_open_output_gets_no_capacitor(tmp_path):
    plan = plan_for("DIV2S_X1")
    text = char.bench(plan, tmp_path / "DIV2S_X1.spice", char.CORNERS["typ"], char.PULSES,
                      loads={"Q": 0.002, "Q_N": None})
    assert "cload_q q 0 0.002p" in text
    assert "cload_q_n" not in text
