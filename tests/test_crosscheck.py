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
    assert crosscheck.TOLERANCE == 0.04
    assert crosscheck.within(10.39, 10.0)
    assert not crosscheck.within(10.41, 10.0)
    assert crosscheck.within(9.61, 10.0)
    assert not crosscheck.within(9.59, 10.0)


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


def test_liberty_figures_first_rows_by_load(tmp_path):
    data = json.loads((CASES / "char_typ.json").read_text())
    path = tmp_path / "typ.lib"
    liberty.write(path, data)
    figures = crosscheck.liberty_figures(path)
    energy = data["cells"][0]["outputs"]["Q"]["internal_energy_pj"]
    print(figures["loads_pf"], figures["q_rise_pj_by_load"])
    assert figures["loads_pf"] == pytest.approx(data["loads_pf"])
    assert figures["q_rise_pj_by_load"] == pytest.approx(energy["rise"][0])
    assert figures["q_fall_pj_by_load"] == pytest.approx(energy["fall"][0])


@pytest.mark.parametrize("old, new", [
    ('"0.00673, 0.00893, 0.01443, 0.02268, 0.03918"', '"0.00673, 0.00893, 0.01443, 0.02268"'),
    ('"0.00673, 0.00893, 0.01443, 0.02268, 0.03918"', '"0.00673, 0.00893, x, 0.02268, 0.03918"'),
    ("rise_power (POWER_5x5)", "rise_energy (POWER_5x5)"),
])
def test_liberty_figures_garbled_energy_row(tmp_path, old, new):
    data = json.loads((CASES / "char_typ.json").read_text())
    path = tmp_path / "typ.lib"
    liberty.write(path, data)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(crosscheck.CrossError, match="rise_power") as error:
        crosscheck.liberty_figures(path)
    print(error.value)


# Liberty figures of a made-up cell, with the energy per output cycle they give
FIGURES = {"loads_pf": [0.001, 0.03], "q_rise_pj_by_load": [0.008, 0.0081],
           "q_fall_pj_by_load": [0.012, 0.0125], "clk_fall_pj": 0.0173, "leakage_pw": 100.0}
TYP = crosscheck.char.CORNERS["typ"]

# 1 fF at 1 GHz: 54.6 fJ internal, 2 x 1.44 fJ of load and 100 pW for 2 ns
PREDICTED_1F = 54.6 + 2.88 + 0.0002

# 30 fF at 250 MHz: 55.2 fJ internal, 2 x 43.2 fJ of load and 100 pW for 8 ns
PREDICTED_30F = 55.2 + 86.4 + 0.0008


def test_predicted_energy_of_known_figures():
    one = crosscheck.predicted_energy(FIGURES, 0.001, 1.0, VDD)
    thirty = crosscheck.predicted_energy(FIGURES, 0.03, 4.0, VDD)
    print(f"predicted {one:.4f} fJ at 1 fF, {thirty:.4f} fJ at 30 fF")
    assert one == pytest.approx(PREDICTED_1F, rel=1e-9)
    assert thirty == pytest.approx(PREDICTED_30F, rel=1e-9)


def test_predicted_energy_at_a_load_off_the_table():
    with pytest.raises(crosscheck.CrossError, match="no Q energy at 0.015 pF") as error:
        crosscheck.predicted_energy(FIGURES, 0.015, 1.0, VDD)
    print(error.value)


def energy_waves(period, energy_fj, divisor=2, vdd=VDD):
    """Clock, output and a VDD current of one triangular spike after each clock edge.

    The spikes carry energy_fj per output cycle, and the last time point sits one
    clock cycle past the averaged window, as in the bench."""
    start = crosscheck.char.START_NS
    stop = start + (crosscheck.SETTLE_CYCLES + 2 * crosscheck.OUTPUT_CYCLES + 1) * period
    time = np.linspace(0, stop, round(stop / period * 200) + 1)
    clock = np.where(time >= start, ((time - start) / period) % 1.0 < 0.5, False) * vdd
    output = np.where(time >= start, ((time - start) / (divisor * period)) % 1.0 < 0.5, False) * vdd

    # Four edges per output cycle, each a triangle 0.1 periods wide
    charge = energy_fj * 1e-15 / vdd / 4
    peak = 2 * charge / (0.1 * period * 1e-9)
    phase = ((time - start) / (0.5 * period)) % 1.0
    current = np.where(time >= start, np.clip(1 - np.abs(phase - 0.1) / 0.1, 0, None), 0) * -peak
    return {"time": time * 1e-9, "v(clk)": clock, "v(q)": output, "i(vvdd)": current}


@pytest.mark.parametrize("period", [1.0, 4.0])
def test_simulated_energy_of_known_spikes(period):
    waves = energy_waves(period, 100.0)
    energy = crosscheck.simulated_energy(waves, VDD, period)
    print(f"{energy:.6f} fJ per output cycle at a {period} ns clock")
    assert energy == pytest.approx(100.0, rel=1e-6)


@pytest.mark.parametrize("load, period, predicted", [(0.001, 1.0, PREDICTED_1F), (0.03, 4.0, PREDICTED_30F)],
                         ids=["1fF", "30fF"])
def test_energy_result_of_matching_figures(load, period, predicted):
    line, good = crosscheck.energy_result(TYP, load, period, energy_waves(period, predicted), FIGURES)
    print(line)
    assert good and line.startswith("pass  typ")
    assert f"{predicted:.2f} fJ simulated, {predicted:.2f} fJ from Liberty" in line


@pytest.mark.parametrize("scale, good", [(1.039, True), (1.041, False), (0.961, True), (0.959, False)])
def test_energy_result_just_inside_and_just_past(scale, good):
    waves = energy_waves(4.0, PREDICTED_30F * scale)
    line, passed = crosscheck.energy_result(TYP, 0.03, 4.0, waves, FIGURES)
    print(line)
    assert passed == good
    assert line.startswith("pass" if good else "fail")


def test_energy_result_of_a_cell_that_divides_by_three():
    waves = energy_waves(1.0, PREDICTED_1F, divisor=3)
    line, good = crosscheck.energy_result(TYP, 0.001, 1.0, waves, FIGURES)
    print(line)
    assert not good and "does not divide the clock by two" in line


def test_energy_line_names_the_rate_and_load():
    line, _ = crosscheck.energy_result(TYP, 0.03, 4.0, energy_waves(4.0, PREDICTED_30F), FIGURES)
    assert "at 250 MHz, 30 fF loads:" in line
    line, _ = crosscheck.energy_result(TYP, 0.001, 1.0, energy_waves(1.0, PREDICTED_1F), FIGURES)
    assert "at 1 GHz, 1 fF loads:" in line


@pytest.mark.parametrize("failing", [("typ", 0.001), ("typ", 0.03), ("slow", 0.001), ("slow", 0.03)])
def test_main_fails_on_any_point(monkeypatch, capsys, failing):
    def check(corner, load, period):
        good = (corner.name, load) != failing
        return f"{'pass' if good else 'fail'}  {corner.name} {load}", good

    monkeypatch.setattr(crosscheck, "energy_check", check)
    assert crosscheck.main(["typ", "slow"]) == 1
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert len(lines) == 4 and sum(line.startswith("crosscheck: fail") for line in lines) == 1


def test_main_passes_when_every_point_passes(monkeypatch, capsys):
    monkeypatch.setattr(crosscheck, "energy_check", lambda corner, load, period: (f"pass  {corner.name}", True))
    assert crosscheck.main(["typ", "slow"]) == 0
    assert capsys.readouterr().out.count("crosscheck: pass") == 4


def test_main_reports_a_point_that_cannot_run(monkeypatch, capsys):
    def check(corner, load, period):
        raise crosscheck.CrossError("no Liberty build/lib/x.lib")

    monkeypatch.setattr(crosscheck, "energy_check", check)
    assert crosscheck.main(["typ", "nokit"]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "crosscheck: fail  typ at 30 fF: no Liberty" in out
    assert "crosscheck: fail  nokit at 1 fF: unknown corner nokit" in out


def swinging(low, high, period=2.0, stop=40.0):
    time, clk = square(1.0, stop)
    _, q = square(period, stop, phase=0.2)
    return time, clk, np.where(q > 0, high, low)


def test_half_swing_output_is_refused():
    time, clk, q = swinging(0.46 * VDD, VDD)
    assert not crosscheck.divides_by_two(time, clk, q, VDD, 4.0, 40.0)


def test_swing_just_inside_and_just_past_each_level():
    assert crosscheck.SWING_LOW == 0.1 and crosscheck.SWING_HIGH == 0.9
    assert crosscheck.divides_by_two(*swinging(0.099 * VDD, 0.901 * VDD), VDD, 4.0, 40.0)
    assert not crosscheck.divides_by_two(*swinging(0.101 * VDD, VDD), VDD, 4.0, 40.0)
    assert not crosscheck.divides_by_two(*swinging(0.0, 0.899 * VDD), VDD, 4.0, 40.0)


def written_library(tmp_path, loads, min_period=None):
    """The case library with these max_capacitance values on Q and Q_N."""
    data = json.loads((CASES / "char_typ.json").read_text())
    cell = data["cells"][0]
    for pin, load in loads.items():
        cell["outputs"][pin]["max_capacitance_pf"] = load
    if min_period is not None:
        cell["inputs"]["CLK"]["min_period_ns"] = min_period
    return liberty.write(tmp_path / "typ.lib", data)


@pytest.mark.parametrize("loads", [{"Q": 0.008, "Q_N": 0.001}, {"Q": 0.001, "Q_N": 0.008}])
def test_liberty_figures_max_capacitance_of_each_output(tmp_path, loads):
    figures = crosscheck.liberty_figures(written_library(tmp_path, loads))
    assert figures["max_capacitance_pf"] == pytest.approx(loads)


@pytest.mark.parametrize("missing", ["max_capacitance : 0.008;", "max_capacitance : 0.001;"])
def test_liberty_figures_missing_max_capacitance(tmp_path, missing):
    # Q's group comes first: without the pin bound, Q would read Q_N's value
    path = written_library(tmp_path, {"Q": 0.008, "Q_N": 0.001})
    text = path.read_text()
    path.write_text(text.replace(missing, ""))
    with pytest.raises(crosscheck.CrossError, match="max_capacitance"):
        crosscheck.liberty_figures(path)


def test_liberty_figures_take_nothing_from_the_next_cell(tmp_path):
    data = json.loads((CASES / "char_typ.json").read_text())
    second = json.loads(json.dumps(data["cells"][0]))
    second["name"] = "DIV2S_X2"
    data["cells"].append(second)
    path = liberty.write(tmp_path / "typ.lib", data)
    text = path.read_text()
    split = text.index("cell (DIV2S_X2)")
    first, rest = text[:split], text[split:]
    assert "min_period" in first and "min_period" in rest
    path.write_text(first.replace("min_period", "max_period") + rest)
    with pytest.raises(crosscheck.CrossError, match="min_period"):
        crosscheck.liberty_figures(path, "DIV2S_X1")


def test_next_stage_is_clocked_by_q_with_its_clear_high():
    from dual_latch.generate import plan_for

    assert crosscheck.next_stage(plan_for("DIV2SR_X1")) == ["xnext q vdd next_q next_q_n vdd vss DIV2SR_X1"]
    assert crosscheck.next_stage(plan_for("DIV2S_X1")) == ["xnext q next_q next_q_n vdd vss DIV2S_X1"]


def test_period_setups_take_the_liberty_loads(tmp_path):
    from dual_latch.generate import plan_for

    path = written_library(tmp_path, {"Q": 0.008, "Q_N": 0.001})
    min_period, setups = crosscheck.period_setups(plan_for("DIV2S_X1"), path)
    assert min_period == pytest.approx(crosscheck.liberty_figures(path)["min_period_ns"])
    assert setups["divides_max_load"][:2] == (1.05, {"Q": pytest.approx(0.008), "Q_N": pytest.approx(0.001)})
    assert setups["divides_next_stage"][1] == {"Q": 0.002, "Q_N": None}
    assert setups["divides_next_stage"][2][0].startswith("xnext q ")


def trial_slews(tmp_path, monkeypatch, min_period):
    """The transitions each period trial is simulated at, with every trial dividing."""
    from dual_latch import char
    from dual_latch.generate import plan_for

    path = written_library(tmp_path, {"Q": 0.008, "Q_N": 0.001}, min_period)
    runs = {}
    monkeypatch.setattr(char, "copy_spiceinit", lambda run_dir: None)

    def fake_simulate(run_dir, name, text):
        runs.setdefault(name.rstrip("_0123456789"), []).append(
            float(text.split("alterparam slew=")[1].split("n")[0]))
        return {"time": np.array([0.0, 1.0]), "v(clk)": None, "v(q)": None}

    monkeypatch.setattr(crosscheck, "simulate", fake_simulate)
    monkeypatch.setattr(crosscheck, "divides_by_two", lambda *args: True)
    figures = crosscheck.period_figures(plan_for("DIV2S_X1"), "dut.spice", char.CORNERS["typ"], path, tmp_path)
    return runs, figures


def test_a_trial_that_must_divide_leaves_out_a_transition_below_its_floor(tmp_path, monkeypatch):
    # 1.05 x 0.2 ns is below the 0.293 ns floor of the 0.08 ns search, and 0.8 x 0.2 ns above 0.08 ns
    runs, figures = trial_slews(tmp_path, monkeypatch, 0.2)
    assert runs["divides_max_load"] == [0.02]
    assert runs["divides_next_stage"] == [0.02]
    assert runs["divides_below"] == [0.02, 0.08]
    assert figures == {"divides_above": 1, "divides_below": 1, "divides_max_load": 1, "divides_next_stage": 1}


def test_every_trial_runs_both_transitions_above_the_floor(tmp_path, monkeypatch):
    # 1.05 x 0.28 ns = 0.294 ns, just above the 0.293 ns floor
    runs, _ = trial_slews(tmp_path, monkeypatch, 0.28)
    assert runs["divides_max_load"] == [0.02, 0.08]
    assert runs["divides_next_stage"] == [0.02, 0.08]


def test_a_trial_below_every_floor_fails(tmp_path, monkeypatch):
    with pytest.raises(crosscheck.CrossError, match="below the search floor"):
        trial_slews(tmp_path, monkeypatch, 0.07)
