"""Divide-by-2/3 stages"""

from .layout import GAP_Y, N_LAND_Y, P_LAND_Y, POLY_PAD, VIA1_PAD, Mos, Plan, row_y
from .static import BAND_IN, BAND_OUT, BESIDE_SUPPLY, NMOS, PITCH, PMOS, RAIL_IN, RAIL_OUT, RAIL_TRACK
from .tspc import bridge

SITES = 20

# Both rows share one column grid, 0.285 um a step from x = 1.53 um. The lower
# row holds the second and third stages of both flip-flops, the upper row their
# first stages, the Q driver and, after a break, the MOD_OUT driver.
FIRST = 1.53
GRID = 0.005
DIVIDER_BLOCK = -3
END_BLOCK = 14
DRIVER = 22.63

# A via on the track beside the VDD rail stands on a taller pad for Metal1's
# least area, clear of Q's track below it
RAIL_IN_PAD = (0.29, 0.32)
RAIL_IN_PAD_Y = 3.22

# XN8's pad hangs below the band-side track, and CLK steps up to that track
# short of the divider block's VSS column
CLK_PAD_Y = 0.82
CLK_STEP = 0.71

# Pins on the VSS-side track widen to cover two crossings of the router's grid
PIN_BOTTOM = 0.40
PIN_TOP = 0.60
MOD_IN_PIN = (2.86, 3.49)
P_PIN = (4.67, 5.30)
MOD_IN_PAD = 3.36
P_PAD = 4.80

# X's pad in the upper gap reaches right for Metal1's least area. XN3's poly
# reaches the X gates below the PMOS gates' ends and clear of the NMOS lands.
X_REACH = 1.0
X_WIRE_Y = 1.575

# Metal2 lines across the VDD rail, in grid steps
X_LINE = 0.5
CLK_DIVIDER_LINE = 2.5
A_LINE = 4
IB_LEFT_LINE = 7
PB_LINE = 10
M_LINE = 12.5
IB_RIGHT_LINE = 15
C_LINE = 21
CLK_END_LINE = 19.5

WIDTHS = {
    "XN1": 0.15, "XP1": 0.15, "XN2": 0.15, "XP2": 0.15,
    "XP3": 0.50, "XP4": 0.50, "XP5": 0.15, "XP6": 0.15, "XP7": 0.15, "XP8": 0.15,
    "XN3": 0.30, "XN4": 0.30, "XN5": 0.30, "XN6": 0.30,
    "XP9": 0.30, "XN7": 0.40, "XN8": 0.40,
    "XP10": 0.50, "XN9": 0.40, "XN10": 0.40,
    "XN11": 0.50, "XP11": 0.70,
    "XP12": 0.70, "XP13": 0.70, "XP14": 0.70, "XP15": 0.70,
    "XN12": 0.15, "XN13": 0.15, "XN14": 0.15,
    "XP16": 0.22, "XN15": 0.30, "XN16": 0.30,
    "XP17": 0.30, "XN17": 0.30, "XN18": 0.30,
    "XN19": 0.15, "XP19": 0.15, "XN20": 0.15, "XP20": 0.22,
}


def mos(name, drain, gate, source):
    model = NMOS if name.startswith("XN") else PMOS
    return Mos(name, model, WIDTHS[name], drain, gate, source)


DEVICES = [
    # input inverters, P to PB and MOD_IN to IB
    mos("XN1", "PB", "P", "VSS"), mos("XP1", "PB", "P", "VDD"),
    mos("XN2", "IB", "MOD_IN", "VSS"), mos("XP2", "IB", "MOD_IN", "VDD"),
    # divider's first stage
    mos("XP3", "P3", "X", "VDD"), mos("XP4", "A", "CLK", "P3"),
    mos("XP5", "A", "Q", "P6"), mos("XP6", "P6", "IB", "P5"),
    mos("XP7", "P5", "PB", "P4"), mos("XP8", "P4", "M", "VDD"),
    mos("XN3", "A", "X", "N3"), mos("XN4", "N3", "IB", "VSS"),
    mos("XN5", "N3", "PB", "VSS"), mos("XN6", "N3", "M", "VSS"),
    # divider's second and third stages, and the Q driver
    mos("XP9", "B", "CLK", "VDD"), mos("XN7", "B", "A", "N7"), mos("XN8", "N7", "CLK", "VSS"),
    mos("XP10", "X", "B", "VDD"), mos("XN9", "X", "CLK", "N9"), mos("XN10", "N9", "B", "VSS"),
    mos("XN11", "Q", "X", "VSS"), mos("XP11", "Q", "X", "VDD"),
    # end-of-cycle first stage
    mos("XP12", "P12", "M", "VDD"), mos("XP13", "P13", "IB", "P12"),
    mos("XP14", "P14", "Q", "P13"), mos("XP15", "C", "CLK", "P14"),
    mos("XN12", "C", "M", "VSS"), mos("XN13", "C", "IB", "VSS"), mos("XN14", "C", "Q", "VSS"),
    # end-of-cycle second and third stages, and the MOD_OUT driver
    mos("XP16", "E", "CLK", "VDD"), mos("XN15", "E", "C", "N15"), mos("XN16", "N15", "CLK", "VSS"),
    mos("XP17", "M", "E", "VDD"), mos("XN17", "M", "CLK", "N17"), mos("XN18", "N17", "E", "VSS"),
    mos("XN19", "MN", "M", "VSS"), mos("XP19", "MN", "M", "VDD"),
    mos("XN20", "MOD_OUT", "MN", "VSS"), mos("XP20", "MOD_OUT", "MN", "VDD"),
]


def at(step):
    return round(round((FIRST + PITCH * step) / GRID) * GRID, 3)


def link(cell, row, x):
    """Metal1 from a column's NMOS land to its PMOS land across the gap."""
    cell.metal1(row, [(x, N_LAND_Y), (x, P_LAND_Y)])


def rail_in_via(cell, row, x):
    """A via beside the VDD rail on a pad that holds Metal1's least area."""
    cell.rect("Metal1", row, x - RAIL_IN_PAD[0] / 2, RAIL_IN_PAD_Y - RAIL_IN_PAD[1] / 2,
              x + RAIL_IN_PAD[0] / 2, RAIL_IN_PAD_Y + RAIL_IN_PAD[1] / 2)
    cell.via(row, x, RAIL_IN)


def flop_block(cell, origin, names, out_via, clk_line, in_line):
    """A TSPC flip-flop's second and third stages on one NMOS strip of nine columns.

    names maps the roles to devices: the third stage's clocked NMOS, its NMOS and
    PMOS on the stored node, the second stage's clocked NMOS and precharge PMOS,
    and its NMOS on the first stage's node.
    """
    row = "lower"
    x = lambda index: at(origin + index)
    for role, index in (("third_clock", 1), ("third_n", 3), ("second_clock", 5), ("second_in", 7),
                        ("third_p", 3), ("precharge", 5)):
        cell.mos(row, names[role], x(index))
    for band, index in (("n", 0), ("n", 8), ("p", 2), ("p", 6)):
        cell.land(row, band, x(index))
    cell.supply(row, "n", x(4))
    cell.supply(row, "p", x(4))
    bridge(cell, row, "n", x(1), x(3))
    bridge(cell, row, "n", x(5), x(7))

    # Link the output through the gap and take it to its line
    cell.metal1(row, [(x(0), N_LAND_Y), (x(0), GAP_Y), (x(2), GAP_Y), (x(2), P_LAND_Y)])
    via_x, via_y = out_via
    if via_y == P_LAND_Y:
        cell.metal1(row, [(x(2), P_LAND_Y), (via_x, P_LAND_Y)])
    else:
        cell.metal1(row, [(via_x, GAP_Y), (x(0), GAP_Y)])
    cell.via(row, via_x, via_y)

    # Link the precharged node through the gap and gate the third stage from the PMOS side
    cell.join(row, names["third_n"], names["third_p"])
    hold_pad = x(3) - BESIDE_SUPPLY
    cell.gate(row, names["third_p"], [(x(3), BAND_IN), (hold_pad, BAND_IN)], pad=True)
    cell.metal1(row, [(x(8), N_LAND_Y), (x(8), GAP_Y), (x(6), GAP_Y), (x(6), BAND_IN), (hold_pad, BAND_IN)])

    # Clock the second stage from below its band and the third from beside the rail
    cell.join(row, names["second_clock"], names["precharge"])
    clk_pad = x(5) + BESIDE_SUPPLY
    cell.gate(row, names["second_clock"], [(x(5), CLK_PAD_Y), (clk_pad, CLK_PAD_Y)], pad=True)
    cell.gate(row, names["third_clock"], [(x(1), RAIL_OUT)], pad=True)
    step = x(0) + CLK_STEP
    cell.metal1(row, [(x(1), RAIL_OUT), (step, RAIL_OUT), (step, BAND_OUT)])
    cell.metal1(row, [(clk_pad, CLK_PAD_Y), (clk_line, CLK_PAD_Y)])
    cell.via(row, clk_line, CLK_PAD_Y)

    # Gate the second stage from beside the VDD rail, past the PMOS strip's end
    cell.gate(row, names["second_in"], [(x(7), RAIL_IN)], pad=True)
    cell.metal1(row, [(x(7), RAIL_IN), (in_line, RAIL_IN)], RAIL_TRACK)
    rail_in_via(cell, row, in_line)


DIVIDER_ROLES = {"third_clock": "XN9", "third_n": "XN10", "third_p": "XP10",
                 "second_clock": "XN8", "precharge": "XP9", "second_in": "XN7"}
END_ROLES = {"third_clock": "XN17", "third_n": "XN18", "third_p": "XP17",
             "second_clock": "XN16", "precharge": "XP16", "second_in": "XN15"}


def draw_lower(cell):
    """Both flip-flops' second and third stages, with the input inverters between them."""
    row, x = "lower", at
    flop_block(cell, DIVIDER_BLOCK, DIVIDER_ROLES, (x(X_LINE), P_LAND_Y),
               x(CLK_DIVIDER_LINE), x(A_LINE))
    flop_block(cell, END_BLOCK, END_ROLES, (x(M_LINE), GAP_Y),
               x(CLK_END_LINE), x(C_LINE))

    # Join both blocks' clocks on the band-side track, as far as XN16's pad
    cell.metal1(row, [(x(DIVIDER_BLOCK) + CLK_STEP, BAND_OUT), (x(END_BLOCK + 5) + BESIDE_SUPPLY, BAND_OUT)])

    # Place the MOD_IN and P inverters about one supply column
    for index, (n, p) in {8: ("XN2", "XP2"), 10: ("XN1", "XP1")}.items():
        cell.mos(row, n, x(index))
        cell.mos(row, p, x(index))
        cell.join(row, n, p)
    for index in (7, 11):
        for band in ("n", "p"):
            cell.land(row, band, x(index))
    cell.supply(row, "n", x(9))
    cell.supply(row, "p", x(9))

    # Take IB to both of its lines beside the PMOS band
    link(cell, row, x(7))
    cell.metal1(row, [(x(7), P_LAND_Y), (x(7), BAND_IN), (x(IB_RIGHT_LINE), BAND_IN)])
    for line in (IB_LEFT_LINE, IB_RIGHT_LINE):
        cell.via(row, x(line), BAND_IN)

    # Take PB to its line along the gap
    link(cell, row, x(11))
    cell.rect("Metal1", row, x(PB_LINE), GAP_Y - VIA1_PAD[1] / 2, x(11), GAP_Y + VIA1_PAD[1] / 2)
    cell.via(row, x(PB_LINE), GAP_Y)

    # Gate both inverters beside the VSS rail, where their pins widen onto the grid
    cell.gate(row, "XN2", [(x(8), RAIL_OUT), (MOD_IN_PAD, RAIL_OUT)], pad=True)
    cell.gate(row, "XN1", [(x(10), RAIL_OUT), (P_PAD, RAIL_OUT)], pad=True)
    for left, right in (MOD_IN_PIN, P_PIN):
        cell.rect("Metal1", row, left, PIN_BOTTOM, right, PIN_TOP)

    cell.label("CLK", row, x(12), BAND_OUT)
    cell.label("MOD_IN", row, sum(MOD_IN_PIN) / 2, RAIL_OUT)
    cell.label("P", row, sum(P_PIN) / 2, RAIL_OUT)


def draw_upper(cell):
    """The Q driver, both first stages on one PMOS strip, and the MOD_OUT driver."""
    row, x = "upper", at
    pairs = {-1: ("XN11", "XP11"), 7: ("XN4", "XP6"), 9: ("XN5", "XP7"), 11: ("XN6", "XP8"),
             13: ("XN12", "XP12"), 15: ("XN13", "XP13"), 17: ("XN14", "XP14"),
             DRIVER + 1: ("XN19", "XP19"), DRIVER + 3: ("XN20", "XP20")}
    for index, (n, p) in pairs.items():
        cell.mos(row, n, x(index))
        cell.mos(row, p, x(index))
        cell.join(row, n, p)
    for name, index in (("XP3", 1), ("XP4", 3), ("XP5", 5), ("XN3", 5), ("XP15", 19)):
        cell.mos(row, name, x(index))
    for band, index in (("n", -2), ("p", -2), ("n", 4), ("p", 4), ("n", 6), ("n", 10),
                        ("n", 14), ("n", 18), ("p", 20),
                        ("n", DRIVER), ("p", DRIVER), ("n", DRIVER + 4), ("p", DRIVER + 4)):
        cell.land(row, band, x(index))
    for index in (0, 12, DRIVER + 2):
        cell.supply(row, "n", x(index))
        cell.supply(row, "p", x(index))
    for index in (8, 16):
        cell.supply(row, "n", x(index))
    for left in (1, 5, 7, 9, 13, 15, 17):
        bridge(cell, row, "p", x(left), x(left + 2))

    # Join the X gates of the Q driver and XP3 in the gap, at X's line, and run XN3's
    # gate along the NMOS side of the gap to them
    cell.gate(row, "XP3", [(x(1), GAP_Y)])
    cell.path("GatPoly", row, [(x(-1), GAP_Y), (x(1), GAP_Y)], POLY_PAD)
    cell.pad(row, x(0), GAP_Y)
    cell.metal1(row, [(x(0), GAP_Y), (x(X_REACH), GAP_Y)], VIA1_PAD[1])
    cell.via(row, x(X_LINE), GAP_Y)
    cell.gate(row, "XN3", [(x(5), X_WIRE_Y), (x(1), X_WIRE_Y)])

    # Clock XP4 beside the VDD rail
    cell.gate(row, "XP4", [(x(3), RAIL_IN)], pad=True)
    cell.metal1(row, [(x(CLK_DIVIDER_LINE), RAIL_IN), (x(3), RAIL_IN)], RAIL_TRACK)
    rail_in_via(cell, row, x(CLK_DIVIDER_LINE))

    # Link A through the gap to its line, and N3 along the gap
    link(cell, row, x(4))
    cell.via(row, x(A_LINE), GAP_Y)
    cell.metal1(row, [(x(6), N_LAND_Y), (x(6), GAP_Y), (x(10), GAP_Y), (x(10), N_LAND_Y)])

    # Run Q from its driver beside the PMOS band to the gates of XP5 and XP14. XP14
    # is too wide for a pad beside its band, so Q steps up to a pad beside the rail.
    link(cell, row, x(-2))
    cell.metal1(row, [(x(-2), P_LAND_Y), (x(-2), BAND_IN), (x(17), BAND_IN), (x(17), RAIL_IN)])
    cell.gate(row, "XP5", [(x(5), BAND_IN)], pad=True)
    cell.gate(row, "XP14", [(x(17), RAIL_IN)], pad=True)

    # Gate IB and PB beside the VDD rail, PB's line a step right of its gate
    for name, line in (("XP6", IB_LEFT_LINE), ("XP13", IB_RIGHT_LINE)):
        cell.gate(row, name, [(x(line), RAIL_IN)], pad=True)
        rail_in_via(cell, row, x(line))
    cell.gate(row, "XP7", [(x(9), RAIL_IN)], pad=True)
    cell.metal1(row, [(x(9), RAIL_IN), (x(PB_LINE), RAIL_IN)], RAIL_TRACK)
    rail_in_via(cell, row, x(PB_LINE))

    # Run M from its line along the band-side track to both first stages and MN's inverter
    m_end = x(DRIVER + 1) - BESIDE_SUPPLY
    for name, index, pad in (("XN6", 11, x(11) - BESIDE_SUPPLY), ("XN12", 13, x(13) + BESIDE_SUPPLY),
                             ("XN19", DRIVER + 1, m_end)):
        cell.gate(row, name, [(x(index), BAND_OUT), (pad, BAND_OUT)], pad=True)
    cell.metal1(row, [(x(11) - BESIDE_SUPPLY, BAND_OUT), (m_end, BAND_OUT)])
    cell.via(row, x(M_LINE), BAND_OUT)

    # Link C along the gap to its line
    cell.metal1(row, [(x(14), N_LAND_Y), (x(14), GAP_Y), (x(C_LINE), GAP_Y)])
    cell.metal1(row, [(x(20), GAP_Y), (x(20), P_LAND_Y)])
    cell.metal1(row, [(x(20), GAP_Y), (x(C_LINE), GAP_Y)], VIA1_PAD[1])
    cell.metal1(row, [(x(18), N_LAND_Y), (x(18), GAP_Y)])
    cell.via(row, x(C_LINE), GAP_Y)

    # Clock XP15 beside the VDD rail
    cell.gate(row, "XP15", [(x(19), RAIL_IN)], pad=True)
    cell.metal1(row, [(x(19), RAIL_IN), (x(CLK_END_LINE), RAIL_IN)], RAIL_TRACK)
    rail_in_via(cell, row, x(CLK_END_LINE))

    # Take MN beside the PMOS band to the MOD_OUT driver's gate
    mn_pad = x(DRIVER + 3) + BESIDE_SUPPLY
    link(cell, row, x(DRIVER))
    cell.gate(row, "XP20", [(x(DRIVER + 3), BAND_IN), (mn_pad, BAND_IN)], pad=True)
    cell.metal1(row, [(x(DRIVER), P_LAND_Y), (x(DRIVER), BAND_IN), (mn_pad, BAND_IN)])
    link(cell, row, x(DRIVER + 4))

    cell.label("Q", row, x(-2), GAP_Y)
    cell.label("MOD_OUT", row, x(DRIVER + 4), GAP_Y)


def draw_div23_x1(cell):
    draw_lower(cell)
    draw_upper(cell)
    lower = lambda y: row_y("lower", y)
    upper = lambda y: row_y("upper", y)
    for line, bottom, top in ((X_LINE, lower(P_LAND_Y), upper(GAP_Y)),
                              (CLK_DIVIDER_LINE, lower(CLK_PAD_Y), upper(RAIL_IN)),
                              (A_LINE, lower(RAIL_IN), upper(GAP_Y)),
                              (IB_LEFT_LINE, lower(GAP_Y), upper(RAIL_OUT)),
                              (PB_LINE, lower(GAP_Y), upper(RAIL_OUT)),
                              (M_LINE, lower(GAP_Y), upper(BAND_OUT)),
                              (IB_RIGHT_LINE, lower(BAND_IN), upper(RAIL_OUT)),
                              (C_LINE, lower(RAIL_IN), upper(GAP_Y)),
                              (CLK_END_LINE, lower(CLK_PAD_Y), upper(RAIL_IN))):
        cell.metal2(at(line), bottom, top)


def div23_x1_plan():
    return Plan("DIV23_X1", SITES, DEVICES,
                {"CLK": "INPUT", "P": "INPUT", "MOD_IN": "INPUT", "Q": "OUTPUT", "MOD_OUT": "OUTPUT"},
                ports=["CLK", "P", "MOD_IN", "Q", "MOD_OUT", "VDD", "VSS"], draw=draw_div23_x1,
                start={"X": "vdd", "A": "0", "B": "vdd", "Q": "0", "C": "0", "E": "vdd", "M": "0",
                       "MN": "vdd", "MOD_OUT": "0"})
