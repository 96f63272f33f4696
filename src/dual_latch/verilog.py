"""Verilog models"""

from pathlib import Path

from . import liberty
from .liberty import field

EDGES = {"rising_edge": "posedge"}
CLEAR_TYPES = ("clear", "preset")
CLEAR_TABLES = {"clear": "cell_fall_ns", "preset": "cell_rise_ns"}
NEXT_STATES = {"IQN": "~state"}
DRIVERS = {"IQ": "buf", "IQN": "not"}
INVERSE = {"IQ": "IQN", "IQN": "IQ"}


def specify_delay(table):
    """The table's value at the middle grid point, [2][2] of a 5x5 table."""
    if not table or not table[len(table) // 2]:
        raise ValueError("specify_delay: empty table")
    row = table[len(table) // 2]
    return row[len(row) // 2]


def ports(cell, name):
    outputs = field(cell, "outputs", name)
    inputs = field(cell, "inputs", name)
    if not isinstance(outputs, dict) or not isinstance(inputs, dict) or not outputs:
        raise ValueError(f"{name}: inputs and outputs must map pin names to pins")
    return outputs, inputs


def clear_of(ff, name, inputs):
    """The clear input, its edge and its active test, from an ff clear of PIN or !PIN."""
    expression = ff["clear"]
    if not isinstance(expression, str):
        raise ValueError(f"{name}: ff clear {expression!r} is not modelled")
    pin = expression[1:] if expression.startswith("!") else expression
    if pin not in inputs:
        raise ValueError(f"{name}: ff clear {expression} is no input pin")
    if expression.startswith("!"):
        return pin, "negedge", f"!{pin}"
    return pin, "posedge", pin


def state_lines(cell, name, inputs):
    ff = field(cell, "ff", name)
    clock = field(ff, "clocked_on", f"{name} ff")
    next_state = field(ff, "next_state", f"{name} ff")
    unknown = sorted(set(ff) - {"clocked_on", "next_state", "clear"})
    if unknown:
        raise ValueError(f"{name}: ff attribute {', '.join(unknown)} is not modelled")
    if next_state not in NEXT_STATES:
        raise ValueError(f"{name}: ff next_state {next_state} is not modelled")
    if clock not in inputs:
        raise ValueError(f"{name}: ff clocked_on {clock} is no input pin")
    clear = clear_of(ff, name, inputs) if "clear" in ff else None
    others = [pin for pin in inputs if pin != clock and (clear is None or pin != clear[0])]
    if others:
        raise ValueError(f"{name}: input {', '.join(others)} is not modelled")

    if clear is None:
        return clock, clear, [
            "\t// Start at state 0: the cell has no reset and powers up unknown",
            "\treg state = 1'b0;",
            "",
            f"\talways @(posedge {clock})",
            f"\t\tstate <= {NEXT_STATES[next_state]};",
        ]
    pin, edge, active = clear
    return clock, clear, [
        "\t// The cell powers up unknown until its clear sets state 0",
        "\treg state;",
        "",
        f"\talways @(posedge {clock} or {edge} {pin})",
        f"\t\tif ({active})",
        "\t\t\tstate <= 1'b0;",
        "\t\telse",
        f"\t\t\tstate <= {NEXT_STATES[next_state]};",
    ]


def driver_lines(outputs, name):
    lines = []
    for pin_name, pin in outputs.items():
        function = field(pin, "function", f"{name} pin {pin_name}")
        if function not in DRIVERS:
            raise ValueError(f"{name} pin {pin_name}: function {function} is not modelled")
        lines.append(f"\t{DRIVERS[function]} ({pin_name}, state);")
    return lines


def path_lines(outputs, clock, clear, name, library_data):
    grid = liberty.Grid(library_data)
    rows, columns = len(grid.slews), len(grid.loads)
    by_function = {field(pin, "function", name): pin_name for pin_name, pin in outputs.items()}

    lines = []
    for pin_name, pin in outputs.items():
        where = f"{name} pin {pin_name}"

        # Name the complement as data source
        source = by_function.get(INVERSE[pin["function"]], f"~{pin_name}")

        for arc in field(pin, "arcs", where):
            related = field(arc, "related_pin", where)
            timing_type = field(arc, "timing_type", where)
            arc_where = f"{where} {timing_type} arc from {related}"
            if timing_type in CLEAR_TYPES:
                if clear is None or related != clear[0]:
                    raise ValueError(f"{arc_where}: {related} is not the ff clear")
                key = CLEAR_TABLES[timing_type]
                delay = specify_delay(liberty.table(field(arc, key, arc_where), rows, columns, f"{arc_where} {key}"))
                lines.append(f"\t\t({clear[1]} {related} => ({pin_name} : 1'b0)) = {delay:.4f};")
                continue
            if timing_type not in EDGES:
                raise ValueError(f"{arc_where}: unknown timing_type {timing_type}, only rising_edge is modelled")
            if related != clock:
                raise ValueError(f"{arc_where}: {related} is not the ff clock {clock}")

            rise = specify_delay(liberty.table(field(arc, "cell_rise_ns", arc_where), rows, columns,
                                               f"{arc_where} cell_rise_ns"))
            fall = specify_delay(liberty.table(field(arc, "cell_fall_ns", arc_where), rows, columns,
                                               f"{arc_where} cell_fall_ns"))
            lines.append(f"\t\t({EDGES[timing_type]} {related} => ({pin_name} : {source})) = "
                         f"({rise:.4f}, {fall:.4f});")
    return lines


def module_text(cell, library_data):
    """Behavioural Verilog of a divider cell with delays from its Liberty tables."""
    name = field(cell, "name", "cell")
    library = field(library_data, "library", "library")
    outputs, inputs = ports(cell, name)
    clock, clear, state = state_lines(cell, name, inputs)
    drivers = driver_lines(outputs, name)
    paths = path_lines(outputs, clock, clear, name, library_data)

    lines = [
        f"// {name} generated by dual_latch.verilog (dl char) with the delays of Liberty {library}",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {name} ({', '.join([*outputs, *inputs])});",
        "",
        f"\toutput {', '.join(outputs)};",
        f"\tinput {', '.join(inputs)};",
        "",
        "\t// Function",
        *state,
        "",
        *drivers,
        "",
        "\t// Timing",
        "\tspecify",
        *paths,
        "\tendspecify",
        "",
        "endmodule",
        "`endcelldefine",
    ]
    return "\n".join(lines) + "\n"


def write(path, cell, library_data):
    text = module_text(cell, library_data)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
