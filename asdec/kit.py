"""Kit-cell equivalents of the 2-4 decoder, postdecoder, multiplexer, demultiplexer and driver slices, built of
sg13g2_stdcell instances on the slice template with our own Metal2 tracks and output pins."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from asdec import template as T
from asdec.layout import M2_WIDTH, VIA, VIA_END, VIA_SIDE, Slice, row_trans, write_gds
from asdec.lef import SUPPLIES
from asdec.slices.drivers import DRIVER_TRACKS, PIN_SPANS as DRIVER_SPANS
from asdec.slices.muxes import DEMUX_PIN_SPANS, DEMUX_TRACKS, MUX_TRACKS, PIN_SPANS as MUX_SPANS
from asdec.slices.postdecoders import PIN_SPAN, POSTDECODER_TRACKS
from asdec.tiles import Kit, label_pins, read_kit

INVERTER = "sg13g2_inv_1"
NOR = "sg13g2_nor2_1"
NAND = "sg13g2_nand2_1"
MUX = "sg13g2_mux2_1"
BUFFER = "sg13g2_ebufn_2"
AND = "sg13g2_and2_1"
FILLS = ("sg13g2_fill_2", "sg13g2_fill_1")

ROWS = 4
# A gate's right input pin lies just below the row's middle, so each output drops to its pin
# past that pin's via. That takes one site more than the margin, inv_1 and the gate.
WIDTH = 4.32
TRACKS = {"AN": 1, "A": 2, "B": 5, "BN": 7}
INPUTS = ("A", "B")

# The postdecoder blocks take the slices' tracks. The nor2_1 fits the slices' width beside its
# fill. The nand2_1 has its output pin between its inputs, so the output drops right of B's via
# and needs one site more.
NOR2_WIDTH = 2.40
NAND2_WIDTH = 2.88

# The multiplexer and driver blocks are as wide as their kit cell, which fills the row.
MUX2_WIDTH = 4.80
EBUFN2_WIDTH = 4.80
MUX_INPUTS = ("A0", "A1", "S")
# TE_B takes the track of the driver's OE
BUFFER_TRACKS = {"A": "A", "TE_B": "OE"}

# The inverter and the and2_1 fill 3.84 um side by side. With the inverter at the left edge, a
# via on its input pin puts Metal2 in the left margin or our Metal1 within 0.17 um of its output,
# so the demultiplexer block is a site wider and S's via sits left of the pin.
DEMUX2_WIDTH = 4.32
DEMUX_INPUTS = ("A", "S")
# SN runs on our Metal1 from the foot of the inverter's output to the and2_1's A pin, level
# with the bottom of the inverter's output Metal1 and the top of the pin
BRIDGE = (0.61, 0.96)

# VIA PLACEMENT
HALF = VIA / 2
SIDE = HALF + VIA_SIDE      # via centre from a Metal1 edge that holds it by the side rule
END = HALF + VIA_END        # via centre from a Metal1 edge that holds it by the endcap
PAD = M2_WIDTH / 2
M2_SPACE = 0.21         # Mn.b
# Outputs run to their drop at this height above VSS, clear of the input vias below
ROUTE = 2.34

# The foot of the ebufn_2's Z Metal1 beside its nMOS drains, in cell coordinates. It is not part
# of the pin shape, and it is the one part of Z clear of the TE_B track.
BUFFER_FOOT = db.DBox(0.74, 0.845, 1.025, 1.08)

# Metal1 of the nand2_1's output along its nMOS drain, in cell coordinates. It is not part of
# the pin shape, but it is the one side of the output that Metal1 can leave from.
NAND_DRAIN = db.DBox(1.34, 0.62, 1.60, 1.245)
DRAIN_LEVEL = 0.84      # middle of the drain's lower Metal1


class KitError(Exception):
    pass


def enclosed(metal1, x, y):
    """Metal1 holds a via at (x, y) by the side rule all round and by the endcap on two
    opposite sides."""
    sides = [round(value, 6) for value in (x - HALF - metal1.left, metal1.right - x - HALF,
                                           y - HALF - metal1.bottom, metal1.top - y - HALF)]
    if min(sides) < VIA_SIDE:
        return False
    return min(sides[:2]) >= VIA_END or min(sides[2:]) >= VIA_END


@dataclass
class Placed:
    """A kit cell placed at x in a row; its shapes are given in the row's own frame."""
    kit: Kit
    x: float

    def pin(self, net):
        boxes = self.kit.pins[net]["Metal1"]
        if len(boxes) != 1:
            raise KitError(f"{self.kit.name}: {len(boxes)} Metal1 pin shapes of {net}, not one")
        return boxes[0].to_dtype(self.kit.layout.dbu).moved(db.DVector(self.x, 0))

    def metal1(self, box):
        """A box of the kit cell's own Metal1, refused unless the cell draws Metal1 over all of it."""
        layout = self.kit.layout
        drawn = db.Region(self.kit.cell.begin_shapes_rec(layout.find_layer(*T.LAYERS["Metal1"])))
        wanted = db.Region(box.to_itype(layout.dbu))
        if not (wanted - drawn).is_empty():
            raise KitError(f"{self.kit.name} has no Metal1 over all of {box}")
        return box.moved(db.DVector(self.x, 0))


class Block(Slice):
    """Rows of kit cells on the slice template, with our tracks, vias and output pins. tracks
    gives each net's track number."""

    def __init__(self, name, library, rows=ROWS, width=WIDTH, tracks=TRACKS, inputs=INPUTS):
        self.library = library
        self.positions = tracks
        self.inputs = inputs
        self.kits = {}
        self.spans = {}
        super().__init__(name, rows, width, device_dir=".")
        self.box("prBoundary", 0, 0, self.width, self.height)

    def _load_devices(self):
        # the kit cells bring every device, so Magic draws none
        pass

    def write(self, path):
        # a fill cell read for its width and never placed would be a second top cell
        return write_gds(self.layout, path, self.cell)

    # KIT CELLS
    def kit(self, name):
        if name not in self.kits:
            self.kits[name] = Kit(self.layout, name, self.library)
        return self.kits[name]

    def place(self, row, name, x):
        if not T.width_ok(x):
            raise KitError(f"{self.name}: {name} at x = {x} is off the {T.GRID} um site")
        kit = self.kit(name)
        trans = row_trans(row, x)
        self.cell.insert(db.DCellInstArray(kit.cell.cell_index(), trans))
        label_pins(self.layout, self.cell, {net: kit.pins[net] for net in SUPPLIES}, trans, "")
        return Placed(kit, x)

    def row(self, row, *cells):
        """The logic cells at their x, left to right, and fill cells in every gap, widest first."""
        placed = []
        x = 0.0
        for name, at in cells + ((None, self.width),):
            gap = at - x
            if gap < -1e-6:
                raise KitError(f"{self.name}: row {row} overlaps or overflows at x = {at}")
            for fill in FILLS:
                width = self.kit(fill).width
                while gap >= width - 1e-6:
                    self.place(row, fill, x)
                    x += width
                    gap -= width
            if name is not None:
                placed.append(self.place(row, name, at))
                x = at + placed[-1].kit.width
        return placed

    # WIRING, in the row's own frame
    def track(self, net):
        return T.track_x(self.positions[net])

    def via(self, row, x, y, metal1):
        if not enclosed(metal1, x, y):
            raise KitError(f"{self.name}: row {row}: Metal1 {metal1} does not hold a via at ({x}, {y})")
        self.box("Via1", x - HALF, y - HALF, x + HALF, y + HALF, row)

    def extend(self, row, x, y, metal1):
        """Metal1 from the kit's metal1 along y to a via of ours at x."""
        box = db.DBox(min(x - END, metal1.left), y - SIDE, max(x + END, metal1.right), y + SIDE)
        self.m1(box.left, box.bottom, box.right, box.top, row)
        return box

    def connect(self, row, net, x, y, metal1, piece=None, upright=False):
        """A via at (x, y) and Metal2 along y to the net's track, or to one piece of it where
        the track is in two pieces. An upright pad holds the via by the endcap along the track
        instead of across it, for a via that the left margin keeps from an endcap across."""
        self.via(row, x, y, metal1)
        track = self.track(net)
        if upright:
            box = self.m2(min(x, track) - PAD, y - END, max(x, track) + PAD, y + END, row)
        else:
            box = self.m2(min(x - END, track - PAD), y - PAD, max(x + END, track + PAD), y + PAD, row)
        self.spans.setdefault((net, piece), []).extend([box.bottom, box.top])

    def output(self, row, net, x, y, metal1, drop):
        """A via at (x, y), Metal2 along y to drop and down to the row's middle, and the pin from
        there to the right edge."""
        self.via(row, x, y, metal1)
        self.leave(row, net, x, y, drop)

    def output_right(self, row, net, pin):
        """The output from the right side of a kit pin, dropping there to the row's middle."""
        x = pin.right - SIDE
        self.output(row, net, x, low(pin), pin, drop=x)

    def leave(self, row, net, x, y, drop):
        """Metal2 from (x, y) along y to drop, to the row's middle and on to the right edge."""
        middle = T.PITCH / 2
        if abs(x - drop) < 1e-6:
            self.m2(drop - PAD, min(y - END, middle - PAD), drop + PAD, max(y + END, middle + PAD), row)
        else:
            self.m2(min(x - END, drop - PAD), y - PAD, max(x + END, drop + PAD), y + PAD, row)
            self.m2(drop - PAD, min(y, middle) - PAD, drop + PAD, max(y, middle) + PAD, row)
        box = self.row_trans(row) * db.DBox(drop - PAD, middle - PAD, self.width, middle + PAD)
        self.m2(box.left, box.bottom, box.right, box.top)
        self.pin(net, "Metal2", (box.left, box.bottom, box.right, box.top))

    def tracks(self, least=None, spans=None):
        """Each track from its lowest Metal2 to its highest, and over least = (y1, y2) at least,
        or over a net's own span in spans; the inputs are the pins."""
        for (net, _), ys in self.spans.items():
            low, high = min(ys), max(ys)
            span = (spans or {}).get(net, least)
            if span is not None:
                low, high = min(low, span[0]), max(high, span[1])
            if net in self.inputs:
                self.input_track(net, self.positions[net], low, high)
            else:
                x = self.track(net)
                self.m2(x - PAD, low, x + PAD, high)


def low(pin):
    """y of a via at the bottom of an input pin, held by the endcap."""
    return pin.bottom + END


def past(edge):
    """x of an output's drop 0.01 um more than a Metal2 space right of edge."""
    return edge + M2_SPACE + 0.01 + PAD


def under(edge):
    """y of an output's run 0.01 um more than a Metal2 space below edge."""
    return edge - M2_SPACE - 0.01 - PAD


# INVERTERS
def inverter(block, row, cell, net, out, pieces=None):
    """An inv_1 fed from net's track beside its input. Its output joins out's track at the foot
    of the output pin or, with pieces, at both ends of the pin, where two pieces of out's track
    start towards the rows in pieces. The pin then carries out under the row's own output."""
    given, made = cell.pin("A"), cell.pin("Y")
    x = given.right - SIDE if block.track(net) > given.right else given.left + SIDE
    block.connect(row, net, x, low(given), given)
    centre = made.center().x
    if pieces is None:
        block.connect(row, out, centre, made.bottom + END, made)
    else:
        block.connect(row, out, centre, made.bottom + END, made, piece=pieces[0])
        block.connect(row, out, centre, made.top - END, made, piece=pieces[1])


# NOR FORM
def dec2to4_nor(library):
    """kit_dec2to4_nor: D0 = NOR(A, B) to D3 = NOR(AN, BN) in rows 0 to 3."""
    b = Block("kit_dec2to4_nor", library)
    bn_track = b.track("BN") + PAD

    # D0. The B track covers the gate's A pin, so A joins that pin from a via just left of
    # it, a Metal2 space clear of B.
    (gate,) = b.row(0, (NOR, 1.92))
    first, second, out = gate.pin("A"), gate.pin("B"), gate.pin("Y")
    x = first.left - 0.14
    b.connect(0, "A", x, low(first), b.extend(0, x, low(first), first))
    b.connect(0, "B", second.left + SIDE, low(second), second)
    b.output(0, "D0", out.center().x, ROUTE, out, drop=past(second.left + SIDE + END))

    # D1 beside the inverter of A. B covers the gate's A pin here too, so A joins it on
    # Metal1 0.19 um clear of AN.
    inv, gate = b.row(1, (INVERTER, 0.48), (NOR, 1.92))
    inverter(b, 1, inv, "A", "AN")
    first, second, out = gate.pin("A"), gate.pin("B"), gate.pin("Y")
    x = inv.pin("Y").right + 0.335
    b.connect(1, "A", x, low(first), b.extend(1, x, low(first), first))
    b.connect(1, "BN", second.right - SIDE, low(second), second, piece=1)
    b.output(1, "D1", out.center().x, ROUTE, out, drop=past(bn_track))

    # D2 left of the inverter of B, whose output pin carries BN under D2's output
    gate, inv = b.row(2, (NOR, 0.48), (INVERTER, 2.40))
    first, second, out = gate.pin("A"), gate.pin("B"), gate.pin("Y")
    b.connect(2, "AN", first.left + SIDE, low(first), first)
    b.connect(2, "B", second.right - SIDE, low(second), second)
    inverter(b, 2, inv, "B", "BN", pieces=(1, 3))
    b.output(2, "D2", out.center().x, ROUTE, out, drop=past(inv.pin("A").left + SIDE + END))

    # D3. BN covers the output pin, so the output leaves under it on Metal1.
    (gate,) = b.row(3, (NOR, 1.92))
    first, second, out = gate.pin("A"), gate.pin("B"), gate.pin("Y")
    b.connect(3, "AN", first.left + SIDE, low(first), first)
    b.connect(3, "BN", second.right - SIDE, low(second), second, piece=3)
    x = past(bn_track)
    b.output(3, "D3", x, 2.60, b.extend(3, x, 2.60, out), drop=x)

    b.tracks()
    return b


# NAND FORM
def dec2to4_nand(library):
    """kit_dec2to4_nand: I0 = NAND(AN, BN) to I3 = NAND(A, B) in rows 0 to 3.

    The nand2_1 has its B pin on the left and A on the right, with the output pin between
    them. Where a track covers the output pin, the output leaves on Metal1 from the nMOS
    drain, through a via level with the middle of the drain's lower part.
    """
    b = Block("kit_dec2to4_nand", library)
    bn_track = b.track("BN") + PAD

    # I0
    (gate,) = b.row(0, (NAND, 1.92))
    first, second = gate.pin("B"), gate.pin("A")
    b.connect(0, "AN", first.left + SIDE, low(first), first)
    b.connect(0, "BN", second.right - SIDE, low(second), second, piece=0)
    x = past(bn_track)
    b.output(0, "I0", x, DRAIN_LEVEL, b.extend(0, x, DRAIN_LEVEL, gate.metal1(NAND_DRAIN)), drop=x)

    # I1 left of the inverter of B, whose output pin carries BN under I1's output
    gate, inv = b.row(1, (NAND, 0.48), (INVERTER, 2.40))
    first, second, out = gate.pin("B"), gate.pin("A"), gate.pin("Y")
    b.connect(1, "AN", first.left + SIDE, low(first), first)
    b.connect(1, "B", second.right - SIDE, low(second), second)
    inverter(b, 1, inv, "B", "BN", pieces=(2, 0))
    b.output(1, "I1", out.center().x, ROUTE, out, drop=past(inv.pin("A").left + SIDE + END))

    # I2 beside the inverter of A. B covers the gate's B pin, so A joins it on Metal1
    # 0.19 um clear of AN.
    inv, gate = b.row(2, (INVERTER, 0.48), (NAND, 1.92))
    inverter(b, 2, inv, "A", "AN")
    first, second = gate.pin("B"), gate.pin("A")
    x = inv.pin("Y").right + 0.335
    b.connect(2, "A", x, low(first), b.extend(2, x, low(first), first))
    b.connect(2, "BN", second.right - SIDE, low(second), second, piece=2)
    x = past(bn_track)
    b.output(2, "I2", x, DRAIN_LEVEL, b.extend(2, x, DRAIN_LEVEL, gate.metal1(NAND_DRAIN)), drop=x)

    # I3
    (gate,) = b.row(3, (NAND, 0.96))
    first, second = gate.pin("B"), gate.pin("A")
    b.connect(3, "A", first.left + SIDE, low(first), first)
    b.connect(3, "B", second.right - SIDE, low(second), second)
    x = past(b.track("B") + PAD)
    b.output(3, "I3", x, DRAIN_LEVEL, b.extend(3, x, DRAIN_LEVEL, gate.metal1(NAND_DRAIN)), drop=x)

    b.tracks()
    return b


# POSTDECODER GATES
def nor2(library):
    """kit_nor2: Y = NOR(A, B) of one nor2_1 at the left edge, A and B on its own A and B.

    The nor2_1's output Metal1 runs 0.19 um right of its A pin, so the A via sits as far left as
    the left margin lets an upright Metal2 pad go, and our Metal1 reaches 0.005 um past the pin
    to hold it by the side rule.
    """
    b = Block("kit_nor2", library, rows=1, width=NOR2_WIDTH, tracks=POSTDECODER_TRACKS)
    (gate,) = b.row(0, (NOR, 0.0))
    first, second, out = gate.pin("A"), gate.pin("B"), gate.pin("Y")

    x = T.LEFT_MARGIN + PAD
    held = db.DBox(first.left, first.bottom, x + SIDE, first.top)
    b.m1(held.left, held.bottom, held.right, held.top, 0)
    b.connect(0, "A", x, low(first), held, upright=True)

    x = second.left + SIDE
    b.connect(0, "B", x, low(second), second)
    drop = past(x + END)
    b.output(0, "Y", drop, ROUTE, b.extend(0, drop, ROUTE, out), drop=drop)

    b.tracks(least=PIN_SPAN)
    return b


def nand2(library):
    """kit_nand2: Y = NAND(A, B) of one nand2_1 a site from the left edge.

    The nand2_1 has its B pin on the left, so A drives B and B drives A. B crosses the output pin
    on Metal2, and the output leaves under B on Metal1 from the nMOS drain.
    """
    b = Block("kit_nand2", library, rows=1, width=NAND2_WIDTH, tracks=POSTDECODER_TRACKS)
    (gate,) = b.row(0, (NAND, T.LEFT_MARGIN))
    first, second = gate.pin("B"), gate.pin("A")

    x = b.track("A")
    b.connect(0, "A", x, low(first), b.extend(0, x, low(first), first))

    x = second.left + SIDE
    b.connect(0, "B", x, low(second), second)
    drop = past(x + END)
    b.output(0, "Y", drop, DRAIN_LEVEL, b.extend(0, drop, DRAIN_LEVEL, gate.metal1(NAND_DRAIN)), drop=drop)

    b.tracks(least=PIN_SPAN)
    return b


# MULTIPLEXER AND DRIVER
def toward(pin, x):
    """x of a via on the pin, held by the side rule, as near x as the pin allows."""
    return min(max(x, pin.left + SIDE), pin.right - SIDE)


def mux2(library):
    """kit_mux2: Y = S ? A1 : A0 of one mux2_1. Each input's via sits on its pin at the side
    nearer its track, and the output leaves the X pin by its right side, right of every track."""
    tracks = {net: MUX_TRACKS[net] for net in MUX_INPUTS}
    b = Block("kit_mux2", library, rows=1, width=MUX2_WIDTH, tracks=tracks, inputs=MUX_INPUTS)
    (gate,) = b.row(0, (MUX, 0.0))

    for net in MUX_INPUTS:
        pin = gate.pin(net)
        b.connect(0, net, toward(pin, b.track(net)), low(pin), pin)
    b.output_right(0, "Y", gate.pin("X"))

    b.tracks(spans={net: MUX_SPANS[net] for net in MUX_INPUTS})
    return b


def ebufn2(library):
    """kit_ebufn2: Z = A while TE_B is low, of one ebufn_2.

    The kit cell has its inputs at the right, TE_B left of A, and Z at the left, where the TE_B
    track passes beside the pin, and both tracks run through the row's channel. TE_B therefore
    crosses A's track on a bus at the top and comes down to its pin. A dips under TE_B's via to
    its own, and Z leaves from the foot of its Metal1, under both tracks, right of A's via.
    """
    tracks = {net: DRIVER_TRACKS[ours] for net, ours in BUFFER_TRACKS.items()}
    spans = {net: DRIVER_SPANS[ours] for net, ours in BUFFER_TRACKS.items()}
    b = Block("kit_ebufn2", library, rows=1, width=EBUFN2_WIDTH, tracks=tracks, inputs=tuple(tracks))
    (gate,) = b.row(0, (BUFFER, 0.0))
    enable, data = gate.pin("TE_B"), gate.pin("A")

    # TE_B, its via as high on the pin as the endcap allows
    x, y = enable.left + SIDE, enable.top - END
    b.via(0, x, y, enable)
    pad = b.m2(x - END, y - PAD, x + END, y + PAD, 0)
    bus = spans["A"][1] + M2_SPACE
    b.m2(x - PAD, pad.bottom, x + PAD, bus + M2_WIDTH, 0)
    b.m2(b.track("TE_B") - PAD, bus, x + PAD, bus + M2_WIDTH, 0)
    b.spans[("TE_B", None)] = [bus, bus + M2_WIDTH]

    # A, a Metal2 space under TE_B's pad
    x = data.left + SIDE
    b.via(0, x, low(data), data)
    top = pad.bottom - M2_SPACE
    b.m2(x - PAD, data.bottom, x + PAD, low(data) + END, 0)
    b.m2(b.track("A") - PAD, top - M2_WIDTH, x + PAD, top, 0)
    b.spans[("A", None)] = [top - M2_WIDTH, top]

    # Z, our Metal1 widening the foot to hold a via by the endcap
    foot = gate.metal1(BUFFER_FOOT)
    held = db.DBox(foot.left, foot.bottom, foot.left + VIA + 2 * VIA_END, foot.top)
    b.m1(held.left, held.bottom, held.right, held.top, 0)
    x, y = held.center().x, held.bottom + SIDE
    b.via(0, x, y, held)
    b.m2(held.left, y - PAD, held.right, y + PAD, 0)
    b.leave(0, "Z", x, under(top - M2_WIDTH), drop=past(data.left + SIDE + PAD))

    b.tracks(spans=spans)
    return b


# DEMULTIPLEXER
def demux2(library):
    """kit_demux2: Y0 = A S' in row 0 and Y1 = A S in row 1, each of one and2_1, with the
    inverter of S beside Y0's gate.

    Our A drives each gate's B input, whose series device sits at VSS, and S or SN its A input.
    That keeps SN on Metal1 from the inverter to the A pin beside it, at the cost of comparing
    A's delay crosswise with our slices.
    """
    tracks = {net: DEMUX_TRACKS[net] for net in DEMUX_INPUTS}
    b = Block("kit_demux2", library, rows=2, width=DEMUX2_WIDTH, tracks=tracks, inputs=DEMUX_INPUTS)

    # Y0. The inverter's input pin lies right of S's track, so the via sits under the track on
    # our Metal1 from the pin.
    inv, gate = b.row(0, (INVERTER, 0.48), (AND, 1.92))
    given = inv.pin("A")
    x = b.track("S")
    b.connect(0, "S", x, low(given), b.extend(0, x, low(given), given))
    made, first = inv.pin("Y"), gate.pin("A")
    b.m1(made.left, BRIDGE[0], first.left + SIDE + END, BRIDGE[1], 0)
    second = gate.pin("B")
    b.connect(0, "A", second.left + SIDE, low(second), second)
    b.output_right(0, "Y0", gate.pin("X"))

    # Y1, the gate a site from the left edge
    (gate,) = b.row(1, (AND, 0.48))
    for net, kit_pin in (("S", "A"), ("A", "B")):
        pin = gate.pin(kit_pin)
        b.connect(1, net, toward(pin, b.track(net)), low(pin), pin)
    b.output_right(1, "Y1", gate.pin("X"))

    b.tracks(spans={net: DEMUX_PIN_SPANS[net] for net in DEMUX_INPUTS})
    return b


BLOCKS = {
    "kit_dec2to4_nor": dec2to4_nor,
    "kit_dec2to4_nand": dec2to4_nand,
    "kit_nor2": nor2,
    "kit_nand2": nand2,
    "kit_mux2": mux2,
    "kit_ebufn2": ebufn2,
    "kit_demux2": demux2,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asdec.kit")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)

    unknown = [cell for cell in args.cells if cell not in BLOCKS]
    if unknown:
        print(f"asdec.kit: no block named {' '.join(unknown)}; known: {' '.join(BLOCKS)}", file=sys.stderr)
        return 1
    try:
        library = read_kit()
        for cell in args.cells:
            block = BLOCKS[cell](library)
            print(block.write(Path(args.out) / f"{cell}.gds"))
    # klayout and a missing kit library both report as a RuntimeError
    except (KitError, RuntimeError) as error:
        print(f"asdec.kit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
