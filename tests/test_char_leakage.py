"""Leakage states of dl char"""

import pytest

from dual_latch import char
from dual_latch.char import CharError
from dual_latch.generate import plan_for

VDD = 1.2


@pytest.fixture
def plan():
    return plan_for("DIV2S_X1")


def results_for(plan, power="1e-10", levels=None):
    """DLCHAR results as read_log gives them, every state at its outputs' rails."""
    results = {}
    for k, when in enumerate(plan.leakage_states):
        results[(plan.name, "leakage", str(k))] = power
        for pin in plan.outputs:
            high = f"!{pin}" not in when.split("&")
            results[(plan.name, f"level_{pin}", str(k))] = str(VDD if high else 0.0)
    results.update(levels or {})
    return results


def test_states_in_order(plan):
    states = char.leakage_figures(plan, results_for(plan), VDD)
    assert [s["when"] for s in states] == list(plan.leakage_states)
    assert all(s["value"] == pytest.approx(100.0) for s in states)


def test_each_state_sets_clk_and_both_outputs(plan):
    for when, nodes in plan.leakage_states.items():
        terms = when.split("&")
        assert terms[0].lstrip("!") == "CLK"
        for pin in plan.outputs:
            assert (pin in terms) == (nodes[pin] == "vdd")


@pytest.mark.parametrize("level, holds", [(0.9 * VDD + 0.001, True), (0.9 * VDD - 0.001, False)])
def test_high_output_just_either_side_of_its_bound(plan, level, holds):
    # State 1 is CLK&Q&!Q_N
    results = results_for(plan, levels={(plan.name, "level_Q", "1"): str(level)})
    if holds:
        char.leakage_figures(plan, results, VDD)
    else:
        with pytest.raises(CharError, match=r"CLK&Q&!Q_N: the operating point has Q at 1\.079 V"):
            char.leakage_figures(plan, results, VDD)


@pytest.mark.parametrize("level, holds", [(0.1 * VDD - 0.001, True), (0.1 * VDD + 0.001, False)])
def test_low_output_just_either_side_of_its_bound(plan, level, holds):
    results = results_for(plan, levels={(plan.name, "level_Q_N", "1"): str(level)})
    if holds:
        char.leakage_figures(plan, results, VDD)
    else:
        with pytest.raises(CharError, match="has Q_N at 0.121 V"):
            char.leakage_figures(plan, results, VDD)


def test_wrong_state_fails(plan):
    results = results_for(plan, levels={(plan.name, "level_Q", "0"): str(VDD)})
    with pytest.raises(CharError, match=r"!CLK&!Q&Q_N: the operating point has Q at 1\.200 V"):
        char.leakage_figures(plan, results, VDD)


@pytest.mark.parametrize("power", ["0", "-1e-12"])
def test_power_not_drawn_fails(plan, power):
    with pytest.raises(CharError, match="the supply gives"):
        char.leakage_figures(plan, results_for(plan, power=power), VDD)


def test_missing_state_fails(plan):
    results = results_for(plan)
    del results[(plan.name, "leakage", "3")]
    with pytest.raises(CharError, match="ngspice gave no DIV2S_X1 leakage 3"):
        char.leakage_figures(plan, results, VDD)


def test_garbled_level_fails(plan):
    results = results_for(plan, levels={(plan.name, "level_Q", "2"): "1.2V"})
    with pytest.raises(CharError, match="not a number"):
        char.leakage_figures(plan, results, VDD)


def test_operating_points_follow_every_transient(plan):
    script = char.control_script([plan], char.CORNERS["typ"]).splitlines()
    first_op = script.index("op")
    assert not any(line.startswith("tran") for line in script[first_op:])
    assert script.count("op") == len(plan.leakage_states)
