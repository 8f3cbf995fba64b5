"""The 4-16 decoder columns, klayout.db assemblies of two inverting 2-4 predecoders and sixteen
NOR postdecoder slices."""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from asdec import template as T
from asdec.count import Parser
from asdec.layout import row_trans, write_gds
from asdec.lef import SUPPLIES
from asdec.slices.postdecoders import PIN_SPAN, POSTDECODER_TRACKS
from asdec.tiles import TileError, label_pins, read_slices

POSTDECODER = "asdec_postdec_nor2"
COLUMNS = {
    "asdec_dec4to16_lp": "asdec_dec2to4_lpi",
    "asdec_dec4to16_hp": "asdec_dec2to4_hpi",
    "asdec_dec4to16_cmos": "asdec_dec2to4_cmos_inv",
}
ROWS = 16
PREDECODER_ROWS = 4
OUTPUTS = 4
# the first predecoder decodes (A, B) and the second (C, D), each into its slice's own A and B
PREDECODER_INPUTS = (("A", "B"), ("C", "D"))
# postdecoder input fed by each predecoder
FED = ("A", "B")

# RULES, SG13G2 layout rules, Metaln and Vian
VIA2 = 0.19             # V2.a
ENCLOSURE = 0.005       # V2.c and M3.c
ENDCAP = 0.05           # V2.c1 and M3.c1
SPACE = 0.21            # Mn.b
# Every wire holds a via by the side enclosure, and is then 0.20 um wide, the least of Mn.a
WIRE = VIA2 + 2 * ENCLOSURE

HALF_VIA = VIA2 / 2
END = HALF_VIA + ENDCAP         # via centre to the end of the metal that holds it

# the least distance from a metal edge to the centre of a wire of another net
CLEAR = WIRE / 2 + SPACE

# Every input pin sits at the bottom edge, half the Metal2 space inside it, and is long enough
# for the Metal2 area rule with a via on top.
PIN_BOTTOM = SPACE / 2
PIN_TOP = 0.865

# Jumpers to the postdecoders run this far below (A) and above (B) the row's middle, where the
# predecoder outputs run. Anything from a Metal3 pitch (0.41 um) to the reach of a via inside the
# input pin (1.345 um) fits.
JUMPER_OFFSET = 0.96

# CHANNEL, left to right, as (predecoder, output). Of all orders, this one has the shortest
# longest run of two predecoded nets side by side, 34.02 um, and the least total run with it.
# The last line runs beside the postdecoders' A pins, which count as the nets they carry.
CHANNEL = ((1, 1), (0, 2), (1, 0), (1, 3), (0, 1), (1, 2), (0, 0), (0, 3))


class ColumnError(Exception):
    pass


# LOGIC
def feeds(k):
    """The outputs (i, j) of the two predecoders that postdecoder k takes, k = 4i + j."""
    if not 0 <= k < ROWS:
        raise ColumnError(f"no output D{k}")
    return divmod(k, OUTPUTS)


def served(predecoder, output):
    """Rows of the postdecoders that take a predecoder output."""
    return [k for k in range(ROWS) if feeds(k)[predecoder] == output]


def source_row(predecoder, output):
    return PREDECODER_ROWS * predecoder + output


def line_rows(predecoder, output):
    """First and last row that a predecoded line reaches, its source included."""
    rows = served(predecoder, output) + [source_row(predecoder, output)]
    return min(rows), max(rows)


# FLOORPLAN, in um
def level(row, fed):
    """y of the jumper into a postdecoder's input."""
    offset = -JUMPER_OFFSET if fed == FED[0] else JUMPER_OFFSET
    return T.row_middle(row) + offset


def line_span(predecoder, output):
    """Lowest and highest via on a predecoded line."""
    ys = [T.row_middle(source_row(predecoder, output))]
    ys += [level(row, FED[predecoder]) for row in served(predecoder, output)]
    return min(ys), max(ys)


def overlap(first, second):
    """Length of two spans of y side by side."""
    return max(0.0, min(first[1], second[1]) - max(first[0], second[0]))


def beside(order):
    """Length over which each pair of predecoded nets runs side by side in a channel of the
    order given."""
    found = {}

    def add(first, second, length):
        if first != second and length > 0:
            key = tuple(sorted((first, second)))
            found[key] = found.get(key, 0.0) + length

    for first, second in zip(order, order[1:]):
        add(first, second, overlap(line_span(*first), line_span(*second)))
    last = order[-1]
    nearest = min(FED, key=POSTDECODER_TRACKS.get)
    for row in range(ROWS):
        pin = (T.PITCH * row + PIN_SPAN[0], T.PITCH * row + PIN_SPAN[1])
        carried = (FED.index(nearest), feeds(row)[FED.index(nearest)])
        add(last, carried, overlap(line_span(*last), pin))
    return found


def track(x):
    """Index of the first pin track whose wire keeps CLEAR from a metal edge at x."""
    return math.ceil(round((x + CLEAR - T.FIRST_TRACK) / T.GRID, 6))


def channel(predecoder_right, postdecoder_metal2):
    """Centres of the channel's lines and the postdecoders' left edge.

    predecoder_right is the predecoders' rightmost Metal2 and postdecoder_metal2 how far right of
    its own edge a postdecoder's first Metal2 starts. The lines take pin tracks from the first
    clear of the predecoder outputs, and the postdecoders go on the first grid step that clears
    the last line.
    """
    first = track(predecoder_right)
    lines = [T.track_x(first + index) for index in range(len(CHANNEL))]
    steps = math.ceil(round((lines[-1] + CLEAR - postdecoder_metal2) / T.GRID, 6))
    return lines, T.GRID * steps


def line_x(lines, predecoder, output):
    return lines[CHANNEL.index((predecoder, output))]


# DRAWING
@dataclass
class Route:
    """An input from its bottom pin to a predecoder's input pin."""
    net: str
    x: float | None
    target: db.DBox
    metal3: bool
    boxes: list = field(default_factory=list)


class Column:
    def __init__(self, name, gds_dir):
        if name not in COLUMNS:
            raise ColumnError(f"no column named {name}; known: {' '.join(COLUMNS)}")
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layers = {key: self.layout.layer(*value) for key, value in T.LAYERS.items()}
        predecoder = COLUMNS[name]
        try:
            slices = read_slices(self.layout, gds_dir, [predecoder, POSTDECODER])
        except TileError as error:
            raise ColumnError(str(error)) from None
        self.predecoder = slices[predecoder]
        self.postdecoder = slices[POSTDECODER]
        self.check_slices()
        self.top = self.layout.create_cell(name)
        self.lengths = {}

    def dbox(self, box):
        return box.to_dtype(self.layout.dbu)

    def check_slices(self):
        rows = {"predecoder": (self.predecoder, PREDECODER_ROWS), "postdecoder": (self.postdecoder, 1)}
        for role, (sliced, count) in rows.items():
            if sliced.rows != count:
                raise ColumnError(f"{sliced.cell.name}: {sliced.rows} rows, a {role} has {count}")
            box = self.dbox(sliced.boundary)
            if (box.left, box.bottom) != (0, 0):
                raise ColumnError(f"{sliced.cell.name}: boundary starts at {box.p1}, not at the origin")
        wanted = {"predecoder": ["A", "B"] + [f"I{n}" for n in range(OUTPUTS)], "postdecoder": ["A", "B", "Y"]}
        for role, nets in wanted.items():
            sliced = rows[role][0]
            for net in nets:
                boxes = sliced.pins.get(net, {}).get("Metal2", [])
                if len(boxes) != 1:
                    raise ColumnError(f"{sliced.cell.name}: {len(boxes)} Metal2 pin shapes of {net}, not one")

    def pin_box(self, sliced, net, trans):
        return self.dbox(sliced.pins[net]["Metal2"][0]).transformed(trans)

    def metal2(self, sliced, trans):
        index = self.layout.find_layer(*T.LAYERS["Metal2"])
        return db.Region(sliced.cell.begin_shapes_rec(index)).transformed(trans.to_itrans(self.layout.dbu))

    # SHAPES
    def box(self, layer, x1, y1, x2, y2):
        found = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layers[layer]).insert(found)
        return found

    def via2(self, x, y):
        self.box("Via2", x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA)

    def vertical(self, layer, x, y1, y2):
        """A wire along x between two via centres, holding both by the endcap."""
        return self.box(layer, x - WIRE / 2, min(y1, y2) - END, x + WIRE / 2, max(y1, y2) + END)

    def horizontal(self, layer, y, x1, x2):
        return self.box(layer, min(x1, x2) - END, y - WIRE / 2, max(x1, x2) + END, y + WIRE / 2)

    def pin(self, net, layer, found):
        self.box(f"{layer}.pin", found.left, found.bottom, found.right, found.top)
        self.top.shapes(self.layers[f"{layer}.text"]).insert(db.DText(net, db.DTrans(found.center() - db.DPoint())))

    def place(self, sliced, trans):
        self.top.insert(db.DCellInstArray(sliced.cell.cell_index(), trans))
        label_pins(self.layout, self.top, {net: sliced.pins[net] for net in SUPPLIES}, trans, "")

    # ASSEMBLY
    def build(self):
        width = self.dbox(self.predecoder.boundary).width()
        predecoders = [db.DCplxTrans(1, 0, False, 0, T.PITCH * PREDECODER_ROWS * p) for p in range(2)]
        for trans in predecoders:
            self.place(self.predecoder, trans)

        postdecoder_metal2 = self.metal2(self.postdecoder, db.DCplxTrans()).bbox().left * self.layout.dbu
        lines, x_post = channel(width, postdecoder_metal2)
        self.width = x_post + self.dbox(self.postdecoder.boundary).width()
        if not T.width_ok(self.width):
            raise ColumnError(f"{self.name}: width {self.width:.3f} is off the {T.GRID} um grid")
        posts = [row_trans(row, x_post) for row in range(ROWS)]
        for k, trans in enumerate(posts):
            self.place(self.postdecoder, trans)
            label_pins(self.layout, self.top, {f"D{k}": self.postdecoder.pins["Y"]}, trans, "")

        self.lines(predecoders, posts, lines)
        self.inputs(predecoders)
        self.rails(width, x_post)
        self.box("prBoundary", 0, 0, self.width, T.PITCH * ROWS)
        return self

    def lines(self, predecoders, posts, lines):
        """Each predecoder output on Metal3 to its line, the line on Metal2, and a Metal3 jumper
        from the line to each postdecoder input it feeds."""
        for predecoder, trans in enumerate(predecoders):
            for output in range(OUTPUTS):
                x = line_x(lines, predecoder, output)
                source = self.pin_box(self.predecoder, f"I{output}", trans)
                y = source.center().y
                start = source.right - END
                self.via2(start, y)
                self.horizontal("Metal3", y, start, x)
                self.via2(x, y)
                ends = [y]
                metal3 = x - start + 2 * END
                for row in served(predecoder, output):
                    fed = FED[predecoder]
                    target = self.pin_box(self.postdecoder, fed, posts[row]).center().x
                    jumper = level(row, fed)
                    self.via2(x, jumper)
                    self.horizontal("Metal3", jumper, x, target)
                    self.via2(target, jumper)
                    ends.append(jumper)
                    metal3 += target - x + 2 * END
                wire = self.vertical("Metal2", x, min(ends), max(ends))
                self.lengths[(predecoder, output)] = (wire.height(), metal3)

    def inputs(self, predecoders):
        """A and B down the first predecoder's pins, C and D on Metal3 past it."""
        taken = db.Region()
        for trans in predecoders:
            taken += self.metal2(self.predecoder, trans)
        taken.merge()
        routes = []
        for predecoder, trans in enumerate(predecoders):
            for net, given in zip(PREDECODER_INPUTS[predecoder], ("A", "B")):
                target = self.pin_box(self.predecoder, given, trans)
                down = db.DBox(target.left, PIN_BOTTOM, target.right, target.bottom)
                # the pin's own track is the same net and keeps no space from its extension
                others = taken.not_interacting(db.Region(target.to_itype(self.layout.dbu)))
                straight = self.clear(down, others)
                routes.append(Route(net, target.center().x if straight else None, target, not straight))

        for route in routes:
            if not route.metal3:
                self.pin_down(route, taken)
        # the predecoder outputs' Metal3 starts a via and its endcap left of their right ends
        jumpers = min(self.pin_box(self.predecoder, f"I{n}", trans).right - 2 * END
                      for n in range(OUTPUTS) for trans in predecoders)
        rising = [route for route in routes if route.metal3]
        for route in rising:
            route.x = self.stub_track(route, taken, jumpers)
            self.pin_down(route, taken)
            self.stub_up(route)
        self.check_metal3(rising)

    def clear(self, found, taken):
        grown = found.enlarged(SPACE - 0.001, SPACE - 0.001)
        return taken.interacting(db.Region(grown.to_itype(self.layout.dbu))).is_empty()

    def pin_down(self, route, taken):
        """The Metal2 pin at the bottom edge, up to the predecoder's pin where it runs on Metal2."""
        top = PIN_TOP if route.metal3 else max(PIN_TOP, route.target.bottom + WIRE)
        found = self.box("Metal2", route.x - WIRE / 2, PIN_BOTTOM, route.x + WIRE / 2, top)
        taken.insert(found.to_itype(self.layout.dbu))
        self.pin(route.net, "Metal2", db.DBox(found.left, PIN_BOTTOM, found.right, PIN_TOP))

    def stub_track(self, route, taken, jumpers):
        """The pin track nearest the route's target that is clear at the bottom edge and whose
        Metal3 keeps the space from the predecoder outputs' jumpers, the left one of two equals."""
        width = self.dbox(self.predecoder.boundary).width()
        candidates = []
        for k in range(1, round(width / T.GRID)):
            x = T.track_x(k)
            if x + CLEAR > jumpers:
                continue
            stub = db.DBox(x - WIRE / 2, PIN_BOTTOM, x + WIRE / 2, PIN_TOP)
            if self.clear(stub, taken):
                candidates.append((round(abs(x - route.target.center().x), 6), x))
        if not candidates:
            raise ColumnError(f"{self.name}: no free track at the bottom edge for {route.net}")
        return min(candidates)[1]

    def stub_up(self, route):
        """Via2 on the stub, Metal3 up to the height of the pin's lowest via and across to it."""
        low = PIN_TOP - END
        high = route.target.bottom + END
        target = route.target.center().x
        self.via2(route.x, low)
        route.boxes.append(self.vertical("Metal3", route.x, low, high))
        if abs(target - route.x) > 1e-6:
            route.boxes.append(self.horizontal("Metal3", high, route.x, target))
        self.via2(target, high)

    def check_metal3(self, routes):
        """The rising routes keep the Metal3 space from one another."""
        for index, route in enumerate(routes):
            for other in routes[index + 1:]:
                for mine in route.boxes:
                    grown = mine.enlarged(SPACE - 0.001, SPACE - 0.001)
                    if any(grown.overlaps(theirs) for theirs in other.boxes):
                        raise ColumnError(f"{self.name}: the Metal3 of {route.net} comes within "
                                          f"{SPACE} um of that of {other.net}")

    def rails(self, width, x_post):
        """Metal1 across the channel on every rail line of the predecoders, so that each is one
        piece from the column's left edge to its right."""
        half = T.RAIL_WIDTH / 2
        for line in range(2 * PREDECODER_ROWS + 1):
            y = T.PITCH * line
            self.box("Metal1", width, y - half, x_post, y + half)

    def write(self, out_dir):
        return write_gds(self.layout, Path(out_dir) / f"{self.name}.gds", self.top)


def build(name, gds_dir):
    return Column(name, gds_dir).build()


def main(argv=None):
    parser = Parser(prog="python3 -m asdec.columns",
                    description="Assemble the 4-16 decoder columns from the slices' GDS.")
    parser.add_argument("cells", nargs="+", metavar="COLUMN")
    parser.add_argument("--gds", default="build/gds", type=Path, help="folder of the slices' GDS")
    parser.add_argument("--out", default="build/gds", type=Path)
    args = parser.parse_args(argv)

    unknown = [cell for cell in args.cells if cell not in COLUMNS]
    if unknown:
        print(f"asdec.columns: no column named {' '.join(unknown)}; known: {' '.join(COLUMNS)}",
              file=sys.stderr)
        return 1
    for cell in args.cells:
        try:
            column = build(cell, args.gds)
            print(column.write(args.out))
        # klayout reports an unreadable GDS as a RuntimeError
        except (ColumnError, RuntimeError) as error:
            print(f"asdec.columns: {cell}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
