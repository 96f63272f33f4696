"""Static latch-pair dividers"""

from . import template as tp
from .layout import GAP_Y, N_LAND_Y, P_LAND_Y, Mos, Plan, row_y

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# Routing levels in row coordinates: beside the VSS rail and beside the NMOS
# band, beside the PMOS band and beside the VDD rail. A supply column blocks the
# levels beside the rails, so only the band-side levels pass it.
RAIL_OUT, BAND_OUT = 0.505, 0.875
BAND_IN, RAIL_IN = 2.80, 3.275
RAIL_TRACK = 0.21

# Contact and gate columns alternate 0.285 um apart; a diffusion break is 0.51 um
FIRST = 0.39
PITCH = 0.285
BREAK = 0.51

# A gate pad beside a supply column moves this far off its column, clear of the
# supply's Activ; the clock inverter's pad sits this far from its supply column
BESIDE_SUPPLY = 0.10
INVERTER_PAD = 0.37

# Clock lines over the internal contact columns of the keepers. CLK steps left
# in the lower row, away from CLKB, since their coupling swings twice the supply.
CLK_X = 1.42
CLK_LOWER_X = 1.22
CLKB_X = 2.21

# A pin's column widens this far to reach the nearest vertical track
PIN_SHIFT = 0.03
LAND_REACH = ((N_LAND_Y - 0.07, N_LAND_Y + 0.07), (P_LAND_Y - 0.13, P_LAND_Y + 0.11))

# A via pad that holds Metal1's least area on its own
TALL_PAD = (0.21, 0.45)

WIDTHS = {
    "clock": (0.15, 0.15),
    "gate": (0.15, 0.15),
    "inverter": (0.22, 0.30),
    "keeper": (0.15, 0.15),
    "driver": (0.40, 0.50),
    "feedback": (0.22, 0.30),
    "nand": (0.33, 0.45),
    "nand_reset": (0.33, 0.15),
    "keeper_reset": (0.15, 0.15),
    "reset_driver": (0.45, 0.60),
    "reset_feedback": (0.34, 0.45),
}


def column(index):
    return round(FIRST + PITCH * index, 3)


def widen_lands(cell, row, x):
    """Metal1 at x over both lands of a column, clear of the pads in the gap."""
    for low, high in LAND_REACH:
        cell.metal1(row, [(x, low), (x, high)])


def pair(names, role, nets, gates):
    """An NMOS and a PMOS: nets are (drain, source) of each, gates (NMOS, PMOS)."""
    wn, wp = WIDTHS[role]
    (n_drain, n_source), (p_drain, p_source) = nets
    return [Mos(names[0], NMOS, wn, n_drain, gates[0], n_source),
            Mos(names[1], PMOS, wp, p_drain, gates[1], p_source)]


DEVICES = (
    # clock inverter
    pair(("XN1", "XP1"), "clock", (("CLKB", "VSS"), ("CLKB", "VDD")), ("CLK", "CLK"))
    # first latch, transparent while CLK is low
    + pair(("XN2", "XP2"), "gate", (("M", "Q_N"), ("M", "Q_N")), ("CLKB", "CLK"))
    + pair(("XN3", "XP3"), "inverter", (("MB", "VSS"), ("MB", "VDD")), ("M", "M"))
    + pair(("XN5", "XP5"), "keeper", (("M", "N4"), ("M", "P4")), ("CLK", "CLKB"))
    + pair(("XN4", "XP4"), "keeper", (("N4", "VSS"), ("P4", "VDD")), ("MB", "MB"))
    # second latch, transparent while CLK is high
    + pair(("XN6", "XP6"), "gate", (("S", "MB"), ("S", "MB")), ("CLK", "CLKB"))
    + pair(("XN7", "XP7"), "driver", (("Q", "VSS"), ("Q", "VDD")), ("S", "S"))
    + pair(("XN9", "XP9"), "keeper", (("S", "N8"), ("S", "P8")), ("CLKB", "CLK"))
    + pair(("XN8", "XP8"), "keeper", (("N8", "VSS"), ("P8", "VDD")), ("Q", "Q"))
    # inverted output, fed back to the first latch
    + pair(("XN10", "XP10"), "feedback", (("Q_N", "VSS"), ("Q_N", "VDD")), ("Q", "Q"))
)


def place(cell, row, gates, lands, supplies, at=column):
    """Transistor pairs at gate columns, contact columns and supply columns."""
    for index, (n, p) in gates.items():
        cell.mos(row, n, at(index))
        cell.mos(row, p, at(index))
    for index, alone in lands.items():
        for band in ("n", "p"):
            cell.land(row, band, at(index), alone=alone)
    for x in supplies:
        cell.supply(row, "n", x)
        cell.supply(row, "p", x)


def first_latch(cell, row, x, mb_x, clk_x, clkb_x):
    """The Q_N inverter, the first latch's gate and keeper, and the M half of its inverter at columns x(0) to x(9)."""
    place(cell, row, {1: ("XN10", "XP10"), 3: ("XN2", "XP2"), 5: ("XN5", "XP5"),
                      7: ("XN4", "XP4"), 9: ("XN3", "XP3")},
          {2: False, 4: False, 6: True}, [x(0), x(8)], at=x)

    # Link Q_N and M through the gap, and run M to the latch's inverter
    for index in (2, 4):
        cell.metal1(row, [(x(index), N_LAND_Y), (x(index), P_LAND_Y)])
    cell.metal1(row, [(x(4), GAP_Y), (x(9), GAP_Y)])
    cell.join(row, "XN3", "XP3")
    cell.pad(row, x(9), GAP_Y)

    # Take MB from its P land past the VSS column to the keeper's data gate
    keeper_data = x(7) - BESIDE_SUPPLY
    cell.join(row, "XN4", "XP4")
    cell.gate(row, "XP4", [(x(7), BAND_IN), (keeper_data, BAND_IN)], pad=True)
    cell.metal1(row, [(mb_x, P_LAND_Y), (mb_x, BAND_IN), (keeper_data, BAND_IN)])
    cell.join(row, "XN10", "XP10")

    # Clock the transmission gate and the keeper's clocked half
    cell.gate(row, "XN2", [(x(3), BAND_OUT)], pad=True)
    cell.gate(row, "XP2", [(x(3), BAND_IN)], pad=True)
    cell.gate(row, "XN5", [(x(5), RAIL_OUT)], pad=True)
    cell.gate(row, "XP5", [(x(5), RAIL_IN)], pad=True)
    cell.metal1(row, [(x(3), BAND_IN), (clk_x, BAND_IN)])
    cell.via(row, clk_x, BAND_IN, metal1=TALL_PAD)
    cell.metal1(row, [(clk_x, RAIL_OUT), (x(5), RAIL_OUT)])
    cell.via(row, clk_x, RAIL_OUT)
    cell.metal1(row, [(x(3), BAND_OUT), (clkb_x, BAND_OUT)])
    cell.via(row, clkb_x, BAND_OUT)
    cell.metal1(row, [(x(5), RAIL_IN), (clkb_x, RAIL_IN)], RAIL_TRACK)
    cell.via(row, clkb_x, RAIL_IN)

    cell.label("Q_N", row, x(2), GAP_Y)


def draw_lower(cell):
    """The Q_N inverter and the first latch, one diffusion strip a band."""
    row, x = "lower", column
    first_latch(cell, row, x, x(10), CLK_LOWER_X, CLKB_X)

    # Link MB on Metal2
    for band in ("n", "p"):
        cell.land(row, band, x(10), alone=True)
    for y in (N_LAND_Y, P_LAND_Y):
        cell.via(row, x(10), y)

    # Bring Q down to the Q_N inverter's gate
    q_pad = x(1) + 0.085
    cell.gate(row, "XP10", [(x(1), BAND_IN), (q_pad, BAND_IN)], pad=True)
    cell.metal1(row, [(x(0), BAND_IN), (q_pad, BAND_IN)])
    cell.via(row, x(0), BAND_IN)


def draw_upper(cell):
    """The second latch, then the clock inverter in a strip of its own."""
    row, x = "upper", column
    place(cell, row, {1: ("XN7", "XP7"), 3: ("XN8", "XP8"), 5: ("XN9", "XP9"), 7: ("XN6", "XP6")},
          {0: True, 4: True, 6: False, 8: False}, [x(2)])
    vss = x(8) + BREAK + PITCH
    clock = vss + PITCH
    clkb = clock + PITCH
    cell.mos(row, "XN1", clock)
    cell.mos(row, "XP1", clock)
    cell.supply(row, "n", vss)
    cell.supply(row, "p", vss)
    for band in ("n", "p"):
        cell.land(row, band, clkb)

    # Link S and CLKB through the gap, and run S to the driver
    for at in (x(6), clkb):
        cell.metal1(row, [(at, N_LAND_Y), (at, P_LAND_Y)])
    cell.metal1(row, [(x(1), GAP_Y), (x(6), GAP_Y)])
    cell.join(row, "XN7", "XP7")
    cell.pad(row, x(1), GAP_Y)

    # Take Q past the VSS column to the keeper's data gate, on a track that is also the pin
    keeper_data = x(3) + BESIDE_SUPPLY
    for y in (N_LAND_Y, P_LAND_Y):
        cell.via(row, x(0), y)
    cell.join(row, "XN8", "XP8")
    cell.gate(row, "XP8", [(x(3), BAND_IN), (keeper_data, BAND_IN)], pad=True)
    cell.metal1(row, [(x(0), P_LAND_Y), (x(0), BAND_IN), (keeper_data, BAND_IN)])

    # Link MB through the gap, and take it beside the P land to the line from below
    cell.metal1(row, [(x(8), N_LAND_Y), (x(8), P_LAND_Y), (x(10), P_LAND_Y)])
    cell.via(row, x(10), P_LAND_Y)

    # Clock the keeper's clocked half, the transmission gate and the clock inverter
    cell.gate(row, "XN9", [(x(5), RAIL_OUT)], pad=True)
    cell.gate(row, "XP9", [(x(5), RAIL_IN)], pad=True)
    cell.gate(row, "XN6", [(x(7), BAND_OUT)], pad=True)
    cell.gate(row, "XP6", [(x(7), BAND_IN)], pad=True)
    cell.join(row, "XN1", "XP1")
    inverter = vss + INVERTER_PAD
    cell.gate(row, "XN1", [(clock, BAND_OUT), (inverter, BAND_OUT)], pad=True)
    cell.metal1(row, [(CLK_X, RAIL_IN), (x(5), RAIL_IN)], RAIL_TRACK)
    cell.via(row, CLK_X, RAIL_IN)
    cell.metal1(row, [(CLK_X, BAND_OUT), (inverter, BAND_OUT)])
    cell.via(row, CLK_X, BAND_OUT)
    cell.metal1(row, [(x(5), RAIL_OUT), (CLKB_X, RAIL_OUT)])
    cell.via(row, CLKB_X, RAIL_OUT)
    cell.metal1(row, [(CLKB_X, BAND_IN), (clkb, BAND_IN), (clkb, P_LAND_Y)])
    cell.via(row, CLKB_X, BAND_IN)

    cell.label("Q", row, x(2), BAND_IN)
    cell.label("CLK", row, x(6), BAND_OUT)


def draw_div2s_x1(cell):
    draw_lower(cell)
    draw_upper(cell)
    lower = lambda y: row_y("lower", y)
    upper = lambda y: row_y("upper", y)
    cell.metal2(column(0), lower(BAND_IN), upper(N_LAND_Y))
    cell.metal2(CLK_LOWER_X, lower(RAIL_OUT), tp.VDD_RAIL_Y)
    cell.metal2_jog(tp.VDD_RAIL_Y, CLK_LOWER_X, CLK_X)
    cell.metal2(CLK_X, tp.VDD_RAIL_Y, upper(BAND_OUT))
    cell.metal2(CLKB_X, lower(BAND_OUT), upper(RAIL_OUT))
    cell.metal2(column(10), lower(N_LAND_Y), upper(P_LAND_Y))


# Leakage states in Liberty's terms, with the nets each holds. The first term is CLK.
LEAKAGE_STATES = {
    "!CLK&!Q&Q_N": {"M": "vdd", "MB": "0", "S": "vdd", "Q": "0", "Q_N": "vdd"},
    "CLK&Q&!Q_N": {"M": "vdd", "MB": "0", "S": "0", "Q": "vdd", "Q_N": "0"},
    "!CLK&Q&!Q_N": {"M": "0", "MB": "vdd", "S": "0", "Q": "vdd", "Q_N": "0"},
    "CLK&!Q&Q_N": {"M": "0", "MB": "vdd", "S": "vdd", "Q": "0", "Q_N": "vdd"},
}


# Largest load in pF on each output at which min_period holds. Q and Q_N lie
# inside the divide loop: 8 fF on Q takes the next stage's CLK (4.9 fF) and a
# short route, and Q_N, the feedback into the first latch, takes a pin stub only.
MAX_LOAD = {"Q": 0.008, "Q_N": 0.001}


def div2s_x1_plan():
    return Plan("DIV2S_X1", 9, DEVICES, {"CLK": "INPUT", "Q": "OUTPUT", "Q_N": "OUTPUT"},
                ports=["CLK", "Q", "Q_N", "VDD", "VSS"], draw=draw_div2s_x1,
                start={"S": "vdd", "Q": "0", "Q_N": "vdd", "M": "vdd", "MB": "0"},
                functions={"Q": "IQ", "Q_N": "IQN"}, next_state="IQN",
                leakage_states=LEAKAGE_STATES, max_load=MAX_LOAD)


# DIV2SR_X1 holds the clock inverter at the left end of the lower row, where it
# shares the Q_N inverter's supply column, so the rest of that row is DIV2S_X1's
# moved two columns right. Its Metal2 lines, left to right:
RESET_Q_X = 1.12
RESET_CLK_X = 1.79
RESET_CLKB_X = 2.78
RESET_MB_X = 3.24
RESET_RB_X = 3.90

# Gate pads off their columns: Q's in the lower gap clear of the Q_N link, S's
# in the upper gap clear of the Q link, CLKB's in the upper row clear of Q's pad
RESET_Q_PAD = 1.12
RESET_S_PAD = 0.79
RESET_CLKB_PAD = 1.835

# The RESET_B track in the upper row runs 1.5 um beside the VSS rail, so it keeps
# M1.e's 0.22 um from the rail; the NAND's RESET_B pad reaches left for its area
RESET_RAIL_OUT = RAIL_OUT + 0.02
RESET_PAD_REACH = 3.66

DEVICES_RESET = (
    pair(("XN1", "XP1"), "clock", (("CLKB", "VSS"), ("CLKB", "VDD")), ("CLK", "CLK"))
    # first latch, with a NAND in place of its inverter
    + pair(("XN2", "XP2"), "gate", (("M", "Q_N"), ("M", "Q_N")), ("CLKB", "CLK"))
    + pair(("XN3", "XP3"), "nand", (("X1", "VSS"), ("MB", "VDD")), ("M", "M"))
    + pair(("XN11", "XP11"), "nand_reset", (("MB", "X1"), ("MB", "VDD")), ("RESET_B", "RESET_B"))
    + pair(("XN5", "XP5"), "keeper", (("M", "N4"), ("M", "P4")), ("CLK", "CLKB"))
    + pair(("XN4", "XP4"), "keeper", (("N4", "VSS"), ("P4", "VDD")), ("MB", "MB"))
    # second latch, its keeper a clocked NAND of Q and RESET_B
    + pair(("XN6", "XP6"), "gate", (("S", "MB"), ("S", "MB")), ("CLK", "CLKB"))
    + pair(("XN7", "XP7"), "reset_driver", (("Q", "VSS"), ("Q", "VDD")), ("S", "S"))
    + pair(("XN12", "XP12"), "keeper_reset", (("S", "Y8"), ("S", "MB")), ("RESET_B", "RESET_B"))
    + pair(("XN9", "XP9"), "keeper", (("Y8", "N8"), ("S", "P8")), ("CLKB", "CLK"))
    + pair(("XN8", "XP8"), "keeper", (("N8", "VSS"), ("P8", "VDD")), ("Q", "Q"))
    # inverted output, fed back to the first latch
    + pair(("XN10", "XP10"), "reset_feedback", (("Q_N", "VSS"), ("Q_N", "VDD")), ("Q", "Q"))
)


def draw_lower_reset(cell):
    """The clock inverter, the Q_N inverter and the first latch with its NAND, one strip a band."""
    row, x = "lower", column
    first_latch(cell, row, lambda index: x(index + 2), x(12), RESET_CLK_X, RESET_CLKB_X)

    # Place the clock inverter and the NAND's RESET_B half
    for name, index in (("XN1", 1), ("XP1", 1), ("XN11", 13), ("XP11", 13)):
        cell.mos(row, name, x(index))
    for band in ("n", "p"):
        cell.land(row, band, x(0))
    cell.land(row, "p", x(12))
    cell.land(row, "n", x(14))
    cell.supply(row, "p", x(14))

    # Link CLKB through the gap and take it along the NMOS side to its line
    cell.metal1(row, [(x(0), P_LAND_Y), (x(0), N_LAND_Y), (x(0), BAND_OUT), (x(5), BAND_OUT)])

    # Clock the inverter from the PMOS side
    inverter = x(1) - BESIDE_SUPPLY
    cell.join(row, "XN1", "XP1")
    cell.gate(row, "XP1", [(x(1), BAND_IN), (inverter, BAND_IN)], pad=True)
    cell.metal1(row, [(inverter, BAND_IN), (x(5), BAND_IN)])

    # Widen Q_N's lands onto the x = 1.44 track, so that its pin covers the grid
    widen_lands(cell, row, x(4) - PIN_SHIFT)

    # Bring Q down to the Q_N inverter's gate in the gap
    cell.gate(row, "XP10", [(x(3), GAP_Y), (RESET_Q_PAD, GAP_Y)], pad=True)
    cell.via(row, RESET_Q_PAD, GAP_Y, metal1=TALL_PAD)

    # Join the NAND's two MB columns, and lift MB to its line
    cell.metal1(row, [(x(12), P_LAND_Y), (x(14), P_LAND_Y), (x(14), N_LAND_Y)])
    cell.via(row, RESET_MB_X, BAND_IN)

    # Gate the NAND's RESET_B half from its line
    cell.join(row, "XN11", "XP11")
    cell.gate(row, "XP11", [(x(13), RAIL_IN), (RESET_RB_X, RAIL_IN)], pad=True)
    cell.metal1(row, [(RESET_PAD_REACH, RAIL_IN), (RESET_RB_X, RAIL_IN)], RAIL_TRACK)
    cell.via(row, RESET_RB_X, RAIL_IN)


def draw_upper_reset(cell):
    """The second latch with its NAND keeper, whose NMOS and PMOS columns differ."""
    row, x = "upper", column
    place(cell, row, {1: ("XN7", "XP7"), 3: ("XN8", "XP8"), 9: ("XN6", "XP6")},
          {0: False, 4: True, 8: False, 10: True}, [x(2)])
    for name, index in (("XN9", 5), ("XN12", 7), ("XP9", 7), ("XP12", 11)):
        cell.mos(row, name, x(index))
    for index in (6, 12):
        cell.land(row, "p", x(index))

    # Link Q through the gap, and take it past the VSS column to the keeper's data gate
    keeper_data = x(3) + BESIDE_SUPPLY
    cell.metal1(row, [(x(0), N_LAND_Y), (x(0), P_LAND_Y), (x(0), BAND_IN), (keeper_data, BAND_IN)])
    widen_lands(cell, row, x(0) + PIN_SHIFT)
    cell.join(row, "XN8", "XP8")
    cell.gate(row, "XP8", [(x(3), BAND_IN), (keeper_data, BAND_IN)], pad=True)
    cell.via(row, RESET_Q_X, BAND_IN)

    # Run S from the driver's gate to both S columns
    cell.join(row, "XN7", "XP7")
    cell.gate(row, "XP7", [(x(1), GAP_Y), (RESET_S_PAD, GAP_Y)], pad=True)
    cell.metal1(row, [(RESET_S_PAD, GAP_Y), (x(12), GAP_Y), (x(12), P_LAND_Y)])
    cell.metal1(row, [(x(8), N_LAND_Y), (x(8), P_LAND_Y)])

    # Join the keeper's two P8 columns over the CLKB gate
    cell.metal1(row, [(x(4), P_LAND_Y), (x(6), P_LAND_Y)])

    # Link MB on Metal2
    for y in (N_LAND_Y, P_LAND_Y):
        cell.via(row, x(10), y)

    # Clock both CLKB gates from the PMOS side
    cell.gate(row, "XN9", [(x(5), BAND_IN), (RESET_CLKB_PAD, BAND_IN)], pad=True)
    cell.gate(row, "XP6", [(x(9), BAND_IN)], pad=True)
    cell.metal1(row, [(RESET_CLKB_PAD, BAND_IN), (x(9), BAND_IN)])
    cell.via(row, RESET_CLKB_X, BAND_IN)

    # Clock the CLK gates on both sides
    cell.gate(row, "XP9", [(x(7), RAIL_IN)], pad=True)
    cell.gate(row, "XN6", [(x(9), BAND_OUT)], pad=True)
    cell.metal1(row, [(RESET_CLK_X, RAIL_IN), (x(7), RAIL_IN)], RAIL_TRACK)
    cell.via(row, RESET_CLK_X, RAIL_IN)
    cell.metal1(row, [(RESET_CLK_X, BAND_OUT), (x(9), BAND_OUT)])
    cell.via(row, RESET_CLK_X, BAND_OUT)

    # Gate both RESET_B devices from the NMOS side
    cell.gate(row, "XN12", [(x(7), RESET_RAIL_OUT)], pad=True)
    cell.gate(row, "XP12", [(x(11), RESET_RAIL_OUT)], pad=True)
    cell.metal1(row, [(x(7), RESET_RAIL_OUT), (RESET_RB_X, RESET_RAIL_OUT)])
    cell.via(row, RESET_RB_X, RESET_RAIL_OUT)

    cell.label("Q", row, x(2), BAND_IN)
    cell.label("CLK", row, x(7), BAND_OUT)
    cell.label("RESET_B", row, x(11), RESET_RAIL_OUT)


def draw_div2sr_x1(cell):
    draw_lower_reset(cell)
    draw_upper_reset(cell)
    lower = lambda y: row_y("lower", y)
    upper = lambda y: row_y("upper", y)
    cell.metal2(RESET_Q_X, lower(GAP_Y), upper(BAND_IN))
    cell.metal2(RESET_CLK_X, lower(RAIL_OUT), upper(BAND_OUT))
    cell.metal2(RESET_CLKB_X, lower(BAND_OUT), upper(BAND_IN))
    cell.metal2(RESET_MB_X, lower(BAND_IN), upper(N_LAND_Y))
    cell.metal2(RESET_RB_X, lower(RAIL_IN), upper(RESET_RAIL_OUT))


# Leakage states with RESET_B high in DIV2S_X1's order, then the two reset states
LEAKAGE_STATES_RESET = {
    "!CLK&RESET_B&!Q&Q_N": {"M": "vdd", "MB": "0", "S": "vdd", "Q": "0", "Q_N": "vdd"},
    "CLK&RESET_B&Q&!Q_N": {"M": "vdd", "MB": "0", "S": "0", "Q": "vdd", "Q_N": "0"},
    "!CLK&RESET_B&Q&!Q_N": {"M": "0", "MB": "vdd", "S": "0", "Q": "vdd", "Q_N": "0"},
    "CLK&RESET_B&!Q&Q_N": {"M": "0", "MB": "vdd", "S": "vdd", "Q": "0", "Q_N": "vdd"},
    "!CLK&!RESET_B&!Q&Q_N": {"M": "vdd", "MB": "vdd", "S": "vdd", "Q": "0", "Q_N": "vdd"},
    "CLK&!RESET_B&!Q&Q_N": {"M": "0", "MB": "vdd", "S": "vdd", "Q": "0", "Q_N": "vdd"},
}


def div2sr_x1_plan():
    return Plan("DIV2SR_X1", 10, DEVICES_RESET,
                {"CLK": "INPUT", "RESET_B": "INPUT", "Q": "OUTPUT", "Q_N": "OUTPUT"},
                ports=["CLK", "RESET_B", "Q", "Q_N", "VDD", "VSS"], draw=draw_div2sr_x1,
                start={"S": "vdd", "Q": "0", "Q_N": "vdd", "M": "vdd", "MB": "0"},
                functions={"Q": "IQ", "Q_N": "IQN"}, next_state="IQN",
                leakage_states=LEAKAGE_STATES_RESET, clear="!RESET_B", max_load=MAX_LOAD)
