"""Liberty writer"""

import math
import re
from pathlib import Path

EDGE_TYPES = ("rising_edge", "falling_edge")
TIMING_TYPES = EDGE_TYPES + ("clear", "preset")
FF_ATTRIBUTES = ("clocked_on", "next_state", "clear")
REQUIRED_FF = ("clocked_on", "next_state")
SENSES = {"clear": "positive_unate", "preset": "negative_unate"}

# Liberty timing table and the JSON key holding it
RISE_TABLES = (("cell_rise", "cell_rise_ns"), ("rise_transition", "rise_transition_ns"))
FALL_TABLES = (("cell_fall", "cell_fall_ns"), ("fall_transition", "fall_transition_ns"))

# Edge arcs carry both transitions, clear only the fall and preset only the rise
NEEDED_TABLES = {"rising_edge": RISE_TABLES + FALL_TABLES,
                 "falling_edge": RISE_TABLES + FALL_TABLES,
                 "clear": FALL_TABLES,
                 "preset": RISE_TABLES}


def field(mapping, key, where):
    if not isinstance(mapping, dict):
        raise ValueError(f"{where}: expected a mapping, got {type(mapping).__name__}")
    if mapping.get(key) is None:
        raise ValueError(f"{where}: missing {key}")
    return mapping[key]


def number(value, where, signed=False):
    if value is None:
        raise ValueError(f"{where}: missing value")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{where}: {value!r} is not a finite number")
    if value < 0 and not signed:
        raise ValueError(f"{where}: {value!r} is negative")
    return float(value)


def vector(values, length, where, signed=False):
    if not isinstance(values, list):
        raise ValueError(f"{where}: expected a list of {length} values")
    if len(values) != length:
        raise ValueError(f"{where}: {len(values)} values, expected {length} (one per slew)")
    return [number(value, f"{where}[{i}]", signed) for i, value in enumerate(values)]


def table(values, rows, columns, where, signed=False):
    """Check a 2-D table of rows (slews) by columns (loads)."""
    if not isinstance(values, list) or not all(isinstance(row, list) for row in values):
        raise ValueError(f"{where}: expected a list of rows")
    widths = sorted({len(row) for row in values})
    if len(values) != rows or widths != [columns]:
        shape = f"{len(values)}x{'/'.join(str(w) for w in widths) or 0}"
        raise ValueError(f"{where}: table is {shape}, expected {rows}x{columns} (slews x loads)")
    return [[number(value, f"{where}[{i}][{j}]", signed) for j, value in enumerate(row)]
            for i, row in enumerate(values)]


def axis(values, where):
    if not isinstance(values, list) or not values:
        raise ValueError(f"{where}: expected a non-empty list")
    checked = [number(value, f"{where}[{i}]") for i, value in enumerate(values)]
    if any(later <= earlier for earlier, later in zip(checked, checked[1:])):
        raise ValueError(f"{where}: values must increase strictly")
    return checked


def num(value):
    return f"{value:.6g}"


def row_text(values):
    return ", ".join(num(value) for value in values)


def indent(lines):
    return ["  " + line for line in lines]


def group(header, body):
    return [f"{header} {{", *indent(body), "}"]


def values_lines(rows):
    body = [f'  "{row_text(row)}", \\' for row in rows]
    body[-1] = body[-1][:-len(", \\")] + " \\"
    return ["values ( \\", *body, ");"]


class Grid:
    """Index values and template names of one characterisation."""

    def __init__(self, data):
        self.slews = axis(field(data, "slews_ns", "library"), "slews_ns")
        self.loads = axis(field(data, "loads_pf", "library"), "loads_pf")
        rows, columns = len(self.slews), len(self.loads)
        self.delay = f"TIMING_DELAY_{rows}x{columns}"
        self.power = f"POWER_{rows}x{columns}"
        self.pulse_width = f"mpw_CONSTRAINT_{rows}x1"
        self.passive = f"passive_POWER_{rows}x1"

        # Recovery and removal tables have their own, smaller transition axis
        self.constraint_slews = None
        if data.get("constraint_slews_ns") is not None:
            self.constraint_slews = axis(data["constraint_slews_ns"], "constraint_slews_ns")
            size = len(self.constraint_slews)
            self.constraint = f"recovery_CONSTRAINT_{size}x{size}"

    def templates(self):
        index_1 = f'index_1 ("{row_text(self.slews)}");'
        index_2 = f'index_2 ("{row_text(self.loads)}");'
        return [
            *group(f"lu_table_template ({self.delay})",
                   ["variable_1 : input_net_transition;",
                    "variable_2 : total_output_net_capacitance;", index_1, index_2]),
            *group(f"power_lut_template ({self.power})",
                   ["variable_1 : input_transition_time;",
                    "variable_2 : total_output_net_capacitance;", index_1, index_2]),
            *group(f"lu_table_template ({self.pulse_width})",
                   ["variable_1 : related_pin_transition;", index_1]),
            *group(f"power_lut_template ({self.passive})",
                   ["variable_1 : input_transition_time;", index_1]),
            *self.constraint_template(),
        ]

    def constraint_template(self):
        if self.constraint_slews is None:
            return []
        index = f'("{row_text(self.constraint_slews)}");'
        return group(f"lu_table_template ({self.constraint})",
                     ["variable_1 : constrained_pin_transition;",
                      "variable_2 : related_pin_transition;", f"index_1 {index}", f"index_2 {index}"])

    def constraint_2d(self, name, values, where):
        if self.constraint_slews is None:
            raise ValueError(f"{where}: the library has no constraint_slews_ns")
        size = len(self.constraint_slews)
        rows = table(values, size, size, where, signed=True)
        index = f'("{row_text(self.constraint_slews)}");'
        return group(f"{name} ({self.constraint})", [f"index_1 {index}", f"index_2 {index}", *values_lines(rows)])

    def table_2d(self, name, template, values, where, signed=False):
        rows = table(values, len(self.slews), len(self.loads), where, signed)
        return group(f"{name} ({template})",
                     [f'index_1 ("{row_text(self.slews)}");',
                      f'index_2 ("{row_text(self.loads)}");', *values_lines(rows)])

    def table_1d(self, name, template, values, where, signed=False):
        row = vector(values, len(self.slews), where, signed)
        return group(f"{name} ({template})",
                     [f'index_1 ("{row_text(self.slews)}");', *values_lines([row])])


def header(data):
    name = field(data, "library", "library")
    corner = field(data, "corner", name)
    corner_name = field(corner, "name", f"{name} corner")
    process = field(corner, "process", f"{name} corner")
    vdd = number(field(corner, "vdd", f"{name} corner"), f"{name} corner vdd")
    temp = number(field(corner, "temp", f"{name} corner"), f"{name} corner temp", signed=True)

    comment = (f"/* Generated by dual_latch.liberty from the project's ngspice characterisation "
               f"(dl char), corner {corner_name}: {process}, {num(vdd)} V, {num(temp)} C */")
    body = [
        "delay_model : table_lookup;",
        "capacitive_load_unit (1,pf);",
        'current_unit : "1uA";',
        'leakage_power_unit : "1pW";',
        'pulling_resistance_unit : "1kohm";',
        'time_unit : "1ns";',
        'voltage_unit : "1V";',
        "input_threshold_pct_fall : 50;",
        "input_threshold_pct_rise : 50;",
        "nom_process : 1;",
        f"nom_temperature : {num(temp)};",
        f"nom_voltage : {num(vdd)};",
        "output_threshold_pct_fall : 50;",
        "output_threshold_pct_rise : 50;",
        "slew_derate_from_library : 1;",
        "slew_lower_threshold_pct_fall : 20;",
        "slew_lower_threshold_pct_rise : 20;",
        "slew_upper_threshold_pct_fall : 80;",
        "slew_upper_threshold_pct_rise : 80;",
        *group(f"operating_conditions ({name})",
               ["process : 1;", f"temperature : {num(temp)};", f"voltage : {num(vdd)};"]),
        f"default_operating_conditions : {name};",
    ]
    return name, comment, body


def leakage_lines(cell, where):
    states = field(cell, "leakage_pw", where)
    if not isinstance(states, list) or not states:
        raise ValueError(f"{where}: leakage_pw must list at least one state")

    values = []
    groups = []
    for i, state in enumerate(states):
        state_where = f"{where} leakage_pw[{i}]"
        when = field(state, "when", state_where)
        value = number(field(state, "value", state_where), f"{state_where} value")
        values.append(value)
        groups += group("leakage_power ()", [f"value : {num(value)};", f'when : "{when}";'])

    return [f"cell_leakage_power : {num(sum(values) / len(values))};", *groups]


def ff_lines(cell, where):
    ff = field(cell, "ff", where)
    unknown = sorted(set(ff) - set(FF_ATTRIBUTES)) if isinstance(ff, dict) else []
    if unknown:
        raise ValueError(f"{where}: ff attribute {', '.join(unknown)} is not written")
    body = []
    for key in FF_ATTRIBUTES:
        if key in REQUIRED_FF or key in ff:
            body.append(f'{key} : "{field(ff, key, where + " ff")}";')
    return group("ff (IQ,IQN)", body)


def arc_lines(grid, arc, inputs, where):
    related = field(arc, "related_pin", where)
    timing_type = field(arc, "timing_type", where)
    arc_where = f"{where} {timing_type} arc from {related}"
    if related not in inputs:
        raise ValueError(f"{arc_where}: {related} is no input of the cell")
    if timing_type not in TIMING_TYPES:
        raise ValueError(f"{arc_where}: unknown timing_type {timing_type}")

    body = [f'related_pin : "{related}";']
    if timing_type in EDGE_TYPES:
        body.append("timing_sense : non_unate;")
    else:
        sense = field(arc, "timing_sense", arc_where)
        if sense != SENSES[timing_type]:
            raise ValueError(f"{arc_where}: timing_sense {sense}, expected {SENSES[timing_type]}")
        body.append(f"timing_sense : {sense};")
    body.append(f"timing_type : {timing_type};")

    # Write the needed tables and any other complete pair
    needed = NEEDED_TABLES[timing_type]
    for pair in (RISE_TABLES, FALL_TABLES):
        if pair[0] not in needed and all(arc.get(key) is None for _, key in pair):
            continue
        for name, key in pair:
            body += grid.table_2d(name, grid.delay, field(arc, key, arc_where), f"{arc_where} {key}")

    return group("timing ()", body)


def output_lines(grid, pin_name, pin, inputs, where):
    pin_where = f"{where} pin {pin_name}"
    function = field(pin, "function", pin_where)
    load = number(field(pin, "max_capacitance_pf", pin_where), f"{pin_where} max_capacitance_pf")
    body = ['direction : "output";', f'function : "{function}";', f"max_capacitance : {num(load)};"]

    # Add timing arcs
    arcs = field(pin, "arcs", pin_where)
    if not isinstance(arcs, list) or not arcs:
        raise ValueError(f"{pin_where}: arcs must list at least one arc")
    for arc in arcs:
        body += arc_lines(grid, arc, inputs, pin_where)

    # Add internal power
    energy = field(pin, "internal_energy_pj", pin_where)
    energy_where = f"{pin_where} internal_energy_pj"
    related = field(energy, "related_pin", energy_where)
    if related not in inputs:
        raise ValueError(f"{energy_where}: {related} is no input of the cell")
    power = [f'related_pin : "{related}";']
    for name, key in (("rise_power", "rise"), ("fall_power", "fall")):
        power += grid.table_2d(name, grid.power, field(energy, key, energy_where),
                               f"{energy_where} {key}", signed=True)
    body += group("internal_power ()", power)

    return group(f"pin ({pin_name})", body)


def clear_lines(grid, pin_name, pin, inputs, where):
    """Recovery, removal and low pulse width of an asynchronous clear, where the pin has them."""
    keys = ("recovery_ns", "removal_ns", "min_pulse_width_low_ns")
    if all(pin.get(key) is None for key in keys):
        return []
    related = field(pin, "related_pin", where)
    if related not in inputs or inputs[related].get("clock") is not True:
        raise ValueError(f"{where}: related_pin {related} is no clock input of the cell")
    body = []
    for timing_type, key in (("recovery_rising", "recovery_ns"), ("removal_rising", "removal_ns")):
        body += group("timing ()", [f'related_pin : "{related}";', f"timing_type : {timing_type};",
                                    *grid.constraint_2d("rise_constraint", field(pin, key, where),
                                                        f"{where} {key}")])
    width = [f'related_pin : "{pin_name}";', "timing_type : min_pulse_width;"]
    width += grid.table_1d("fall_constraint", grid.pulse_width, field(pin, "min_pulse_width_low_ns", where),
                           f"{where} min_pulse_width_low_ns")
    return body + group("timing ()", width)


def input_lines(grid, pin_name, pin, inputs, where):
    pin_where = f"{where} pin {pin_name}"
    rise = number(field(pin, "rise_capacitance_pf", pin_where), f"{pin_where} rise_capacitance_pf")
    fall = number(field(pin, "fall_capacitance_pf", pin_where), f"{pin_where} fall_capacitance_pf")
    clock = pin.get("clock") is True

    body = ["clock : true;"] if clock else []
    body += ['direction : "input";',
             f"capacitance : {num((rise + fall) / 2)};",
             f"rise_capacitance : {num(rise)};",
             f"fall_capacitance : {num(fall)};",
             f"max_transition : {num(grid.slews[-1])};"]
    if not clock:
        body += clear_lines(grid, pin_name, pin, inputs, pin_where)
        return group(f"pin ({pin_name})", body)

    period = number(field(pin, "min_period_ns", pin_where), f"{pin_where} min_period_ns")
    body.append(f"min_period : {num(period)};")

    # Add minimum pulse widths
    width = [f'related_pin : "{pin_name}";', "timing_type : min_pulse_width;"]
    for name, key in (("rise_constraint", "min_pulse_width_high_ns"),
                      ("fall_constraint", "min_pulse_width_low_ns")):
        width += grid.table_1d(name, grid.pulse_width, field(pin, key, pin_where), f"{pin_where} {key}")
    body += group("timing ()", width)

    # Add clock pin energy
    energy = field(pin, "internal_energy_pj", pin_where)
    energy_where = f"{pin_where} internal_energy_pj"
    power = []
    for name, key in (("rise_power", "rise"), ("fall_power", "fall")):
        power += grid.table_1d(name, grid.passive, field(energy, key, energy_where),
                               f"{energy_where} {key}", signed=True)
    body += group("internal_power ()", power)

    return group(f"pin ({pin_name})", body)


def cell_lines(grid, cell):
    name = field(cell, "name", "cell")
    area = number(field(cell, "area", name), f"{name} area")
    inputs = field(cell, "inputs", name)
    outputs = field(cell, "outputs", name)
    if not isinstance(inputs, dict) or not isinstance(outputs, dict) or not outputs:
        raise ValueError(f"{name}: inputs and outputs must map pin names to pins")

    body = [f"area : {num(area)};", *leakage_lines(cell, name), *ff_lines(cell, name)]
    for pin_name, pin in outputs.items():
        body += output_lines(grid, pin_name, pin, inputs, name)
    for pin_name, pin in inputs.items():
        body += input_lines(grid, pin_name, pin, inputs, name)

    return group(f"cell ({name})", body)


def library_text(data):
    """Liberty text of one characterised corner; raises ValueError on bad data."""
    if not isinstance(data, dict):
        raise ValueError("library: expected a mapping")
    name, comment, body = header(data)
    grid = Grid(data)

    body += grid.templates()
    cells = field(data, "cells", name)
    if not isinstance(cells, list) or not cells:
        raise ValueError(f"{name}: cells must list at least one cell")
    for cell in cells:
        body += cell_lines(grid, cell)

    return "\n".join([comment, *group(f"library ({name})", body)]) + "\n"


def write(path, data):
    text = library_text(data)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


class ReadError(ValueError):
    pass


def read_figures(path, cell):
    """Read back one cell's headline figures from a Liberty this module wrote."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"no Liberty {path}")
    text = path.read_text()
    start = text.find(f"cell ({cell})")
    if start < 0:
        raise ReadError(f"{path} has no cell {cell}")
    # Read each figure inside its own cell and pin, so that a missing one is not
    # taken from the group that follows
    end = text.find("\n  cell (", start + 1)
    body = text[start:end if end >= 0 else len(text)]
    value = r"([-+0-9.eE]+)"

    def pin(name):
        if f"pin ({name})" not in body:
            raise ReadError(f"{path}: {cell} has no pin {name}")
        begin = body.index(f"pin ({name})")
        following = body.find("pin (", begin + 1)
        return body[begin:following if following >= 0 else len(body)]

    def one(pattern, where):
        match = re.search(pattern, where, re.S)
        if match is None:
            raise ReadError(f"{path}: no {pattern.split(' ')[0]} for {cell}")
        return float(match.group(1))

    def first(kind, where):
        return one(kind + r" \(\w+\) \{.*?values \( \\\s*\"" + value, where)

    def numbers(text, kind):
        try:
            return [float(field) for field in text.split(",")]
        except ValueError:
            raise ReadError(f"{path}: {kind} of {cell} has a value that is not a number")

    def first_row(kind, where):
        """Load index and first row (sharpest CLK transition) of a 2-D table."""
        match = re.search(kind + r' \(\w+\) \{[^}]*?index_2 \("([^"]*)"\);\s*values \( \\\s*"([^"]*)"',
                          where, re.S)
        if match is None:
            raise ReadError(f"{path}: no {kind} table for {cell}")
        loads, row = numbers(match.group(1), kind), numbers(match.group(2), kind)
        if len(loads) != len(row):
            raise ReadError(f"{path}: {kind} of {cell} has {len(row)} values for {len(loads)} loads")
        return loads, row

    pin_q, pin_clk = pin("Q"), pin("CLK")
    loads, q_rise_row = first_row("rise_power", pin_q)
    fall_loads, q_fall_row = first_row("fall_power", pin_q)
    if fall_loads != loads:
        raise ReadError(f"{path}: rise_power and fall_power of {cell} have different loads")
    return {
        "area": one(r"area : " + value, body),
        "leakage_pw": one(r"cell_leakage_power : " + value, body),
        "clk_rise_capacitance_ff": one(r"rise_capacitance : " + value, pin_clk) * 1e3,
        "clk_fall_capacitance_ff": one(r"fall_capacitance : " + value, pin_clk) * 1e3,
        "min_period_ns": one(r"min_period : " + value, pin_clk),
        "max_capacitance_pf": {name: one(r"max_capacitance : " + value, pin(name)) for name in ("Q", "Q_N")},
        "min_pulse_high_ns": first("rise_constraint", pin_clk),
        "min_pulse_low_ns": first("fall_constraint", pin_clk),
        "clk_fall_pj": first("fall_power", pin_clk),
        "q_rise_ns": first("cell_rise", pin_q),
        "q_fall_ns": first("cell_fall", pin_q),
        "q_rise_pj": first("rise_power", pin_q),
        "q_fall_pj": first("fall_power", pin_q),
        "loads_pf": loads,
        "q_rise_pj_by_load": q_rise_row,
        "q_fall_pj_by_load": q_fall_row,
    }
