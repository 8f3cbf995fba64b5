"""klayout.db drawing helpers for slices on the template."""

from pathlib import Path

import klayout.db as db

from asdec import template as T
from asdec.magic import Device, generate

DBU = 0.001

# DRAWING SIZES
VIA = 0.19
VIA_END = 0.05          # metal endcap past a via
VIA_SIDE = 0.01         # Metal1 side enclosure of Via1
M2_WIDTH = 0.20
CONTACT = 0.16
POLY_PAD = 0.30
GATE_HALF = T.L / 2
STRIP_HALF = 0.13       # half width of a device's source or drain strip on Metal1
STRIP_PITCH = 0.255     # gate to source or drain strip

# LEVELS, in row-local y above the VSS line
N_LEVEL = T.NMOS_ACTIVE_BOTTOM + T.WN / 2
P_LEVEL = T.PMOS_ACTIVE_TOP - T.WP / 2
N_STRIP = (0.63, 1.23)
P_STRIP = (2.15, 3.13)
# Gate contacts sit in the channel on two lanes. A lane-U wire runs 0.03 um above
# the pads so that it clears a lane-L via pad by the Metal1 space.
LANE = {"L": 1.52, "U": 1.86}
WIRE = {"L": (1.44, 1.60), "U": (1.81, 1.97)}
LANE_VIA = {"L": 1.52, "U": 1.885}


def row_trans(row, x=0.0):
    """Row-local to slice coordinates; odd rows are mirrored so that their VSS is on top."""
    if row % 2:
        return db.DCplxTrans(1, 0, True, db.DVector(x, T.PITCH * (row + 1)))
    return db.DCplxTrans(1, 0, False, db.DVector(x, T.PITCH * row))


def write_gds(layout, path, cell=None):
    """GDS of the whole layout, or of one cell and its children."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    # no timestamps, so that a rebuild gives the same bytes
    options.gds2_write_timestamps = False
    if cell is not None:
        options.select_cell(cell.cell_index())
    layout.write(str(path), options)
    return path


class Slice:
    """One slice cell of n rows, drawn in row-local coordinates where a row's VSS line is y = 0."""

    def __init__(self, name, rows, width, device_dir):
        if not T.width_ok(width):
            raise ValueError(f"{name}: width {width} is not a multiple of {T.GRID}")
        self.name = name
        self.rows = rows
        self.width = width
        self.height = rows * T.PITCH
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*value) for key, value in T.LAYERS.items()}
        self.device_dir = Path(device_dir)
        self.device_cells = {}
        self._load_devices()
        self.pins = []

    # DEVICES
    def _load_devices(self):
        kinds = [Device("nmos", T.WN, T.L), Device("pmos", T.WP, T.L)]
        paths = generate(kinds, self.device_dir)
        for device in kinds:
            source = db.Layout()
            source.read(str(paths[device.name]))
            top = source.top_cell()
            cell = self.layout.create_cell(device.name)
            for index in source.layer_indexes():
                info = source.get_info(index)
                # device labels would become nets of their own in the flat extraction
                if info.datatype == 25:
                    continue
                target = self.layout.layer(info.layer, info.datatype)
                cell.shapes(target).insert(top.shapes(index))
            self.device_cells[device.kind] = cell

    def device(self, kind, row, x):
        """A device with its gate at x and no gate contact of its own."""
        cell = self.device_cells[kind]
        active = cell.dbbox_per_layer(self.layout.find_layer(*T.LAYERS["Activ"]))
        if kind == "nmos":
            dy = T.NMOS_ACTIVE_BOTTOM - active.bottom
        else:
            dy = T.PMOS_ACTIVE_TOP - active.top
        trans = self.row_trans(row) * db.DCplxTrans(1, 0, False, db.DVector(x, dy))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    def nmos(self, row, *gates):
        for x in gates:
            self.device("nmos", row, x)

    def pmos(self, row, *gates):
        for x in gates:
            self.device("pmos", row, x)

    # COORDINATES
    def row_trans(self, row):
        return row_trans(row)

    def to_global(self, row, x, y):
        point = self.row_trans(row) * db.DPoint(x, y)
        return point.x, point.y

    # SHAPES
    def box(self, layer, x1, y1, x2, y2, row=None):
        dbox = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if row is not None:
            dbox = self.row_trans(row) * dbox
        self.cell.shapes(self.layer[layer]).insert(dbox.to_itype(DBU))
        return dbox

    def m1(self, x1, y1, x2, y2, row=None):
        return self.box("Metal1", x1, y1, x2, y2, row)

    def m2(self, x1, y1, x2, y2, row=None):
        return self.box("Metal2", x1, y1, x2, y2, row)

    def poly(self, x1, y1, x2, y2, row=None):
        return self.box("GatPoly", x1, y1, x2, y2, row)

    def via1(self, row, x, y, m1_box=None):
        """Via1 at (x, y) with Metal1 and Metal2 landings; m1_box overrides the Metal1 pad."""
        half = VIA / 2
        self.box("Via1", x - half, y - half, x + half, y + half, row)
        if m1_box is None:
            m1_box = (x - half - VIA_END, y - half - VIA_SIDE, x + half + VIA_END, y + half + VIA_SIDE)
        self.m1(*m1_box, row=row)
        self.m2(x - M2_WIDTH / 2, y - half - VIA_END, x + M2_WIDTH / 2, y + half + VIA_END, row)

    def m2_vertical(self, row, x, y1, y2):
        self.m2(x - M2_WIDTH / 2, min(y1, y2) - VIA / 2 - VIA_END,
                x + M2_WIDTH / 2, max(y1, y2) + VIA / 2 + VIA_END, row)

    # GATES
    def bridge(self, row, x):
        """Poly from an nMOS gate at x across the channel to the pMOS gate above it."""
        self.poly(x - GATE_HALF, N_STRIP[1], x + GATE_HALF, P_STRIP[0], row)

    def gate_line(self, row, x, y1, y2):
        """Poly along a gate's own line, to reach a pad or a jog."""
        self.poly(x - GATE_HALF, min(y1, y2), x + GATE_HALF, max(y1, y2), row)

    def gate_pad(self, row, x, lane, gate=None):
        """Poly pad, contact and Metal1 on a lane at x, tied along the lane to the gate line at gate."""
        y = LANE[lane]
        half = POLY_PAD / 2
        self.poly(x - half, y - half, x + half, y + half, row)
        if gate is not None:
            self.poly(min(gate, x) - GATE_HALF, y - half, max(gate, x) + GATE_HALF, y + half, row)
        c = CONTACT / 2
        self.box("Cont", x - c, y - c, x + c, y + c, row)
        high = y + c if lane == "L" else WIRE["U"][1]
        self.m1(x - 0.13, y - c, x + 0.13, high, row)

    def lane_wire(self, row, lane, x1, x2):
        """Metal1 along a lane between two pad or via centres."""
        low, high = WIRE[lane]
        self.m1(min(x1, x2) - 0.13, low, max(x1, x2) + 0.13, high, row)

    def lane_via(self, row, lane, x):
        y = LANE_VIA[lane]
        self.via1(row, x, y)
        return y

    # STRIPS
    def strip_x(self, gate, side):
        return gate + side * STRIP_PITCH

    def to_vss(self, row, x):
        self.m1(x - STRIP_HALF, 0, x + STRIP_HALF, N_STRIP[0] + 0.05, row)

    def to_vdd(self, row, x):
        self.m1(x - STRIP_HALF, P_STRIP[1] - 0.05, x + STRIP_HALF, T.PITCH, row)

    def strip_via(self, row, x, band, strip=None):
        """Via1 at x on the middle of an nMOS ("n") or pMOS ("p") strip, or beside one at strip."""
        y = N_LEVEL if band == "n" else P_LEVEL
        half = VIA / 2 + VIA_SIDE
        end = VIA / 2 + VIA_END
        self.via1(row, x, y, (x - half, y - end, x + half, y + end))
        if strip is not None:
            self.m1(min(x - half, strip - STRIP_HALF), y - end, max(x + half, strip + STRIP_HALF), y + end, row)
        return y

    def level_wire(self, row, band, x1, x2):
        """Metal1 at a strip's level from x1 to x2, as wide as a via pad."""
        y = N_LEVEL if band == "n" else P_LEVEL
        half = VIA / 2 + VIA_SIDE
        self.m1(min(x1, x2) - half, y - half, max(x1, x2) + half, y + half, row)

    # TEMPLATE
    def frame(self):
        """Rails, taps, wells, implants and the boundary for every row."""
        w = self.width
        for row in range(self.rows + 1):
            y = T.PITCH * row
            is_vss = (row % 2 == 0)
            half_rail = T.RAIL_WIDTH / 2
            self.m1(0, y - half_rail, w, y + half_rail)
            half_tap = T.TAP_HEIGHT / 2
            self.box("Activ", 0, y - half_tap, w, y + half_tap)
            x = T.FIRST_TRACK
            while x < w:
                self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
                x += T.TAP_CONTACT_PITCH
            if is_vss:
                self.box("pSD", -T.PSD_PAST_SIDE, y - T.PSD_PAST_VSS, w + T.PSD_PAST_SIDE, y + T.PSD_PAST_VSS)
            self.pin("VSS" if is_vss else "VDD", "Metal1", (0, y - half_rail, w, y + half_rail))
        for row in range(self.rows):
            self.box("NWell", -T.NWELL_PAST_SIDE, T.NWELL_FROM_VSS,
                     w + T.NWELL_PAST_SIDE, T.PITCH + T.NWELL_PAST_VDD, row)
            self.box("pSD", -T.PSD_PAST_SIDE, T.PSD_BAND[0], w + T.PSD_PAST_SIDE, T.PSD_BAND[1], row)
        self.box("prBoundary", 0, 0, w, self.height)

    # PINS
    def pin(self, net, layer, box):
        x1, y1, x2, y2 = box
        self.box(f"{layer}.pin", x1, y1, x2, y2)
        label = db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
        self.cell.shapes(self.layer[f"{layer}.text"]).insert(label.to_itype(DBU))
        self.pins.append((net, layer, box))

    def input_track(self, net, k, y1, y2):
        x = T.track_x(k)
        box = (x - T.PIN_WIDTH / 2, y1, x + T.PIN_WIDTH / 2, y2)
        self.m2(*box)
        self.pin(net, "Metal2", box)
        return x

    def output(self, net, row, x_n, x_p, shift=(0.0, 0.0)):
        """Output from the nMOS strip at x_n and the pMOS strip at x_p to a Metal2 pin at the right edge.

        shift moves the nMOS and pMOS vias and their Metal2 right of the strips, away from a track.
        """
        middle = T.PITCH / 2
        strip_n, strip_p = x_n, x_p
        x_n, x_p = x_n + shift[0], x_p + shift[1]
        self.strip_via(row, x_n, "n", strip_n)
        self.strip_via(row, x_p, "p", strip_p)
        self.m2_vertical(row, x_n, N_LEVEL, middle)
        self.m2_vertical(row, x_p, middle, P_LEVEL)
        y = middle
        x1, y1 = self.to_global(row, min(x_n, x_p) - M2_WIDTH / 2, y - M2_WIDTH / 2)
        x2, y2 = self.to_global(row, self.width, y + M2_WIDTH / 2)
        box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.m2(*box)
        self.pin(net, "Metal2", box)

    # OUTPUT
    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        return write_gds(self.layout, path)
