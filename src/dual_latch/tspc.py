"""True single-phase clock dividers"""

from .layout import GAP_Y, LAND, N_LAND_Y, P_LAND_Y, POLY_PAD, VIA1_PAD, Mos, Plan, row_y
from .static import BAND_IN, BAND_OUT, BESIDE_SUPPLY, BREAK, NMOS, PITCH, PMOS, RAIL_IN, RAIL_OUT, RAIL_TRACK

SITES = 7

# The lower row holds the second and third stages on one NMOS strip of nine
# columns. The upper row holds the Q_N inverter and, after a diffusion break, the
# Q driver and the first stage.
LOWER_FIRST = 0.54
UPPER_FIRST = 0.285

# Metal2 lines across the VDD rail, left to right
X_LINE = 1.80
CLK_LINE = 2.40
A_LINE = 3.10

# CLK reaches XN4's pad beside the VSS rail and steps up to the band-side track
# short of the VSS column, since XN4 is too wide for a pad beside its band. XN3's
# pad hangs below that track, clear of XN3's Activ and diagonally clear of the
# VSS column's Metal1, and CLK's via sits beside it.
CLK_STEP = 1.25
CLK_PAD_Y = 0.82

# Q_N's pin reaches this far right along the upper gap
Q_N_REACH = 0.96

# A's via pads stand upright, clear of the cell's side
EDGE_PAD = (0.21, 0.29)

# X's pad in the upper gap reaches right for Metal1's least area
X_PAD_REACH = 0.10

WIDTHS = {
    "first_p": 0.50,
    "first_n": 0.22,
    "second_p": 0.30,
    "second_n": 0.40,
    "third_p": 0.50,
    "third_n": 0.40,
    "driver": (0.50, 0.70),
    "inverter": (0.22, 0.30),
}


def lower(index):
    return round(LOWER_FIRST + PITCH * index, 3)


def upper(index):
    """Upper row columns, from index 3 past the break after the Q_N inverter."""
    x = UPPER_FIRST + PITCH * index
    return round(x if index < 3 else x + BREAK - PITCH, 3)


def mos(name, role, drain, gate, source):
    width = WIDTHS[role]
    model = NMOS if name.startswith("XN") else PMOS
    return Mos(name, model, width, drain, gate, source)


def pair(names, role, drain, gate):
    wn, wp = WIDTHS[role]
    return [Mos(names[0], NMOS, wn, drain, gate, "VSS"), Mos(names[1], PMOS, wp, drain, gate, "VDD")]


DEVICES = [
    # first stage, follows the inverse of X while CLK is low
    mos("XP1", "first_p", "P1", "X", "VDD"),
    mos("XP2", "first_p", "A", "CLK", "P1"),
    mos("XN1", "first_n", "A", "X", "VSS"),
    # second stage, precharged while CLK is low
    mos("XP3", "second_p", "B", "CLK", "VDD"),
    mos("XN2", "second_n", "B", "A", "N2"),
    mos("XN3", "second_n", "N2", "CLK", "VSS"),
    # third stage, drives X on the rising edge and holds it while CLK is low
    mos("XP4", "third_p", "X", "B", "VDD"),
    mos("XN4", "third_n", "X", "CLK", "N4"),
    mos("XN5", "third_n", "N4", "B", "VSS"),
    # output buffer from X, and the inverted output from Q
    *pair(("XN6", "XP6"), "driver", "Q", "X"),
    *pair(("XN7", "XP7"), "inverter", "Q_N", "Q"),
]


def bridge(cell, row, band, x0, x1):
    """Uncontacted diffusion between two gates of one strip."""
    names = [name for name, (r, x, _, _) in cell.channels.items()
             if r == row and cell.devices[name].band == band and x in (x0, x1)]
    width = min(cell.devices[name].w for name in names)
    # Narrower devices have wider diffusion beside their gates, which already overlaps
    if width < LAND:
        return
    if band == "n":
        cell.rect("Activ", row, x0, N_LAND_Y + LAND / 2 - width, x1, N_LAND_Y + LAND / 2)
    else:
        cell.rect("Activ", row, x0, P_LAND_Y - LAND / 2, x1, P_LAND_Y - LAND / 2 + width)


def draw_lower(cell):
    """The second and third stages, with X at the left end of both strips and B at the right."""
    row, x = "lower", lower
    for name, index in (("XN4", 1), ("XN5", 3), ("XN3", 5), ("XN2", 7), ("XP4", 3), ("XP3", 5)):
        cell.mos(row, name, x(index))
    for band, index in (("n", 0), ("n", 8), ("p", 2), ("p", 6)):
        cell.land(row, band, x(index))
    cell.supply(row, "n", x(4))
    cell.supply(row, "p", x(4))
    bridge(cell, row, "n", x(1), x(3))
    bridge(cell, row, "n", x(5), x(7))

    # Link X through the gap and take it to its line
    cell.metal1(row, [(x(0), N_LAND_Y), (x(0), GAP_Y), (x(2), GAP_Y), (x(2), P_LAND_Y), (X_LINE, P_LAND_Y)])
    cell.via(row, X_LINE, P_LAND_Y)

    # Link B through the gap and gate the third stage from the PMOS side
    cell.join(row, "XN5", "XP4")
    b_pad = x(3) - BESIDE_SUPPLY
    cell.gate(row, "XP4", [(x(3), BAND_IN), (b_pad, BAND_IN)], pad=True)
    cell.metal1(row, [(x(8), N_LAND_Y), (x(8), GAP_Y), (x(6), GAP_Y), (x(6), BAND_IN), (b_pad, BAND_IN)])

    # Clock the second stage from below its band and XN4 from beside the rail
    cell.join(row, "XN3", "XP3")
    clk_pad = x(5) + BESIDE_SUPPLY
    cell.gate(row, "XN3", [(x(5), CLK_PAD_Y), (clk_pad, CLK_PAD_Y)], pad=True)
    cell.gate(row, "XN4", [(x(1), RAIL_OUT)], pad=True)
    cell.metal1(row, [(x(1), RAIL_OUT), (CLK_STEP, RAIL_OUT), (CLK_STEP, BAND_OUT), (CLK_LINE, BAND_OUT)])
    cell.metal1(row, [(clk_pad, CLK_PAD_Y), (CLK_LINE, CLK_PAD_Y)])
    cell.via(row, CLK_LINE, CLK_PAD_Y)

    # Gate the second stage from A's line, up past the PMOS strip's end
    cell.gate(row, "XN2", [(x(7), RAIL_IN)], pad=True)
    cell.metal1(row, [(x(7), RAIL_IN), (A_LINE, RAIL_IN)], RAIL_TRACK)
    cell.via(row, A_LINE, RAIL_IN)

    cell.label("CLK", row, (CLK_STEP + x(5)) / 2, BAND_OUT)


def draw_upper(cell):
    """The Q_N inverter, then the Q driver and the first stage, whose PMOS runs on to XP2 and A."""
    row, x = "upper", upper
    for index, (n, p) in {1: ("XN7", "XP7"), 4: ("XN6", "XP6"), 6: ("XN1", "XP1")}.items():
        cell.mos(row, n, x(index))
        cell.mos(row, p, x(index))
        cell.join(row, n, p)
    cell.mos(row, "XP2", x(8))
    for band, index in (("n", 0), ("p", 0), ("n", 3), ("p", 3), ("n", 7), ("p", 9)):
        cell.land(row, band, x(index))
    for index in (2, 5):
        cell.supply(row, "n", x(index))
        cell.supply(row, "p", x(index))
    bridge(cell, row, "p", x(6), x(8))

    # Link Q_N and Q through the gap, and take Q to the Q_N inverter's gate. Q_N
    # reaches along the gap so that its pin covers two of the router's grid points.
    cell.metal1(row, [(x(0), N_LAND_Y), (x(0), P_LAND_Y)])
    cell.metal1(row, [(x(0), GAP_Y), (Q_N_REACH, GAP_Y)])
    q_pad = x(1) - BESIDE_SUPPLY
    cell.gate(row, "XP7", [(x(1), BAND_IN), (q_pad, BAND_IN)], pad=True)
    cell.metal1(row, [(x(3), N_LAND_Y), (x(3), BAND_IN), (q_pad, BAND_IN)])

    # Join the X gates of the driver and the first stage in the gap, at X's line
    cell.path("GatPoly", row, [(x(4), GAP_Y), (x(6), GAP_Y)], POLY_PAD)
    cell.pad(row, x(5), GAP_Y)
    cell.metal1(row, [(X_LINE, GAP_Y), (x(5) + X_PAD_REACH, GAP_Y)], VIA1_PAD[1])
    cell.via(row, X_LINE, GAP_Y)

    # Link A through the gap to its line
    cell.metal1(row, [(x(7), N_LAND_Y), (x(7), GAP_Y), (x(9), GAP_Y), (x(9), P_LAND_Y)])
    cell.via(row, A_LINE, GAP_Y, metal1=EDGE_PAD)

    # Clock XP2 from beside the VDD rail
    cell.gate(row, "XP2", [(x(8), RAIL_IN)], pad=True)
    cell.metal1(row, [(CLK_LINE, RAIL_IN), (x(8), RAIL_IN)], RAIL_TRACK)
    cell.via(row, CLK_LINE, RAIL_IN)

    cell.label("Q", row, (q_pad + x(3)) / 2, BAND_IN)
    cell.label("Q_N", row, x(0), GAP_Y)


def draw_div2t_x1(cell):
    draw_lower(cell)
    draw_upper(cell)
    cell.metal2(X_LINE, row_y("lower", P_LAND_Y), row_y("upper", GAP_Y))
    cell.metal2(CLK_LINE, row_y("lower", CLK_PAD_Y), row_y("upper", RAIL_IN))
    cell.metal2(A_LINE, row_y("lower", RAIL_IN), row_y("upper", GAP_Y))


# Leakage states in Liberty's terms, with the nets each starts from. The first
# term is CLK. Only the two states that a stopped clock keeps for good are listed,
# because a DC operating point settles the floating node of the other two (X low
# with CLK low, B low with CLK high) into the listed state of the same CLK level.
# With CLK high, B settles near half the supply and P4 and N5 conduct, so the
# edge energies leave out the leakage of the CLK low state alone.
LEAKAGE_STATES = {
    "!CLK&!Q&Q_N": {"X": "vdd", "A": "0", "B": "vdd", "Q": "0", "Q_N": "vdd"},
    "CLK&Q&!Q_N": {"X": "0", "A": "0", "B": "vdd", "Q": "vdd", "Q_N": "0"},
}


# Largest load in pF on each output at which min_period holds; the outputs are
# buffered, and a load slows only their own swing.
MAX_LOAD = {"Q": 0.015, "Q_N": 0.015}


def div2t_x1_plan():
    return Plan("DIV2T_X1", SITES, DEVICES, {"CLK": "INPUT", "Q": "OUTPUT", "Q_N": "OUTPUT"},
                ports=["CLK", "Q", "Q_N", "VDD", "VSS"], draw=draw_div2t_x1,
                start={"X": "vdd", "A": "0", "B": "vdd", "Q": "0", "Q_N": "vdd"},
                functions={"Q": "IQ", "Q_N": "IQN"}, next_state="IQN",
                leakage_states=LEAKAGE_STATES, quiescent="!CLK&!Q&Q_N", max_load=MAX_LOAD)
