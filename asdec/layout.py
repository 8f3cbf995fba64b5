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
M1_WIDTH = 0.16
M2_WIDTH = 0.20
GATE_HALF = T.L / 2


def um(value):
    return int(round(value / DBU))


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


class Geometry:
    """Where the devices put their strips and gate pads, read from the generated cells."""

    def __init__(self, cells):
        self.cells = cells
        n_top = cells[Device("nmos", T.WN, T.L, contact="top").name]
        p_bottom = cells[Device("pmos", T.WP, T.L, contact="bottom").name]
        self.n_offset = T.NMOS_ACTIVE_BOTTOM - self.active(n_top).bottom * DBU
        self.p_offset = T.PMOS_ACTIVE_TOP - self.active(p_bottom).top * DBU

        strip = [b for b in self.metal1(n_top) if b.height() > 300]
        self.sd_offset = max(b.center().x for b in strip) * DBU
        pad_n = [b for b in self.metal1(n_top) if b.height() < 200][0]
        pad_p = [b for b in self.metal1(p_bottom) if b.height() < 200][0]
        self.lane = {
            "L": (pad_n.bottom * DBU + self.n_offset, pad_n.top * DBU + self.n_offset),
            "U": (pad_p.bottom * DBU + self.p_offset, pad_p.top * DBU + self.p_offset),
        }
        self.pad_half = pad_n.width() * DBU / 2
        self.n_level = T.NMOS_ACTIVE_BOTTOM + T.WN / 2
        self.p_level = T.PMOS_ACTIVE_TOP - T.WP / 2
        n_strip = strip[0]
        p_strip = [b for b in self.metal1(p_bottom) if b.height() > 300][0]
        self.n_strip = (n_strip.bottom * DBU + self.n_offset, n_strip.top * DBU + self.n_offset)
        self.p_strip = (p_strip.bottom * DBU + self.p_offset, p_strip.top * DBU + self.p_offset)
        self.strip_half = n_strip.width() * DBU / 2

    @staticmethod
    def active(cell):
        layer = cell.layout().find_layer(*T.LAYERS["Activ"])
        return cell.bbox_per_layer(layer)

    @staticmethod
    def metal1(cell):
        layer = cell.layout().find_layer(*T.LAYERS["Metal1"])
        return [shape.box for shape in cell.shapes(layer).each() if shape.is_box()]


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
        self.geometry = Geometry(self.device_cells)
        self.pins = []

    # DEVICES
    def _load_devices(self):
        kinds = [Device("nmos", T.WN, T.L, contact=c) for c in ("top", "none")]
        kinds += [Device("pmos", T.WP, T.L, contact=c) for c in ("bottom", "none")]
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
            self.device_cells[device.name] = cell

    def device(self, kind, row, x, contact="none", mirror=False):
        """A device with its gate at x; mirror puts the drain on the right."""
        width = T.WN if kind == "nmos" else T.WP
        device = Device(kind, width, T.L, contact=contact)
        cell = self.device_cells[device.name]
        active = Geometry.active(cell)
        if kind == "nmos":
            dy = T.NMOS_ACTIVE_BOTTOM - active.bottom * DBU
        else:
            dy = T.PMOS_ACTIVE_TOP - active.top * DBU
        # a mirror in y is a mirror in x turned by 180 degrees
        local = db.DCplxTrans(1, 180 if mirror else 0, mirror, db.DVector(x, dy))
        trans = self.row_trans(row) * local
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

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

    def m1_wire(self, row, y, x1, x2, width=M1_WIDTH):
        self.m1(x1, y - width / 2, x2, y + width / 2, row)

    def m2_horizontal(self, row, y, x1, x2):
        self.m2(min(x1, x2) - VIA / 2 - VIA_END, y - M2_WIDTH / 2,
                max(x1, x2) + VIA / 2 + VIA_END, y + M2_WIDTH / 2, row)

    def m2_vertical(self, row, x, y1, y2):
        self.m2(x - M2_WIDTH / 2, min(y1, y2) - VIA / 2 - VIA_END,
                x + M2_WIDTH / 2, max(y1, y2) + VIA / 2 + VIA_END, row)

    def via1(self, row, x, y, m1_box=None):
        """Via1 at (x, y) with Metal1 and Metal2 landings; m1_box overrides the Metal1 pad."""
        half = VIA / 2
        self.box("Via1", x - half, y - half, x + half, y + half, row)
        if m1_box is None:
            m1_box = (x - half - VIA_END, y - half - VIA_SIDE, x + half + VIA_END, y + half + VIA_SIDE)
        self.m1(*m1_box, row=row)
        self.m2(x - M2_WIDTH / 2, y - half - VIA_END, x + M2_WIDTH / 2, y + half + VIA_END, row)

    def lane_via(self, row, lane, x):
        """Via1 onto a gate lane, its Metal1 pad grown away from the other lane."""
        bottom, top = self.geometry.lane[lane]
        half = VIA / 2
        tall = VIA + 2 * VIA_SIDE
        if lane == "L":
            m1_box = (x - half - VIA_END, top - tall, x + half + VIA_END, top)
            y = top - tall / 2
        else:
            m1_box = (x - half - VIA_END, bottom, x + half + VIA_END, bottom + tall)
            y = bottom + tall / 2
        self.via1(row, x, y, m1_box)
        return y

    def lane_wire(self, row, lane, x1, x2):
        bottom, top = self.geometry.lane[lane]
        self.m1(min(x1, x2), bottom, max(x1, x2), top, row)

    def poly(self, x1, y1, x2, y2, row=None):
        return self.box("GatPoly", x1, y1, x2, y2, row)

    def gate_bridge(self, row, x):
        """Poly joining an nMOS and a pMOS gate at x across the channel."""
        low = self.geometry.lane["L"][0]
        high = self.geometry.lane["U"][1]
        self.poly(x - GATE_HALF, low, x + GATE_HALF, high, row)

    # STRIPS
    def strip_x(self, x_gate, side):
        return x_gate + side * self.geometry.sd_offset

    def to_vss(self, row, x):
        half = self.geometry.strip_half
        self.m1(x - half, 0, x + half, self.geometry.n_strip[0] + 0.05, row)

    def to_vdd(self, row, x):
        half = self.geometry.strip_half
        self.m1(x - half, self.geometry.p_strip[1] - 0.05, x + half, T.PITCH, row)

    def strip_via(self, row, x, band):
        """Via1 on the middle of an nMOS ("n") or pMOS ("p") strip."""
        y = self.geometry.n_level if band == "n" else self.geometry.p_level
        half = self.geometry.strip_half
        self.via1(row, x, y, (x - half, y - VIA / 2 - VIA_END, x + half, y + VIA / 2 + VIA_END))
        return y

    def strip_wire(self, row, x_strip, band, x_to):
        """Metal1 from the middle of a strip sideways to x_to at the strip's level."""
        y = self.geometry.n_level if band == "n" else self.geometry.p_level
        tall = VIA + 2 * VIA_SIDE
        self.m1(min(x_strip, x_to), y - tall / 2, max(x_strip, x_to), y + tall / 2, row)
        return y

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

    def output(self, net, row, x_from):
        y = T.PITCH / 2
        x1, y1 = self.to_global(row, x_from - M2_WIDTH / 2, y - M2_WIDTH / 2)
        x2, y2 = self.to_global(row, self.width, y + M2_WIDTH / 2)
        box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.m2(*box)
        self.pin(net, "Metal2", box)

    # OUTPUT
    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        return write_gds(self.layout, path)
