"""Static latch-pair dividers"""

from .layout import Device, Gate, PinBar, Plan, Strap, Track, Vertical

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

COLUMNS = [0.57, 1.65, 2.73, 3.81, 4.89]


def left(column):
    return round(COLUMNS[column] - 0.27, 3)


def right(column):
    return round(COLUMNS[column] + 0.27, 3)


def pair(names, widths, row, column, nets, gates):
    """An NMOS and a PMOS in one column: nets are (left, right) for N and P."""
    (n_left, n_right), (p_left, p_right) = nets
    n_gate, p_gate = gates
    return [
        Device(names[0], NMOS, widths[0], row, column, n_left, n_right, n_gate),
        Device(names[1], PMOS, widths[1], row, column, p_left, p_right, p_gate),
    ]


def div2s_x1_plan():
    lo, up = "lower", "upper"
    devices = (
        # clock inverter
        pair(("XN1", "XP1"), (0.30, 0.45), lo, 0, (("VSS", "CLKB"), ("VDD", "CLKB")), ("CLK", "CLK"))
        # first latch keeper, clocked half
        + pair(("XN5", "XP5"), (0.15, 0.15), lo, 1, (("VSS", "N4"), ("VDD", "P4")), ("CLK", "CLKB"))
        # first latch keeper, data half
        + pair(("XN4", "XP4"), (0.15, 0.15), lo, 2, (("N4", "M"), ("P4", "M")), ("MB", "MB"))
        # first latch transmission gate, open while CLK is low
        + pair(("XN2", "XP2"), (0.22, 0.30), lo, 3, (("M", "Q_N"), ("M", "Q_N")), ("CLKB", "CLK"))
        # first latch inverter
        + pair(("XN3", "XP3"), (0.22, 0.30), lo, 4, (("MB", "VSS"), ("MB", "VDD")), ("M", "M"))
        # second latch keeper, data half
        + pair(("XN8", "XP8"), (0.15, 0.15), up, 0, (("S", "N8"), ("S", "P8")), ("Q", "Q"))
        # second latch keeper, clocked half
        + pair(("XN9", "XP9"), (0.15, 0.15), up, 1, (("N8", "VSS"), ("P8", "VDD")), ("CLKB", "CLK"))
        # Q driver
        + pair(("XN7", "XP7"), (0.30, 0.45), up, 2, (("VSS", "Q"), ("VDD", "Q")), ("S", "S"))
        # Q_N driver, fed back to the first latch
        + pair(("XN10", "XP10"), (0.22, 0.30), up, 3, (("VSS", "Q_N"), ("VDD", "Q_N")), ("Q", "Q"))
        # second latch transmission gate, open while CLK is high
        + pair(("XN6", "XP6"), (0.22, 0.30), up, 4, (("MB", "S"), ("MB", "S")), ("CLK", "CLKB"))
    )

    # Split gates keep the NMOS net on a track two or more below the PMOS net
    gates = [
        Gate(lo, 0, "both", 1, "CLK"),
        Gate(lo, 1, "n", 1, "CLK"),
        Gate(lo, 1, "p", 3, "CLKB"),
        Gate(lo, 2, "both", 2, "MB"),
        Gate(lo, 3, "n", 3, "CLKB"),
        Gate(lo, 3, "p", 5, "CLK"),
        Gate(lo, 4, "both", 4, "M"),
        Gate(up, 0, "both", 5, "Q"),
        Gate(up, 1, "n", 1, "CLKB"),
        Gate(up, 1, "p", 4, "CLK"),
        Gate(up, 2, "both", 3, "S"),
        Gate(up, 3, "both", 5, "Q"),
        Gate(up, 4, "n", 2, "CLK"),
        Gate(up, 4, "p", 4, "CLKB"),
    ]

    tracks = [
        Track(lo, 1, "CLK", COLUMNS[0], right(1)),
        Track(lo, 1, "Q_N", right(3), 5.28),
        Track(lo, 2, "MB", COLUMNS[2], left(4)),
        Track(lo, 3, "CLKB", right(0), COLUMNS[3]),
        Track(lo, 4, "M", left(3), COLUMNS[4]),
        Track(lo, 5, "CLK", right(1), COLUMNS[3]),
        Track(up, 1, "CLKB", right(0), left(3)),
        Track(up, 2, "CLK", left(2), COLUMNS[4]),
        Track(up, 3, "S", left(0), right(4)),
        Track(up, 4, "CLK", COLUMNS[1], left(2)),
        Track(up, 4, "CLKB", left(3), COLUMNS[4]),
        Track(up, 5, "Q", COLUMNS[0], COLUMNS[3]),
    ]

    verticals = [
        Vertical(right(0), "CLKB", [(lo, "n"), (lo, "p"), (lo, 3), (up, 1)]),
        Vertical(right(1), "CLK", [(lo, 1), (lo, 5), (up, 4)]),
        Vertical(left(3), "M", [(lo, "n"), (lo, "p"), (lo, 4)]),
        Vertical(right(3), "Q_N", [(lo, "n"), (lo, "p"), (lo, 1), (up, "p"), (up, "n")]),
        Vertical(left(4), "MB", [(lo, "n"), (lo, "p"), (lo, 2), (up, "p"), (up, "n")]),
        Vertical(left(0), "S", [(up, "p"), (up, "n"), (up, 3)]),
        Vertical(left(2), "CLK", [(up, 4), (up, 2)]),
        Vertical(right(2), "Q", [(up, "p"), (up, "n"), (up, 5)]),
        Vertical(left(3), "CLKB", [(up, 4), (up, 1)]),
        Vertical(right(4), "S", [(up, "p"), (up, "n"), (up, 3)]),
    ]

    straps = [
        Strap(lo, "n", right(1), left(2), "N4"),
        Strap(lo, "p", right(1), left(2), "P4"),
        Strap(lo, "n", right(2), left(3), "M"),
        Strap(lo, "p", right(2), left(3), "M"),
        Strap(up, "n", right(0), left(1), "N8"),
        Strap(up, "p", right(0), left(1), "P8"),
    ]

    # Pin bars reach two crossings of the 0.48 x 0.42 grid
    bars = [
        PinBar("CLK", lo, 1.44, 0.83, 1.27),
        PinBar("Q_N", lo, 5.28, 0.97, 1.69),
    ]
    pins = {"CLK": (1.44, 1.05), "Q_N": (5.28, 1.05), "Q": (1.44, 7.56 - 2.57)}

    directions = {"CLK": "INPUT", "Q": "OUTPUT", "Q_N": "OUTPUT"}
    return Plan("DIV2S_X1", 12, COLUMNS, devices, gates, tracks, verticals, straps, pins,
                directions, bars, ports=["CLK", "Q", "Q_N", "VDD", "VSS"],
                start={"S": "vdd", "Q": "0", "Q_N": "vdd", "M": "vdd", "MB": "0"},
                functions={"Q": "IQ", "Q_N": "IQN"}, next_state="IQN")
