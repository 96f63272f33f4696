"""Compact drawing rules of the row cells"""

import klayout.db as db
import pytest

from dual_latch import devices, modular, template as tp, tspc
from dual_latch.generate import plan_for
from dual_latch.layout import LAND, N_TOP, P_BOTTOM, Builder

# The rules are those of the Drawing section of the architecture: devices against
# the well edge, one diffusion strip a band where a row allows it, each latch in
# one row, Metal2 only across the VDD rail.
LATCHES = {
    "DIV2S_X1": {
        "first": ("XN2", "XP2", "XN3", "XP3", "XN4", "XP4", "XN5", "XP5"),
        "second": ("XN6", "XP6", "XN7", "XP7", "XN8", "XP8", "XN9", "XP9"),
    },
    "DIV2SR_X1": {
        "first": ("XN2", "XP2", "XN3", "XP3", "XN4", "XP4", "XN5", "XP5", "XN11", "XP11"),
        "second": ("XN6", "XP6", "XN7", "XP7", "XN8", "XP8", "XN9", "XP9", "XN12", "XP12"),
    },
    "DIV2T_X1": {
        "first": ("XN1", "XP1", "XP2"),
        "second and third": ("XN2", "XN3", "XP3", "XN4", "XN5", "XP4"),
    },
    "DIV23_X1": {
        "divider first": ("XP3", "XP4", "XP5", "XP6", "XP7", "XP8", "XN3", "XN4", "XN5", "XN6"),
        "divider second and third": ("XP9", "XN7", "XN8", "XP10", "XN9", "XN10"),
        "end-of-cycle first": ("XP12", "XP13", "XP14", "XP15", "XN12", "XN13", "XN14"),
        "end-of-cycle second and third": ("XP16", "XN15", "XN16", "XP17", "XN17", "XN18"),
    },
}

# Devices outside the latches: clock, input and output inverters
OUTSIDE = {
    "DIV2S_X1": {"XN1", "XP1", "XN10", "XP10"},
    "DIV2SR_X1": {"XN1", "XP1", "XN10", "XP10"},
    "DIV2T_X1": {"XN6", "XP6", "XN7", "XP7"},
    "DIV23_X1": {"XN1", "XP1", "XN2", "XP2", "XN11", "XP11", "XN19", "XP19", "XN20", "XP20"},
}

# DIV2S_X1's upper row holds the second latch and, after a break, the clock
# inverter. DIV2SR_X1 has its clock inverter in the lower row, and the upper PMOS
# breaks where the keeper's CLKB gate passes between its two P8 columns.
# DIV2T_X1's upper row breaks after the Q_N inverter.
# DIV23_X1's lower row holds the two flip-flops' second and third stages with
# the input inverters between them. Its upper row holds the Q driver, both first
# stages on one PMOS strip, and the MOD_OUT driver after a break.
STRIPS = {
    "DIV2S_X1": {("lower", "n"): 1, ("lower", "p"): 1, ("upper", "n"): 2, ("upper", "p"): 2},
    "DIV2SR_X1": {("lower", "n"): 1, ("lower", "p"): 1, ("upper", "n"): 1, ("upper", "p"): 2},
    "DIV2T_X1": {("lower", "n"): 1, ("lower", "p"): 1, ("upper", "n"): 2, ("upper", "p"): 2},
    "DIV23_X1": {("lower", "n"): 3, ("lower", "p"): 3, ("upper", "n"): 3, ("upper", "p"): 2},
}


def draw(name, out):
    plan = plan_for(name)
    mos = {(d.model, d.w): devices.Mos(d.model, d.w) for d in plan.devices}
    ties = {kind: devices.Tie(kind, plan.width) for kind in ("psc", "nsc")}
    paths = devices.build([*mos.values(), *ties.values()], out / "devices", "ihp-sg13g2")
    builder = Builder(plan, {key: paths[spec] for key, spec in mos.items()},
                      {kind: paths[spec] for kind, spec in ties.items()})
    cell = builder.build()
    return plan, builder, cell


@pytest.fixture(scope="module", params=sorted(LATCHES))
def drawn(request, tmp_path_factory):
    return draw(request.param, tmp_path_factory.mktemp("drawing"))


@pytest.fixture(scope="module")
def drawn_div2s(tmp_path_factory):
    return draw("DIV2S_X1", tmp_path_factory.mktemp("drawing"))


@pytest.fixture(scope="module")
def drawn_div2t(tmp_path_factory):
    return draw("DIV2T_X1", tmp_path_factory.mktemp("drawing"))


@pytest.fixture(scope="module")
def drawn_div23(tmp_path_factory):
    return draw("DIV23_X1", tmp_path_factory.mktemp("drawing"))


def region(cell, name):
    index = cell.layout.find_layer(*tp.LAYERS[name])
    return db.Region(cell.cell.begin_shapes_rec(index)).merged()


def dboxes(cell, reg):
    return [p.bbox().to_dtype(cell.layout.dbu) for p in reg.each()]


def row_of(y):
    return "lower" if y < tp.VDD_RAIL_Y else "upper"


def row_coordinate(y):
    return y if y < tp.VDD_RAIL_Y else tp.HEIGHT - y


def channels_off_edge(cell):
    """Channels whose well-side edge is not at the band's edge next to the well."""
    wells = region(cell, "NWell")
    gates = region(cell, "Activ") & region(cell, "GatPoly")
    wrong = []
    for channel in dboxes(cell, gates):
        pmos = not (wells & db.Region(channel.to_itype(cell.layout.dbu))).is_empty()
        lower = row_of(channel.center().y) == "lower"
        if pmos:
            edge = channel.bottom if lower else tp.HEIGHT - channel.top
            target = P_BOTTOM
        else:
            edge = channel.top if lower else tp.HEIGHT - channel.bottom
            target = N_TOP
        # A channel narrower than a contact land sits in the middle of the land
        inside = edge - target if pmos else target - edge
        slack = max(0.0, (LAND - channel.height()) / 2)
        if abs(inside - slack) > 1e-6:
            wrong.append(channel)
    return wrong


def metal2_within_a_row(cell):
    """Metal2 shapes that do not cross the VDD rail."""
    return [b for b in dboxes(cell, region(cell, "Metal2"))
            if not b.bottom < tp.VDD_RAIL_Y < b.top]


def strips(cell):
    """Diffusion strips of each row and band, without the tie strips under the rails."""
    half = tp.TIE_HEIGHT / 2
    counts = {}
    for b in dboxes(cell, region(cell, "Activ")):
        if any(b.bottom >= y - half - 1e-6 and b.top <= y + half + 1e-6
               for y in (*tp.VSS_RAILS_Y, tp.VDD_RAIL_Y)):
            continue
        # A supply column reaches toward its rail; the band is where it meets the well edge
        y = row_coordinate(b.center().y)
        low, high = sorted((row_coordinate(b.bottom), row_coordinate(b.top)))
        band = "n" if high <= N_TOP + 1e-6 else "p" if low >= P_BOTTOM - 1e-6 else "?"
        key = (row_of(b.center().y), band)
        counts[key] = counts.get(key, 0) + 1
    return counts


def test_every_device_drawn(drawn):
    plan, builder, cell = drawn
    assert sorted(builder.channels) == sorted(d.name for d in plan.devices)
    gates = region(cell, "Activ") & region(cell, "GatPoly")
    assert gates.count() == len(plan.devices)


def test_channels_at_the_well_edge(drawn):
    _, _, cell = drawn
    assert channels_off_edge(cell) == []


def test_each_latch_in_one_row(drawn):
    plan, builder, _ = drawn
    print(f"{plan.name}: latches {LATCHES[plan.name]}")
    for latch, names in LATCHES[plan.name].items():
        rows = {builder.channels[name][0] for name in names}
        assert len(rows) == 1, f"{latch} latch spans {rows}"


def test_metal2_only_across_rows(drawn):
    _, _, cell = drawn
    assert metal2_within_a_row(cell) == []


def test_diffusion_strips(drawn):
    plan, _, cell = drawn
    print(f"{plan.name}: strips {strips(cell)}")
    assert strips(cell) == STRIPS[plan.name]


def test_every_device_in_a_latch_or_named_outside(drawn):
    plan, _, _ = drawn
    in_latches = {name for names in LATCHES[plan.name].values() for name in names}
    assert in_latches | OUTSIDE[plan.name] == {device.name for device in plan.devices}
    assert not in_latches & OUTSIDE[plan.name]


def test_rules_catch_a_bad_drawing(drawn_div2s):
    plan, builder, cell = drawn_div2s
    bad = builder.out.__class__(plan.name, plan.width)
    bad.cell.copy_shapes(cell.cell)
    # A Metal2 stub inside the lower row, a channel lifted off the well edge,
    # and a diffusion break cut into the lower NMOS strip
    bad.add("Metal2", db.DBox(0.3, 1.0, 0.5, 2.0))
    bad.add("Activ", db.DBox(3.9, 0.8, 4.1, 1.1))
    bad.add("GatPoly", db.DBox(3.935, 0.6, 4.065, 1.3))
    lower_n = [b for b in dboxes(bad, region(bad, "Activ"))
               if b.top == pytest.approx(N_TOP) and b.width() > 2]
    assert lower_n
    cut = db.DBox(lower_n[0].center().x - 0.1, 0.3, lower_n[0].center().x + 0.1, N_TOP)
    activ_index = bad.layout.find_layer(*tp.LAYERS["Activ"])
    cut_region = db.Region(bad.cell.shapes(activ_index)) - db.Region(cut.to_itype(bad.layout.dbu))
    bad.cell.shapes(activ_index).clear()
    bad.cell.shapes(activ_index).insert(cut_region)
    assert len(metal2_within_a_row(bad)) == 1
    assert len(channels_off_edge(bad)) >= 1
    assert strips(bad) != STRIPS[plan.name]


def test_div2t_crosses_rows_on_three_lines(drawn_div2t):
    _, _, cell = drawn_div2t
    lines = sorted(round(b.center().x, 3) for b in dboxes(cell, region(cell, "Metal2")))
    print(f"DIV2T_X1: Metal2 lines at {lines}")
    assert lines == sorted([tspc.X_LINE, tspc.CLK_LINE, tspc.A_LINE])


def test_div2t_keeps_a_away_from_the_clock(drawn_div2t):
    # A falls during CLK's rising edge in one state only, so its coupling to CLK
    # makes the load stage's clock pin state-dependent
    _, _, cell = drawn_div2t
    lines = {round(b.center().x, 3): b for b in dboxes(cell, region(cell, "Metal2"))}
    clock, a = lines[tspc.CLK_LINE], lines[tspc.A_LINE]
    print(f"DIV2T_X1: CLK line {clock}, A line {a}")
    assert a.left - clock.right >= 0.5
    assert min(clock.top, a.top) - max(clock.bottom, a.bottom) < 1.5


def test_div23_crosses_rows_on_nine_lines(drawn_div23):
    _, _, cell = drawn_div23
    lines = sorted(round(b.center().x, 3) for b in dboxes(cell, region(cell, "Metal2")))
    print(f"DIV23_X1: Metal2 lines at {lines}")
    steps = (modular.X_LINE, modular.CLK_DIVIDER_LINE, modular.A_LINE, modular.IB_LEFT_LINE,
             modular.PB_LINE, modular.M_LINE, modular.IB_RIGHT_LINE, modular.C_LINE,
             modular.CLK_END_LINE)
    assert lines == sorted(modular.at(step) for step in steps)


def test_div23_first_stages_above_the_others(drawn_div23):
    _, builder, _ = drawn_div23
    rows = {group: {builder.channels[name][0] for name in names}
            for group, names in LATCHES["DIV23_X1"].items()}
    print(f"DIV23_X1: rows {rows}")
    assert rows["divider first"] == rows["end-of-cycle first"] == {"upper"}
    assert rows["divider second and third"] == rows["end-of-cycle second and third"] == {"lower"}
