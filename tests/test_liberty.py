"""Liberty writer"""

import json
from pathlib import Path

import pytest

from dual_latch import liberty

CASE = Path(__file__).parent / "cases" / "char_typ.json"


def case():
    return json.loads(CASE.read_text())


def block(text, header, start=0):
    """Text of the group opened by header, from its header to its closing brace."""
    begin = text.index(header + " {", start)
    depth = 0
    for position in range(begin, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[begin:position + 1]
    raise AssertionError(f"{header} is not closed")


def q_timing(text):
    return block(block(text, "pin (Q)"), "timing ()")


def test_header_units_and_thresholds():
    text = liberty.library_text(case())
    first = text.splitlines()[0]
    print(first)
    assert first.startswith("/*") and "dual_latch.liberty" in first and "dl char" in first
    assert "corner typ" in first
    for line in ('time_unit : "1ns";', "capacitive_load_unit (1,pf);",
                 'leakage_power_unit : "1pW";', 'voltage_unit : "1V";', 'current_unit : "1uA";',
                 'pulling_resistance_unit : "1kohm";', "delay_model : table_lookup;",
                 "input_threshold_pct_rise : 50;", "output_threshold_pct_fall : 50;",
                 "slew_lower_threshold_pct_rise : 20;", "slew_upper_threshold_pct_fall : 80;",
                 "slew_derate_from_library : 1;", "nom_process : 1;",
                 "nom_temperature : 25;", "nom_voltage : 1.2;",
                 "default_operating_conditions : dual_latch_typ_1p20V_25C;"):
        print("header:", line)
        assert f"\n  {line}\n" in text
    conditions = block(text, "operating_conditions (dual_latch_typ_1p20V_25C)")
    assert "temperature : 25;" in conditions and "voltage : 1.2;" in conditions
    assert "wire_load" not in text


def test_table_axes_and_row_order():
    text = liberty.library_text(case())
    cell_rise = block(q_timing(text), "cell_rise (TIMING_DELAY_5x5)")
    print(cell_rise)
    assert 'index_1 ("0.02, 0.08, 0.16, 0.32, 0.64");' in cell_rise
    assert 'index_2 ("0.001, 0.005, 0.015, 0.03, 0.06");' in cell_rise

    # Check the slew 0.08 row, picked by hand from the case
    rows = [line.strip() for line in cell_rise.splitlines() if line.strip().startswith('"')]
    assert rows[1] == '"0.1149, 0.1273, 0.1583, 0.2048, 0.2978", \\'


def test_rise_and_fall_not_swapped():
    timing = q_timing(liberty.library_text(case()))
    cell_rise = block(timing, "cell_rise (TIMING_DELAY_5x5)")
    cell_fall = block(timing, "cell_fall (TIMING_DELAY_5x5)")
    print("first rows:", cell_rise.split('"')[5], "|", cell_fall.split('"')[5])
    assert '"0.1023, 0.1147, 0.1457, 0.1922, 0.2852"' in cell_rise
    assert '"0.0934, 0.1038, 0.1298, 0.1688, 0.2468"' in cell_fall
    assert timing.index("cell_rise") < timing.index("rise_transition") < timing.index("cell_fall")


def test_min_pulse_width_rise_is_high():
    clock = block(liberty.library_text(case()), "pin (CLK)")
    width = block(clock, "timing ()")
    print(width)
    assert "timing_type : min_pulse_width;" in width
    assert '"0.081, 0.094, 0.112, 0.148, 0.221"' in block(width, "rise_constraint (mpw_CONSTRAINT_5x1)")
    assert '"0.087, 0.101, 0.121, 0.16, 0.239"' in block(width, "fall_constraint (mpw_CONSTRAINT_5x1)")
    assert "capacitance : 0.00145;" in clock
    assert "min_period : 0.21;" in clock


def test_leakage_mean():
    cell = block(liberty.library_text(case()), "cell (DIV2S_X1)")
    print(cell.splitlines()[2])

    # Mean of 120, 126.5, 131 and 134.5 pW
    assert "cell_leakage_power : 128;" in cell
    assert cell.count("leakage_power ()") == 4


def test_negative_energy_allowed():
    data = case()
    data["cells"][0]["outputs"]["Q"]["internal_energy_pj"]["fall"][0][0] = -0.0012
    print("negative energy accepted")
    assert '"-0.0012, ' in liberty.library_text(data)


def q_arc(data):
    return data["cells"][0]["outputs"]["Q"]["arcs"][0]


def test_table_of_wrong_shape_fails():
    data = case()
    for row in q_arc(data)["cell_rise_ns"]:
        row.pop()
    with pytest.raises(ValueError, match="5x4, expected 5x5") as error:
        liberty.library_text(data)
    print(error.value)


def test_missing_key_fails():
    data = case()
    del q_arc(data)["cell_fall_ns"]
    with pytest.raises(ValueError, match="missing cell_fall_ns") as error:
        liberty.library_text(data)
    print(error.value)


def test_nan_fails():
    data = case()
    q_arc(data)["rise_transition_ns"][3][1] = float("nan")
    with pytest.raises(ValueError, match=r"rise_transition_ns\[3\]\[1\].*not a finite number") as error:
        liberty.library_text(data)
    print(error.value)


def test_negative_delay_fails():
    data = case()
    q_arc(data)["cell_rise_ns"][0][0] = -0.01
    with pytest.raises(ValueError, match=r"cell_rise_ns\[0\]\[0\].*negative") as error:
        liberty.library_text(data)
    print(error.value)


def test_write(tmp_path):
    path = liberty.write(tmp_path / "typ.lib", case())
    print("wrote", path)
    assert path.read_text().rstrip().endswith("}")


@pytest.mark.parametrize("value", [True, "0.1", [0.1]])
def test_number_of_wrong_type_fails(value):
    with pytest.raises(ValueError, match="is not a number") as error:
        liberty.number(value, "case")
    print(error.value)


def test_zero_accepted_where_unsigned():
    assert liberty.number(0, "case") == 0.0
    assert liberty.number(0.0, "case") == 0.0
    with pytest.raises(ValueError, match="negative"):
        liberty.number(-1e-12, "case")
    data = case()
    q_arc(data)["rise_transition_ns"][0][0] = 0.0
    print("zero transition accepted")
    assert '"0, ' in block(q_timing(liberty.library_text(data)), "rise_transition (TIMING_DELAY_5x5)")


def test_string_in_table_fails():
    data = case()
    q_arc(data)["cell_fall_ns"][2][2] = "0.15"
    with pytest.raises(ValueError, match=r"cell_fall_ns\[2\]\[2\].*is not a number") as error:
        liberty.library_text(data)
    print(error.value)


@pytest.mark.parametrize("values", [0.1, [0.1, 0.2, 0.3, 0.4, 0.5], [[0.1] * 5] * 4 + [0.1]])
def test_table_not_of_rows_fails(values):
    data = case()
    q_arc(data)["cell_rise_ns"] = values
    with pytest.raises(ValueError, match="cell_rise_ns: expected a list of rows") as error:
        liberty.library_text(data)
    print(error.value)


@pytest.mark.parametrize("states", [[], {"when": "!CLK", "value": 120.0}])
def test_leakage_without_a_list_of_states_fails(states):
    data = case()
    data["cells"][0]["leakage_pw"] = states
    with pytest.raises(ValueError, match="leakage_pw must list at least one state") as error:
        liberty.library_text(data)
    print(error.value)


@pytest.mark.parametrize("arcs", [[], {"related_pin": "CLK", "timing_type": "rising_edge"}])
def test_output_without_a_list_of_arcs_fails(arcs):
    data = case()
    data["cells"][0]["outputs"]["Q"]["arcs"] = arcs
    with pytest.raises(ValueError, match="pin Q: arcs must list at least one arc") as error:
        liberty.library_text(data)
    print(error.value)


def test_read_figures_back(tmp_path):
    data = case()
    path = liberty.write(tmp_path / "typ.lib", data)
    figures = liberty.read_figures(path, "DIV2S_X1")
    print(figures)
    cell = data["cells"][0]
    clock = cell["inputs"]["CLK"]
    q = cell["outputs"]["Q"]
    expected = {
        "area": cell["area"],
        "leakage_pw": 128.0,
        "clk_rise_capacitance_ff": 1.5,
        "clk_fall_capacitance_ff": 1.4,
        "min_period_ns": clock["min_period_ns"],
        "max_capacitance_pf": {pin: cell["outputs"][pin]["max_capacitance_pf"] for pin in ("Q", "Q_N")},
        "min_pulse_high_ns": clock["min_pulse_width_high_ns"][0],
        "min_pulse_low_ns": clock["min_pulse_width_low_ns"][0],
        "clk_fall_pj": clock["internal_energy_pj"]["fall"][0],
        "q_rise_ns": q["arcs"][0]["cell_rise_ns"][0][0],
        "q_fall_ns": q["arcs"][0]["cell_fall_ns"][0][0],
        "q_rise_pj": q["internal_energy_pj"]["rise"][0][0],
        "q_fall_pj": q["internal_energy_pj"]["fall"][0][0],
        "loads_pf": data["loads_pf"],
        "q_rise_pj_by_load": q["internal_energy_pj"]["rise"][0],
        "q_fall_pj_by_load": q["internal_energy_pj"]["fall"][0],
    }
    assert figures.keys() == expected.keys()
    for key, value in expected.items():
        assert figures[key] == pytest.approx(value, rel=1e-9), key


RESET_CASE = Path(__file__).parent / "cases" / "char_typ_reset.json"


def reset_case():
    return json.loads(RESET_CASE.read_text())


def reset_pin(data):
    return data["cells"][0]["inputs"]["RESET_B"]


def clear_arc(data, pin):
    return data["cells"][0]["outputs"][pin]["arcs"][1]


def timing_with(text, marker):
    """The timing group that holds marker."""
    return block(text, "timing ()", text.rindex("timing ()", 0, text.index(marker)))


def test_clear_in_the_ff_group():
    text = liberty.library_text(reset_case())
    ff = block(text, "ff (IQ,IQN)")
    print(ff)
    assert 'clear : "!RESET_B";' in ff and 'clocked_on : "CLK";' in ff
    assert "clear" not in block(liberty.library_text(case()), "ff (IQ,IQN)")


def test_constraint_template_only_with_its_axis():
    text = liberty.library_text(reset_case())
    template = block(text, "lu_table_template (recovery_CONSTRAINT_3x3)")
    print(template)
    assert "variable_1 : constrained_pin_transition;" in template
    assert "variable_2 : related_pin_transition;" in template
    assert 'index_1 ("0.02, 0.16, 0.64");' in template
    assert "recovery_CONSTRAINT" not in liberty.library_text(case())


def test_clear_arcs_of_both_outputs():
    text = liberty.library_text(reset_case())
    q = block(text, "pin (Q)")
    q_clear = timing_with(q, 'related_pin : "RESET_B"')
    print(q_clear)
    assert "timing_sense : positive_unate;" in q_clear and "timing_type : clear;" in q_clear
    assert "cell_fall" in q_clear and "cell_rise" not in q_clear
    q_n = block(text, "pin (Q_N)")
    q_n_preset = timing_with(q_n, 'related_pin : "RESET_B"')
    assert "timing_sense : negative_unate;" in q_n_preset and "timing_type : preset;" in q_n_preset
    assert "rise_transition" in q_n_preset and "fall_transition" not in q_n_preset


def test_reset_pin_constraints():
    pin = block(liberty.library_text(reset_case()), "pin (RESET_B)")
    print(pin)
    assert "clock : true;" not in pin
    recovery = timing_with(pin, "recovery_rising")
    assert 'related_pin : "CLK";' in recovery and "timing_type : recovery_rising;" in recovery
    assert '"0.03125, 0.009375, -0.00625", \\' in block(recovery, "rise_constraint (recovery_CONSTRAINT_3x3)")
    removal = timing_with(pin, "removal_rising")
    assert '"-0.02813, -0.00625, 0.009375", \\' in removal
    width = timing_with(pin, "min_pulse_width")
    assert 'related_pin : "RESET_B";' in width
    assert '"0.1262, 0.1786, 0.2425, 0.341, 0.459"' in block(width, "fall_constraint (mpw_CONSTRAINT_5x1)")


@pytest.mark.parametrize("sense", [None, "negative_unate", "non_unate"])
def test_clear_arc_without_its_sense_fails(sense):
    data = reset_case()
    arc = clear_arc(data, "Q")
    if sense is None:
        del arc["timing_sense"]
    else:
        arc["timing_sense"] = sense
    with pytest.raises(ValueError, match="timing_sense") as error:
        liberty.library_text(data)
    print(error.value)


def test_clear_arc_needs_its_fall_tables():
    data = reset_case()
    del clear_arc(data, "Q")["fall_transition_ns"]
    with pytest.raises(ValueError, match="missing fall_transition_ns") as error:
        liberty.library_text(data)
    print(error.value)


def test_recovery_without_the_constraint_axis_fails():
    data = reset_case()
    del data["constraint_slews_ns"]
    with pytest.raises(ValueError, match="the library has no constraint_slews_ns") as error:
        liberty.library_text(data)
    print(error.value)


@pytest.mark.parametrize("related, fault", [("D", "related_pin D is no clock input"),
                                            ("RESET_B", "related_pin RESET_B is no clock input")])
def test_constraint_against_no_clock_fails(related, fault):
    data = reset_case()
    reset_pin(data)["related_pin"] = related
    with pytest.raises(ValueError, match=fault) as error:
        liberty.library_text(data)
    print(error.value)


def test_recovery_table_of_wrong_shape_fails():
    data = reset_case()
    reset_pin(data)["recovery_ns"] = reset_pin(data)["recovery_ns"][:2]
    with pytest.raises(ValueError, match="table is 2x3, expected 3x3") as error:
        liberty.library_text(data)
    print(error.value)


@pytest.mark.parametrize("key", ["removal_ns", "min_pulse_width_low_ns"])
def test_reset_pin_missing_a_constraint_fails(key):
    data = reset_case()
    del reset_pin(data)[key]
    with pytest.raises(ValueError, match=f"missing {key}") as error:
        liberty.library_text(data)
    print(error.value)


def test_negative_pulse_width_fails():
    data = reset_case()
    reset_pin(data)["min_pulse_width_low_ns"][0] = -0.01
    with pytest.raises(ValueError, match=r"min_pulse_width_low_ns\[0\].*negative") as error:
        liberty.library_text(data)
    print(error.value)


def test_reset_cell_figures_read_back(tmp_path):
    path = liberty.write(tmp_path / "typ.lib", reset_case())
    figures = liberty.read_figures(path, "DIV2SR_X1")
    clock = reset_case()["cells"][0]["inputs"]["CLK"]
    print(figures)
    assert figures["min_period_ns"] == pytest.approx(clock["min_period_ns"])
    assert figures["clk_rise_capacitance_ff"] == pytest.approx(clock["rise_capacitance_pf"] * 1e3)
