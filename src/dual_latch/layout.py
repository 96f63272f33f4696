"""Row cell layout with klayout.db"""

from dataclasses import dataclass, field

import klayout.db as db

from . import devices, lef, template as tp

DBU = 0.001

# Track rows of the lower row, counted from the NMOS side; the upper row is mirrored
TRACKS = (1.05, 1.43, 1.81, 2.19, 2.57)
NMOS_CENTER_MIN = 0.56
NMOS_BOTTOM_MIN = 0.48
PMOS_CENTER_MAX = 3.23
PMOS_TOP_MAX = 3.30
TERMINAL_OFFSET = 0.27

# Drawn sizes that follow the kit's rules
POLY_WIDTH = 0.13
CONT = 0.16
CONT_POLY_ENCLOSURE = 0.07
VIA1 = 0.19
METAL1_WIDTH = 0.16
METAL2_WIDTH = 0.20
METAL2_END = 0.05
TRACK_LANDING = (0.29, 0.21)
TERMINAL_LANDING = (0.36, 0.26)
STUB_WIDTH = 0.26

SUPPLIES = ("VDD", "VSS")


@dataclass
class Device:
    name: str
    model: str
    w: float
    row: str
    column: int
    left: str
    right: str
    gate: str

    @property
    def band(self):
        return "n" if "nmos" in self.model else "p"


@dataclass
class Gate:
    row: str
    column: int
    side: str
    track: int
    net: str


@dataclass
class Track:
    row: str
    track: int
    net: str
    x0: float
    x1: float


@dataclass
class Vertical:
    x: float
    net: str
    points: list


@dataclass
class Strap:
    row: str
    band: str
    x0: float
    x1: float
    net: str


@dataclass
class PinBar:
    net: str
    row: str
    x: float
    y0: float
    y1: float


@dataclass
class Plan:
    name: str
    sites: int
    columns: list
    devices: list
    gates: list
    tracks: list
    verticals: list
    straps: list
    pins: dict
    directions: dict
    bars: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    start: dict = field(default_factory=dict)
    functions: dict = field(default_factory=dict)
    next_state: str = ""

    @property
    def width(self):
        return tp.width_for_sites(self.sites)

    @property
    def outputs(self):
        return [pin for pin, direction in self.directions.items() if direction == "OUTPUT"]


def row_y(row, y):
    return y if row == "lower" else tp.HEIGHT - y


def nmos_center(w):
    return max(NMOS_CENTER_MIN, NMOS_BOTTOM_MIN + w / 2)


def pmos_center(w):
    return min(PMOS_CENTER_MAX, PMOS_TOP_MAX - w / 2)


def band_center(row, band, w):
    return row_y(row, nmos_center(w) if band == "n" else pmos_center(w))


def track_y(row, index):
    return row_y(row, TRACKS[index - 1])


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

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layer[layer]))

    def flatten(self):
        self.cell.flatten(-1, True)
        for layer in self.layer.values():
            if layer != self.layer["Metal1.text"]:
                merged = db.Region(self.cell.shapes(layer)).merged()
                self.cell.shapes(layer).clear()
                self.cell.shapes(layer).insert(merged)


@dataclass
class PlacedDevice:
    device: Device
    gate_x: float
    band_y: float
    left_x: float
    right_x: float
    channel: db.DBox


def read_device(path):
    """Load a generated device, keep its drawn layers and find its gate and contacts."""
    source = db.Layout()
    source.read(str(path))
    top = source.top_cells()[0]
    keep = {}
    for name in ("Activ", "GatPoly", "Cont", "Metal1"):
        index = source.find_layer(*tp.LAYERS[name])
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        keep[name] = region.merged()
    channel = (keep["Activ"] & keep["GatPoly"]).bbox().to_dtype(source.dbu)
    centre = channel.center()
    contacts = [c.bbox().to_dtype(source.dbu).center() for c in keep["Cont"].each()]
    left = [p.x - centre.x for p in contacts if p.x < centre.x]
    right = [p.x - centre.x for p in contacts if p.x > centre.x]
    if channel.empty() or not left or not right:
        raise devices.GenerationError(f"{path.name}: no gate or source and drain contacts")
    return keep, source.dbu, centre, min(left, key=abs), min(right, key=abs), channel


class RowCellBuilder:
    def __init__(self, plan, device_gds, tie_gds):
        self.plan = plan
        self.device_gds = device_gds
        self.tie_gds = tie_gds
        self.out = CellLayout(plan.name, plan.width)
        self.placed = {}

    def build(self):
        self.draw_template()
        for device in self.plan.devices:
            self.place_device(device)
        for gate in self.plan.gates:
            self.draw_gate(gate)
        for track in self.plan.tracks:
            self.draw_track(track)
        for strap in self.plan.straps:
            self.draw_strap(strap)
        for vertical in self.plan.verticals:
            self.draw_vertical(vertical)
        self.draw_supply_stubs()
        self.draw_pins()
        self.out.flatten()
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

    # Devices
    def place_device(self, device):
        shapes, dbu, centre, left, right, channel = read_device(
            self.device_gds[(device.model, device.w)])
        x = self.plan.columns[device.column]
        y = band_center(device.row, device.band, device.w)
        mirror = device.row == "upper"
        to_origin = db.DCplxTrans(1.0, 0, False, -centre.x, -centre.y)
        place = db.DCplxTrans(1.0, 0, mirror, x, y) * to_origin
        for name, region in shapes.items():
            self.out.cell.shapes(self.out.layer[name]).insert(
                region.transformed(integer_trans(place, dbu)))
        for offset in (left, right):
            if not 0.2 <= abs(offset) <= 0.34:
                raise devices.GenerationError(
                    f"{device.name}: contact {offset:.3f} um from the gate, outside 0.2 to 0.34")
        self.placed[device.name] = PlacedDevice(device, x, y, x + left, x + right, place * channel)

    def terminals(self):
        for placed in self.placed.values():
            device = placed.device
            yield placed, device.left, placed.left_x
            yield placed, device.right, placed.right_x

    # Gates
    def draw_gate(self, gate):
        out = self.out
        x = self.plan.columns[gate.column]
        ty = track_y(gate.row, gate.track)
        ends = []
        for placed in self.placed.values():
            device = placed.device
            if device.row != gate.row or device.column != gate.column:
                continue
            if gate.side in ("both", device.band):
                if device.gate != gate.net:
                    raise devices.GenerationError(
                        f"{self.plan.name}: {device.name} gate is {device.gate}, not {gate.net}")
                channel = placed.channel
                ends.append(channel.top if abs(channel.top - ty) < abs(channel.bottom - ty)
                            else channel.bottom)
        if not ends:
            raise devices.GenerationError(f"{self.plan.name}: no gate for {gate}")
        pad = CONT + 2 * CONT_POLY_ENCLOSURE
        for end in ends:
            out.add("GatPoly", box(x - POLY_WIDTH / 2, end, x + POLY_WIDTH / 2, ty))
        out.add("GatPoly", centred(x, ty, pad, pad))
        out.add("Cont", centred(x, ty, CONT, CONT))
        out.add("Metal1", centred(x, ty, CONT + 0.1, METAL1_WIDTH))

    # Metal
    def draw_track(self, track):
        y = track_y(track.row, track.track)
        end = TRACK_LANDING[0] / 2
        self.out.add("Metal1", box(track.x0 - end, y - METAL1_WIDTH / 2,
                                   track.x1 + end, y + METAL1_WIDTH / 2))

    def draw_strap(self, strap):
        y = self.band_y(strap.row, strap.band, strap.x0, strap.x1)
        self.out.add("Metal1", box(strap.x0, y - METAL1_WIDTH / 2, strap.x1, y + METAL1_WIDTH / 2))

    def band_y(self, row, band, *xs):
        for placed in self.placed.values():
            device = placed.device
            if device.row == row and device.band == band and any(
                    abs(x - t) < TERMINAL_OFFSET for x in xs for t in (placed.left_x, placed.right_x)):
                return placed.band_y
        raise devices.GenerationError(f"{self.plan.name}: no {band} terminal in the {row} row at {xs}")

    def point_y(self, x, point):
        row, place = point
        if place in ("n", "p"):
            return self.band_y(row, place, x), TERMINAL_LANDING
        return track_y(row, place), TRACK_LANDING

    def draw_vertical(self, vertical):
        out = self.out
        ys = []
        for point in vertical.points:
            y, landing = self.point_y(vertical.x, point)
            out.add("Metal1", centred(vertical.x, y, *landing))
            out.add("Via1", centred(vertical.x, y, VIA1, VIA1))
            ys.append(y)
        reach = VIA1 / 2 + METAL2_END
        out.add("Metal2", box(vertical.x - METAL2_WIDTH / 2, min(ys) - reach,
                              vertical.x + METAL2_WIDTH / 2, max(ys) + reach))

    def draw_supply_stubs(self):
        for placed, net, x in self.terminals():
            if net not in SUPPLIES:
                continue
            device = placed.device
            rail = tp.VDD_RAIL_Y if net == "VDD" else row_y(device.row, 0.0)
            expected = "p" if net == "VDD" else "n"
            if device.band != expected:
                raise devices.GenerationError(f"{device.name}: {net} on a {device.band}MOS terminal")
            self.out.add("Metal1", box(x - STUB_WIDTH / 2, placed.band_y, x + STUB_WIDTH / 2, rail))

    def draw_pins(self):
        out = self.out
        for bar in self.plan.bars:
            out.add("Metal1", box(bar.x - METAL1_WIDTH / 2, row_y(bar.row, bar.y0),
                                  bar.x + METAL1_WIDTH / 2, row_y(bar.row, bar.y1)))
        for net, (x, y) in self.plan.pins.items():
            out.label(net, x, y)
        middle = self.plan.width / 2
        out.label("VDD", middle, tp.VDD_RAIL_Y)
        for y in tp.VSS_RAILS_Y:
            out.label("VSS", middle, y)
        try:
            pins = lef.pin_regions(out.layout, out.cell)
        except ValueError as error:
            raise devices.GenerationError(str(error))
        for region in pins.values():
            out.cell.shapes(out.layer["Metal1.pin"]).insert(region)
