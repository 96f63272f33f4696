"""Compact row cell layout with klayout.db"""

from dataclasses import dataclass, field

import klayout.db as db

from . import devices, lef, template as tp

DBU = 0.001

# Row coordinates run from a row's VSS rail (y = 0) to the VDD rail (3.78); the
# upper row is the lower one mirrored about the VDD rail.
N_TOP = 1.44
P_BOTTOM = 2.06
GAP_Y = 1.75
LAND = 0.30
N_LAND_Y = N_TOP - LAND / 2
P_LAND_Y = P_BOTTOM + LAND / 2

# Drawn sizes that follow the kit's rules
POLY = 0.13
POLY_PAD = 0.30
CONT = 0.16
METAL1 = 0.16
METAL1_END = 0.05
VIA1 = 0.19
VIA1_PAD = (0.29, 0.21)
METAL2 = 0.20
ALONE_METAL1 = 0.36
CONT_ENCLOSURE = 0.07

# Supply Activ stops Act.b short of the tie strips under the rails
TIE_CLEAR = 0.15 + 0.21

SUPPLIES = ("VDD", "VSS")


@dataclass
class Mos:
    name: str
    model: str
    w: float
    drain: str
    gate: str
    source: str

    @property
    def band(self):
        return "n" if "nmos" in self.model else "p"


@dataclass
class Plan:
    """What the rest of the package needs to know of a row cell, and how to draw it."""
    name: str
    sites: int
    devices: list
    directions: dict
    ports: list
    draw: object
    start: dict = field(default_factory=dict)
    functions: dict = field(default_factory=dict)
    next_state: str = ""
    leakage_states: dict = field(default_factory=dict)
    clear: str = ""
    quiescent: str = ""
    max_load: dict = field(default_factory=dict)

    @property
    def width(self):
        return tp.width_for_sites(self.sites)

    @property
    def outputs(self):
        return [pin for pin, direction in self.directions.items() if direction == "OUTPUT"]


def row_y(row, y):
    return y if row == "lower" else tp.HEIGHT - y


def integer_trans(trans, source_dbu):
    """Turn a transformation in um into one from source database units to ours."""
    scale = db.DCplxTrans(1 / DBU, 0, False, 0, 0) * trans
    return db.ICplxTrans(scale * db.DCplxTrans(source_dbu, 0, False, 0, 0))


def box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def centred(x, y, dx, dy):
    return db.DBox(x - dx / 2, y - dy / 2, x + dx / 2, y + dy / 2)


class CellLayout:
    def __init__(self, name, width):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.width = width
        self.layer = {key: self.layout.layer(*value) for key, value in tp.LAYERS.items()}

    def add(self, layer, shape):
        self.cell.shapes(self.layer[layer]).insert(shape)

    def label(self, text, x, y):
        self.cell.shapes(self.layer["Metal1.text"]).insert(
            db.DText(text, db.DTrans(db.DVector(x, y))))

    def flatten(self):
        self.cell.flatten(-1, True)
        for layer in self.layer.values():
            if layer != self.layer["Metal1.text"]:
                merged = db.Region(self.cell.shapes(layer)).merged()
                self.cell.shapes(layer).clear()
                self.cell.shapes(layer).insert(merged)


def read_device(path):
    """Load a generated device's Activ and GatPoly, and find its channel."""
    source = db.Layout()
    source.read(str(path))
    top = source.top_cells()[0]
    keep = {}
    for name in ("Activ", "GatPoly"):
        index = source.find_layer(*tp.LAYERS[name])
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        keep[name] = region.merged()
    channel = (keep["Activ"] & keep["GatPoly"]).bbox().to_dtype(source.dbu)
    if channel.empty():
        raise devices.GenerationError(f"{path.name}: no gate")
    return keep, source.dbu, channel, keep["Activ"].bbox().to_dtype(source.dbu)


class Builder:
    """Draws a row cell from calls in row coordinates."""

    def __init__(self, plan, device_gds, tie_gds):
        self.plan = plan
        self.device_gds = device_gds
        self.tie_gds = tie_gds
        self.out = CellLayout(plan.name, plan.width)
        self.channels = {}
        self.devices = {device.name: device for device in plan.devices}

    def build(self):
        self.draw_template()
        self.plan.draw(self)
        self.draw_rail_labels()
        self.out.flatten()
        self.draw_pins()
        return self.out

    # Template
    def draw_template(self):
        out, width = self.out, self.plan.width
        half = tp.RAIL_WIDTH / 2
        for y in (*tp.VSS_RAILS_Y, tp.VDD_RAIL_Y):
            out.add("Metal1", box(0, y - half, width, y + half))
        for y in tp.VSS_RAILS_Y:
            self.insert_gds(self.tie_gds["psc"], db.DCplxTrans(1.0, 0, False, 0, y))
            out.add("pSD", box(-tp.PSD_OVERHANG, y - tp.PTIE_PSD_HALF,
                               width + tp.PSD_OVERHANG, y + tp.PTIE_PSD_HALF))
        self.insert_gds(self.tie_gds["nsc"], db.DCplxTrans(1.0, 0, False, 0, tp.VDD_RAIL_Y))
        out.add("NWell", box(-tp.NWELL_OVERHANG, tp.NWELL_Y[0],
                             width + tp.NWELL_OVERHANG, tp.NWELL_Y[1]))
        for y0, y1 in (tp.PSD_LOWER_Y, tp.PSD_UPPER_Y):
            out.add("pSD", box(-tp.PSD_OVERHANG, y0, width + tp.PSD_OVERHANG, y1))
        out.add("prBoundary", box(0, 0, width, tp.HEIGHT))

    def insert_gds(self, path, trans, layers=("Activ", "pSD", "Cont", "Metal1")):
        source = db.Layout()
        source.read(str(path))
        top = source.top_cells()[0]
        for name in layers:
            index = source.find_layer(*tp.LAYERS[name])
            if index is None:
                continue
            region = db.Region(top.begin_shapes_rec(index))
            self.out.cell.shapes(self.out.layer[name]).insert(
                region.transformed(integer_trans(trans, source.dbu)))

    # Shapes in row coordinates
    def rect(self, layer, row, x0, y0, x1, y1):
        self.out.add(layer, box(x0, row_y(row, y0), x1, row_y(row, y1)))

    def path(self, layer, row, points, width):
        """A Manhattan path whose segments end half a width past each point."""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise devices.GenerationError(f"{self.plan.name}: {layer} path bends off the grid at {x0}, {y0}")
            self.rect(layer, row, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    # Devices
    def mos(self, row, name, x):
        """Place a transistor with its gate at x, its Activ against the band's well-side edge."""
        device = self.devices[name]
        shapes, dbu, channel, activ = read_device(self.device_gds[(device.model, device.w)])
        centre = channel.center()
        if device.band == "n":
            y = N_TOP - (activ.top - centre.y)
        else:
            y = P_BOTTOM + (centre.y - activ.bottom)
        mirror = row == "upper"
        place = db.DCplxTrans(1.0, 0, mirror, x, row_y(row, y)) * db.DCplxTrans(1.0, 0, False, -centre.x, -centre.y)
        for layer, region in shapes.items():
            self.out.cell.shapes(self.out.layer[layer]).insert(region.transformed(integer_trans(place, dbu)))
        self.channels[name] = (row, x, y - channel.height() / 2, y + channel.height() / 2)

    def land(self, row, band, x, via=False, alone=False):
        """Activ, contact and Metal1 of a diffusion contact column; alone widens the Metal1 to its least area."""
        y = N_LAND_Y if band == "n" else P_LAND_Y
        self.rect("Activ", row, x - LAND / 2, y - LAND / 2, x + LAND / 2, y + LAND / 2)
        self.rect("Cont", row, x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
        wide, tall = (ALONE_METAL1, CONT + 2 * METAL1_END) if alone else (METAL1, CONT + 2 * METAL1_END)
        self.rect("Metal1", row, x - wide / 2, y - tall / 2, x + wide / 2, y + tall / 2)
        if via:
            self.via(row, x, y)
        return y

    def supply(self, row, band, x):
        """A diffusion column tied to its band's rail through Activ, contacted beside the rail."""
        y = N_LAND_Y if band == "n" else P_LAND_Y
        self.rect("Activ", row, x - LAND / 2, y - LAND / 2, x + LAND / 2, y + LAND / 2)
        if band == "n":
            edge, contact, rail = TIE_CLEAR, TIE_CLEAR + CONT_ENCLOSURE + CONT / 2, 0.0
        else:
            edge, contact, rail = tp.ROW_HEIGHT - TIE_CLEAR, tp.ROW_HEIGHT - TIE_CLEAR - CONT_ENCLOSURE - CONT / 2, tp.ROW_HEIGHT
        self.rect("Activ", row, x - LAND / 2, y, x + LAND / 2, edge)
        self.rect("Cont", row, x - CONT / 2, contact - CONT / 2, x + CONT / 2, contact + CONT / 2)
        self.rect("Metal1", row, x - CONT / 2 - METAL1_END, min(contact - CONT / 2, rail),
                  x + CONT / 2 + METAL1_END, max(contact + CONT / 2, rail))

    # Gates
    def gate(self, row, name, points, pad=None):
        """Poly from a device's channel along points, with a contact pad at the last one (pad: its Metal1 size or True)."""
        _, x, bottom, top = self.channels[name]
        start_y = points[0][1]
        edge = top if start_y > top else bottom if start_y < bottom else None
        if edge is None or points[0][0] != x:
            raise devices.GenerationError(f"{self.plan.name}: gate of {name} must start at x {x:.3f} outside its channel")
        self.path("GatPoly", row, [(x, edge), *points], POLY)
        if pad is True:
            self.pad(row, *points[-1])
        elif pad:
            self.pad(row, *points[-1], metal1=pad)

    def join(self, row, lower, upper):
        """One poly across the gap between an NMOS and a PMOS of one gate column."""
        _, x, _, n_top = self.channels[lower]
        _, x_p, p_bottom, _ = self.channels[upper]
        if abs(x - x_p) > 1e-6:
            raise devices.GenerationError(f"{self.plan.name}: {lower} and {upper} are not in one column")
        self.rect("GatPoly", row, x - POLY / 2, n_top, x + POLY / 2, p_bottom)

    def pad(self, row, x, y, metal1=(CONT + 2 * METAL1_END, CONT)):
        """A poly contact with its Metal1 (width, height)."""
        wide, tall = metal1
        self.rect("GatPoly", row, x - POLY_PAD / 2, y - POLY_PAD / 2, x + POLY_PAD / 2, y + POLY_PAD / 2)
        self.rect("Cont", row, x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
        self.rect("Metal1", row, x - wide / 2, y - tall / 2, x + wide / 2, y + tall / 2)

    # Metal
    def metal1(self, row, points, width=METAL1):
        self.path("Metal1", row, points, width)

    def via(self, row, x, y, metal1=VIA1_PAD):
        """Via1 with its Metal1 pad (width, height) and a Metal2 pad along a vertical line."""
        wide, tall = metal1
        self.rect("Via1", row, x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
        self.rect("Metal1", row, x - wide / 2, y - tall / 2, x + wide / 2, y + tall / 2)
        self.rect("Metal2", row, x - METAL2 / 2, y - VIA1_PAD[0] / 2, x + METAL2 / 2, y + VIA1_PAD[0] / 2)

    def metal2(self, x, y0, y1):
        """A vertical Metal2 line in absolute coordinates, ending past the vias at its ends."""
        reach = VIA1_PAD[0] / 2
        self.out.add("Metal2", box(x - METAL2 / 2, min(y0, y1) - reach, x + METAL2 / 2, max(y0, y1) + reach))

    def metal2_jog(self, y, x0, x1):
        """A horizontal Metal2 link between two vertical lines at height y."""
        half = METAL2 / 2
        self.out.add("Metal2", box(min(x0, x1) - half, y - half, max(x0, x1) + half, y + half))

    # Pins
    def label(self, net, row, x, y):
        self.out.label(net, x, row_y(row, y))

    def draw_rail_labels(self):
        middle = self.plan.width / 2
        self.out.label("VDD", middle, tp.VDD_RAIL_Y)
        for y in tp.VSS_RAILS_Y:
            self.out.label("VSS", middle, y)

    def draw_pins(self):
        out = self.out
        try:
            pins = lef.pin_regions(out.layout, out.cell)
        except ValueError as error:
            raise devices.GenerationError(str(error))
        for lower, _ in pins.values():
            out.cell.shapes(out.layer["Metal1.pin"]).insert(lower)
