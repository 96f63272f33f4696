"""Clear arcs and constraints of dl char"""

import dataclasses

import numpy as np
import pytest

from dual_latch import char
from dual_latch.char import CharError
from dual_latch.generate import plan_for

VDD = 1.2


@pytest.fixture
def plan():
    return plan_for("DIV2SR_X1")


def test_clear_pin_of_each_cell(plan):
    assert char.clear_pin(plan) == "RESET_B"
    assert char.clear_pin(plan_for("DIV2S_X1")) is None


@pytest.mark.parametrize("clear", ["RESET_B", "!Q", "!NOPIN"])
def test_clear_that_is_no_active_low_input_fails(plan, clear):
    with pytest.raises(CharError, match="is not an active-low input") as error:
        char.clear_pin(dataclasses.replace(plan, clear=clear))
    print(error.value)


def test_state_levels_name_every_pin(plan):
    levels = char.state_levels(plan, "CLK&!RESET_B&!Q&Q_N")
    print(levels)
    assert levels == {"CLK": True, "RESET_B": False, "Q": False, "Q_N": True}


@pytest.mark.parametrize("when, fault", [("!CLK&!Q&Q_N", "leaves RESET_B unset"),
                                         ("!CLK&RESET_B&NOPIN", "names NOPIN wrongly"),
                                         ("!CLK&RESET_B&CLK&Q", "names CLK wrongly")])
def test_state_with_a_missing_or_garbled_pin_fails(plan, when, fault):
    with pytest.raises(CharError, match=fault) as error:
        char.state_levels(plan, when)
    print(error.value)


def test_state_nodes_found_by_levels(plan):
    nodes = char.state_nodes(plan, CLK=True, RESET_B=True, Q=True, Q_N=False)
    assert nodes == plan.leakage_states["CLK&RESET_B&Q&!Q_N"]
    with pytest.raises(CharError, match="has no state"):
        char.state_nodes(plan, CLK=True, RESET_B=False, Q=True, Q_N=False)


def search(key, tag, top="1", bottom="0", bound="2.5e-11"):
    prefix = tuple(key.split())
    return {(*prefix, tag, "top"): top, (*prefix, tag, "bottom"): bottom, (*prefix, tag, "bound"): bound}


def test_constraint_bound_in_ns():
    results = search("DIV2SR_X1 recovery", "0.02_0.16", bound="-1.25e-11")
    assert char.constraint_bound(results, "DIV2SR_X1 recovery", "0.02_0.16") == pytest.approx(-0.0125)


@pytest.mark.parametrize("top, bottom, fault", [("0", "0", "fails even at the top"),
                                                ("1", "1", "passes even at the bottom")])
def test_constraint_search_that_does_not_bracket_fails(top, bottom, fault):
    results = search("DIV2SR_X1 removal", "0.02_0.02", top=top, bottom=bottom)
    with pytest.raises(CharError, match=fault) as error:
        char.constraint_bound(results, "DIV2SR_X1 removal", "0.02_0.02")
    print(error.value)


@pytest.mark.parametrize("drop, value, fault", [("bound", None, "gave no DIV2SR_X1 removal 0.02_0.02 bound"),
                                                ("bound", "1e-11ns", "not a number")])
def test_constraint_search_missing_or_garbled_fails(drop, value, fault):
    results = search("DIV2SR_X1 removal", "0.02_0.02")
    key = ("DIV2SR_X1", "removal", "0.02_0.02", drop)
    if value is None:
        del results[key]
    else:
        results[key] = value
    with pytest.raises(CharError, match=fault) as error:
        char.constraint_bound(results, "DIV2SR_X1 removal", "0.02_0.02")
    print(error.value)


def test_search_keys_name_their_cell():
    # Two cells share one ngspice run, so a search of one must not be read for the other
    results = search("DIV2SR_X1 mpw_high", "0.02", bound="3e-11") | search("DIV2S_X1 mpw_high", "0.02", bound="6e-11")
    assert char.search_bound(results, "DIV2S_X1 mpw_high", 0.02) == pytest.approx(0.06)
    assert char.search_bound(results, "DIV2SR_X1 mpw_high", 0.02) == pytest.approx(0.03)
    script = char.control_script([plan_for("DIV2S_X1"), plan_for("DIV2SR_X1")], char.CORNERS["typ"])
    for name in ("DIV2S_X1", "DIV2SR_X1"):
        for key in ("mpw_high", "mpw_low", "min_period"):
            assert f"echo DLCHAR {name} {key} 0.02 bound $&hi" in script


def test_worst_of_either_order():
    low = [[0.1, 0.4], [0.3, 0.2]]
    high = [[0.2, 0.3], [0.3, 0.5]]
    assert char.worst_of(low, high) == [[0.2, 0.4], [0.3, 0.5]]
    assert char.worst_of(high, low) == [[0.2, 0.4], [0.3, 0.5]]
    with pytest.raises(CharError, match="different shapes"):
        char.worst_of(low, [[0.1, 0.2]])


def ramp(time, start, stop, rising):
    share = np.clip((time - start) / (stop - start), 0, 1)
    return VDD * (share if rising else 1 - share)


def clear_waves(point, delay=0.2e-9, edge=0.1e-9, charge=3e-15):
    """RESET_B falling at the point's start and rising wl later, with Q and Q_N switching delay after its 50% point."""
    time = np.linspace(0, point.stop * 1e-9, 20001)
    fall, rise, ramp_s = point.start * 1e-9, (point.start + point.wl) * 1e-9, point.ramp * 1e-9
    middle = fall + ramp_s / 2 + delay
    reset = np.where(time < rise, ramp(time, fall, fall + ramp_s, False), ramp(time, rise, rise + ramp_s, True))
    current = np.where((time > fall) & (time < fall + ramp_s), -charge * VDD / ramp_s, 0.0)
    current = current + np.where((time > rise) & (time < rise + ramp_s), charge * VDD / ramp_s, 0.0)
    return {"time": time, "v(reset_b)": reset,
            "v(q)": ramp(time, middle - edge / 1.2, middle + edge / 1.2, False),
            "v(q_n)": ramp(time, middle - edge / 1.2, middle + edge / 1.2, True),
            "i(vrst)": current}


def test_clear_figures_of_a_hand_case():
    point = char.clear_point(0.08, 0.005)
    figures = char.clear_figures(clear_waves(point), point, VDD)
    print(figures)
    assert figures["cell_fall"] == pytest.approx(0.2, abs=1e-3)
    assert figures["cell_rise"] == pytest.approx(0.2, abs=1e-3)
    assert figures["fall_transition"] == pytest.approx(0.1, abs=1e-3)
    assert figures["rise_transition"] == pytest.approx(0.1, abs=1e-3)
    assert figures["fall_capacitance"] == pytest.approx(0.003, rel=1e-2)
    assert figures["rise_capacitance"] == pytest.approx(0.003, rel=1e-2)


def test_clear_that_never_reaches_q_fails():
    point = char.clear_point(0.02, 0.001)
    waves = clear_waves(point)
    waves["v(q)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(char.measure.MeasureError, match="no fall") as error:
        char.clear_figures(waves, point, VDD)
    print(error.value)


def test_reset_data_without_its_runs_fails(plan, tmp_path):
    with pytest.raises(CharError, match=r"clear with CLK at 0, slew 0.02 ns, load 0.001 pF: .*No such file") as error:
        char.reset_data(plan, tmp_path, {}, VDD)
    print(error.value)


def test_control_script_of_the_reset_cell(plan):
    script = char.control_script([plan], char.CORNERS["typ"])
    for level in (0, 1):
        assert f"source bench_DIV2SR_X1_clear_{level}.cir" in script
        assert script.count(f"wrdata DIV2SR_X1_clear_{level}_") == len(char.SLEWS_NS) * len(char.LOADS_PF)
    for key in ("recovery", "removal"):
        tags = [f"{a}_{b}" for a in char.CONSTRAINT_SLEWS_NS for b in char.CONSTRAINT_SLEWS_NS]
        for tag in tags:
            assert f"echo DLCHAR DIV2SR_X1 {key} {tag} bound $&hi" in script
    assert "clear" not in char.control_script([plan_for("DIV2S_X1")], char.CORNERS["typ"])


def test_benches_of_the_reset_cell(plan, tmp_path):
    char.write_run([plan], char.CORNERS["typ"], tmp_path, tmp_path)
    edges = (tmp_path / "bench_DIV2SR_X1_edges.cir").read_text()
    assert "brst rsts 0 v={vdd}" in edges and "vrst rsts reset_b 0" in edges
    assert "xdut clk reset_b q q_n vdd vss DIV2SR_X1" in edges
    clear_high = (tmp_path / "bench_DIV2SR_X1_clear_1.cir").read_text()
    print(clear_high)
    assert "bclk clks 0 v=1.2" in clear_high and char.CLEAR_PULSE in clear_high
    assert ".ic v(xdut.m)=1.2 v(xdut.mb)=0 v(xdut.s)=0 v(q)=1.2 v(q_n)=0" in clear_high
    release = (tmp_path / "bench_DIV2SR_X1_release.cir").read_text()
    assert char.RELEASE_RESET in release and ".ic v(xdut.m)=1.2 v(xdut.mb)=1.2" in release

    # Check RESET_B's level in the leakage states
    for k, when in enumerate(plan.leakage_states):
        text = (tmp_path / f"bench_DIV2SR_X1_leakage_{k}.cir").read_text()
        level = "0" if "!RESET_B" in when else "1.2"
        assert f"brst rsts 0 v={level}\n" in text, when
