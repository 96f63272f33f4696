"""Leakage states of DIV2T_X1 in dl char"""

import re
import subprocess
from pathlib import Path

import pytest

from dual_latch import char
from dual_latch.generate import plan_for

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "DIV2T_X1.spice"

# Every state of CLK, Q and Q_N, with the nets it starts from, and the state a DC
# operating point reaches from it
STARTS = {
    "!CLK&!Q&Q_N": ({"X": "vdd", "A": "0", "B": "vdd", "Q": "0", "Q_N": "vdd"}, "!CLK&!Q&Q_N"),
    "!CLK&Q&!Q_N": ({"X": "0", "A": "vdd", "B": "vdd", "Q": "vdd", "Q_N": "0"}, "!CLK&!Q&Q_N"),
    "CLK&Q&!Q_N": ({"X": "0", "A": "0", "B": "vdd", "Q": "vdd", "Q_N": "0"}, "CLK&Q&!Q_N"),
    "CLK&!Q&Q_N": ({"X": "vdd", "A": "0", "B": "0", "Q": "0", "Q_N": "vdd"}, "CLK&Q&!Q_N"),
}


@pytest.fixture
def plan():
    return plan_for("DIV2T_X1")


def test_only_the_held_states_are_listed(plan):
    assert list(plan.leakage_states) == ["!CLK&!Q&Q_N", "CLK&Q&!Q_N"]
    for when, nodes in plan.leakage_states.items():
        assert nodes == STARTS[when][0]
        assert char.state_levels(plan, when)["Q"] == (nodes["Q"] == "vdd")


def test_control_script_runs_one_operating_point_a_state(plan):
    script = char.control_script([plan], char.CORNERS["slow"]).splitlines()
    assert script.count("op") == 2
    assert "source bench_DIV2T_X1_leakage_1.cir" in script


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_operating_points_settle_into_the_held_states(plan, corner, tmp_path):
    corner = char.CORNERS[corner]
    char.copy_spiceinit(tmp_path)
    lines = []
    for k, (when, (nodes, _)) in enumerate(STARTS.items()):
        clock = corner.vdd if char.state_levels(plan, when)["CLK"] else 0
        bench = char.bench(plan, SCHEMATIC.resolve(), corner, f"bclk clks 0 v={clock}",
                           start=".nodeset " + char.node_values(plan, nodes, corner.vdd))
        (tmp_path / f"state_{k}.cir").write_text(bench)
        lines += [f"source state_{k}.cir", "op", f"echo STATE {k} $&v(q) $&v(q_n)", "destroy all"]
    (tmp_path / "run.sp").write_text("* states\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    print(f"states: ngspice operating points at {corner.name}")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=char.ngspice_env(), timeout=300)
    levels = {int(k): (float(q), float(q_n)) for k, q, q_n in re.findall(r"(?m)^STATE (\d) (\S+) (\S+)$", run.stdout)}
    assert len(levels) == 4, run.stdout[-2000:]
    for k, (when, (_, held)) in enumerate(STARTS.items()):
        q, q_n = levels[k]
        high = char.state_levels(plan, held)["Q"]
        print(f"states: from {when} the operating point has Q at {q:.3f} V and Q_N at {q_n:.3f} V")
        assert (q > 0.9 * corner.vdd and q_n < 0.1 * corner.vdd) if high else (q < 0.1 * corner.vdd and q_n > 0.9 * corner.vdd)


def states(first, second):
    return [{"when": "!CLK&!Q&Q_N", "value": first}, {"when": "CLK&Q&!Q_N", "value": second}]


@pytest.mark.parametrize("first, second", [(20.0, 6e6), (6e6, 20.0)])
def test_edge_energies_leave_out_the_named_state_alone(plan, first, second):
    assert char.quiescent_power(plan, states(first, second)) == first


def test_cells_without_a_quiescent_state_leave_out_the_mean():
    plan = plan_for("DIV2S_X1")
    assert char.quiescent_power(plan, states(20.0, 40.0)) == pytest.approx(30.0)


def test_quiescent_state_missing_from_the_leakage_fails(plan):
    with pytest.raises(char.CharError, match="is not among its leakage states"):
        char.quiescent_power(plan, states(20.0, 40.0)[1:])


def period_results(name, bottoms, bounds=("1.6e-10", "3.0e-10")):
    results = {}
    for slew, bottom, bound in zip(char.SLEWS_NS, bottoms, bounds):
        results |= {(name, "min_period", f"{slew}", "top"): "1", (name, "min_period", f"{slew}", "bottom"): bottom,
                    (name, "min_period", f"{slew}", "bound"): bound}
    return results


@pytest.mark.parametrize("bottoms, expected", [(("0", "0"), 0.30), (("0", "1"), 0.16), (("1", "0"), 0.30)])
def test_min_period_leaves_out_a_search_that_passes_at_its_floor(plan, bottoms, expected):
    results = period_results(plan.name, bottoms)
    periods = [char.search_bound(results, f"{plan.name} min_period", slew) for slew in char.SLEWS_NS[:2]]
    assert char.min_period(plan, results, periods) == pytest.approx(expected)


def test_min_period_that_passes_at_every_floor_fails(plan):
    results = period_results(plan.name, ("1", "1"))
    with pytest.raises(char.CharError, match="passes at the floor of every search"):
        char.min_period(plan, results, [0.16, 0.30])


def test_min_period_without_its_bottom_fails(plan):
    results = period_results(plan.name, ("0", "0"))
    del results[(plan.name, "min_period", "0.08", "bottom")]
    with pytest.raises(char.CharError, match="no DIV2T_X1 min_period 0.08 bottom"):
        char.min_period(plan, results, [0.16, 0.30])
