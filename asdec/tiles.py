"""Abutment tiles: two copies of a slice in each legal placement, a slice between kit cells,
and the pair tile, in which every slice meets every other one.

python -m asdec.tiles CELL [CELL ...] builds build/gds/CELL_tile_stacked.gds,
build/gds/CELL_tile_beside.gds and build/gds/CELL_tile_kit.gds from build/gds/CELL.gds.
python -m asdec.tiles --pairs CELL [CELL ...] builds build/gds/asdec_tile_pairs.gds, and
python -m asdec.tiles --pairs-schematic CELL [CELL ...] writes schematic/asdec_tile_pairs.spice.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from asdec import template as T
from asdec.layout import row_trans, write_gds
from asdec.lef import SUPPLIES, LefError, read_pins

PLACEMENTS = ("stacked", "beside")
KIT_CELL = "sg13g2_inv_1"
KIT_PORTS = ("Y", "A", "VDD", "VSS")
PAIR_TILE = "asdec_tile_pairs"

# The row and each column carry supply nets of their own until the level above joins them, so the
# gaps between them keep the kit's widest spacing, PWell between NWells of different nets (NW.b1).
CLEARANCE = 1.80


class TileError(Exception):
    pass


def tile_name(cell, placement):
    return f"{cell}_tile_{placement}"


def placements(width, height, placement):
    """Transformations of the two copies, in um."""
    if placement == "stacked":
        # the upper copy is mirrored in y so that VSS meets VSS
        return [db.DCplxTrans(1, 0, False, 0, 0), db.DCplxTrans(1, 0, True, 0, 2 * height)]
    if placement == "beside":
        return [db.DCplxTrans(1, 0, False, 0, 0), db.DCplxTrans(1, 0, False, width, 0)]
    raise ValueError(f"unknown placement {placement}")


def build_tile(gds, placement, out_dir):
    layout = db.Layout()
    layout.read(str(gds))
    slice_cell = layout.top_cell()
    boundary = slice_cell.dbbox_per_layer(layout.find_layer(*T.LAYERS["prBoundary"]))
    pins = read_pins(layout, slice_cell)

    top = layout.create_cell(tile_name(slice_cell.name, placement))
    transforms = placements(boundary.width(), boundary.height(), placement)
    for copy, trans in enumerate(transforms):
        top.insert(db.DCellInstArray(slice_cell.cell_index(), trans))
        label_pins(layout, top, pins, trans, f"_{copy}")

    outline = db.DBox()
    for trans in transforms:
        outline += boundary.transformed(trans)
    top.shapes(layout.layer(*T.LAYERS["prBoundary"])).insert(outline)

    return write(layout, top, out_dir)


# KIT CELLS
def kit_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    if not path.is_file():
        raise RuntimeError(f"no kit cell library at {path}")
    return path


def read_kit():
    library = db.Layout()
    library.read(str(kit_gds()))
    return library


class Kit:
    """One of the kit's own cells copied into a layout under its own name, so that every copy
    placed is an instance of the kit cell. A builder that takes several cells reads the
    library once and passes it in."""

    def __init__(self, layout, name=KIT_CELL, library=None):
        if library is None:
            library = read_kit()
        source = library.cell(name)
        if source is None:
            raise RuntimeError(f"no cell {name} in the kit cell library")
        self.layout = layout
        self.name = name
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(source)
        self.width = self.cell.dbbox_per_layer(layout.find_layer(*T.LAYERS["prBoundary"])).width()
        self.pins = read_pins(layout, self.cell)

    def beside(self, top, rows, x, side):
        """One copy at x beside each of the rows, as in a placed row."""
        for row in range(rows):
            trans = row_trans(row, x)
            top.insert(db.DCellInstArray(self.cell.cell_index(), trans))
            label_pins(self.layout, top, self.pins, trans, f"_{side}{row}")


def build_kit_tile(gds, out_dir):
    """The slice with an sg13g2_inv_1 beside each of its rows on both sides."""
    layout = db.Layout()
    layout.read(str(gds))
    slice_cell = layout.top_cell()
    boundary_layer = layout.find_layer(*T.LAYERS["prBoundary"])
    boundary = slice_cell.dbbox_per_layer(boundary_layer)
    kit = Kit(layout)

    top = layout.create_cell(f"{slice_cell.name}_tile_kit")
    top.insert(db.DCellInstArray(slice_cell.cell_index(), db.DCplxTrans()))
    label_pins(layout, top, read_pins(layout, slice_cell), db.DCplxTrans(), "")

    rows = round(boundary.height() / T.PITCH)
    kit.beside(top, rows, -kit.width, "L")
    kit.beside(top, rows, boundary.width(), "R")

    outline = db.DBox(-kit.width, 0, boundary.width() + kit.width, boundary.height())
    top.shapes(boundary_layer).insert(outline)
    return write(layout, top, out_dir)


# PAIR ORDER
def pair_order(names):
    """Slices in a row where every ordered pair of different slices are neighbours exactly once.

    The row is an Eulerian circuit of the complete directed graph on the names, n(n - 1) + 1
    long, starting and ending with the first name and taking each slice's successors in the
    order given.
    """
    names = list(names)
    if not names:
        raise TileError("no slices to order")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise TileError(f"slices named more than once: {' '.join(repeated)}")

    # successors still unused, the next one last
    unused = {name: [other for other in reversed(names) if other != name] for name in names}
    path = [names[0]]
    circuit = []
    while path:
        here = path[-1]
        if unused[here]:
            path.append(unused[here].pop())
        else:
            circuit.append(path.pop())
    return circuit[::-1]


def equal_widths(names, width):
    """Groups of two or more slices of one width, in the order the names are given."""
    groups = {}
    for name in names:
        groups.setdefault(width[name], []).append(name)
    return [group for group in groups.values() if len(group) > 1]


def stacked_pairs(names, width):
    """Every ordered pair of different slices of one width, the first to go below the second.

    Each pair is a stack of its own, because one column through every pair can put a
    one-row slice between two even-height ones, which no orientation allows.
    """
    pairs = []
    for group in equal_widths(names, width):
        order = pair_order(group)
        pairs += list(zip(order, order[1:]))
    return pairs


# RAIL RULE
def oriented(bottom, top, mirrored):
    """The supplies at the bottom and top edge; a mirror in y swaps them."""
    return (top, bottom) if mirrored else (bottom, top)


def stack(slices):
    """Mirror flags that stack the slices bottom to top, each bottom rail on a like top rail.

    slices holds (name, bottom supply, top supply) as drawn unflipped. Only the lowest slice
    may go either way, so both are tried, unflipped first. Where both orientations of a slice
    fit, it goes unflipped.
    """
    if not slices:
        raise TileError("no slices to stack")
    farthest = None
    for start in (False, True):
        flags = [start]
        below = oriented(*slices[0][1:], start)[1]
        for index, (name, bottom, top) in enumerate(slices[1:], 1):
            fits = [mirror for mirror in (False, True) if oriented(bottom, top, mirror)[0] == below]
            if not fits:
                if farthest is None or index > farthest[0]:
                    farthest = (index, f"{name} cannot go on {slices[index - 1][0]}: "
                                       f"neither orientation puts {below} at its bottom")
                break
            flags.append(fits[0])
            below = oriented(bottom, top, fits[0])[1]
        else:
            return flags
    raise TileError(f"no stack by the rail rule, {farthest[1]}")


# SLICES FROM GDS
@dataclass
class SliceLayout:
    """What the pair tile reads of one slice's GDS, in database units."""
    cell: db.Cell
    boundary: db.Box
    pins: dict
    edges: tuple
    extent: db.Box

    @property
    def rows(self):
        return self.boundary.height() // round(T.PITCH / self.cell.layout().dbu)


def edge_supplies(pins, boundary, name):
    """The supply whose pin shapes lie on the bottom and on the top edge of the slice."""
    found = []
    for y in (boundary.bottom, boundary.top):
        nets = [net for net in SUPPLIES
                if any(box.bottom <= y <= box.top for boxes in pins.get(net, {}).values() for box in boxes)]
        if len(nets) != 1:
            raise TileError(f"{name}: the edge at y = {y} carries {' and '.join(nets) or 'no supply pin'}")
        found.append(nets[0])
    return tuple(found)


def cell_content(cell):
    layout = cell.layout()
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found = sorted(str(shape) for shape in cell.shapes(index).each())
        if found:
            shapes[(info.layer, info.datatype)] = found
    children = sorted((layout.cell(inst.cell_index).name, str(inst.cplx_trans)) for inst in cell.each_inst())
    return shapes, children


def read_slices(layout, gds_dir, names):
    """Each slice's GDS read into one layout, sharing the device cells that the slices share."""
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    boundary_layer = layout.layer(*T.LAYERS["prBoundary"])
    found = {}
    for name in names:
        path = Path(gds_dir) / f"{name}.gds"
        if not path.is_file():
            raise TileError(f"no {path}")
        source = db.Layout()
        source.read(str(path))
        tops = [cell.name for cell in source.top_cells()]
        if tops != [name]:
            raise TileError(f"{path} holds {' '.join(tops) or 'no cell'}, not {name} alone")
        if source.dbu != layout.dbu:
            raise TileError(f"{path}: database unit {source.dbu} is not {layout.dbu}")

        # a cell that two slices share is kept once, and only while they draw it alike
        for cell in source.each_cell():
            kept = layout.cell(cell.name)
            if kept is not None and cell_content(kept) != cell_content(cell):
                raise TileError(f"{path}: cell {cell.name} differs from the one another slice holds")
        layout.read(str(path), options)

        cell = layout.cell(name)
        boundary = cell.bbox_per_layer(boundary_layer)
        if boundary.empty():
            raise TileError(f"{name}: no prBoundary")
        pitch = round(T.PITCH / layout.dbu)
        if boundary.height() % pitch:
            raise TileError(f"{name}: height {boundary.height() * layout.dbu:.3f} is not a whole number of rows")
        pins = read_pins(layout, cell)
        found[name] = SliceLayout(cell, boundary, pins, edge_supplies(pins, boundary, name), cell.bbox())
    return found


# PAIR TILE
def clear_of(right, edge, extent_left, dbu):
    """The left edge of a block a whole number of grid steps right of edge, far enough that its
    drawn shapes, extent_left from that edge, keep CLEARANCE from anything up to right."""
    grid = round(T.GRID / dbu)
    needed = right + round(CLEARANCE / dbu) - extent_left - edge
    return edge + grid * max(0, math.ceil(needed / grid))


def build_pair_tile(gds_dir, names, out_dir):
    """Every ordered pair of different slices side by side in one row, an sg13g2_inv_1 beside
    each row of the end slices, and each ordered pair of slices of equal width stacked to its right."""
    order = pair_order(names)
    layout = db.Layout()
    layout.dbu = 0.001
    dbu = layout.dbu
    slices = read_slices(layout, gds_dir, names)
    kit = Kit(layout)
    top = layout.create_cell(PAIR_TILE)
    outline = db.Box()

    def put(sliced, x, y, mirrored, suffix):
        """A slice with its boundary's lower left corner at (x, y), in database units."""
        box = sliced.boundary
        shift_y = y + box.height() + box.bottom if mirrored else y - box.bottom
        trans = db.DCplxTrans(1, 0, mirrored, (x - box.left) * dbu, shift_y * dbu)
        top.insert(db.DCellInstArray(sliced.cell.cell_index(), trans))
        label_pins(layout, top, sliced.pins, trans, suffix)
        return db.Box(x, y, x + box.width(), y + box.height())

    # ROW, bottoms on y = 0 and every slice unflipped
    x = 0
    for position, name in enumerate(order):
        outline += put(slices[name], x, 0, False, f"_{position}")
        x = outline.right
    kit.beside(top, slices[order[0]].rows, -kit.width, "L")
    kit.beside(top, slices[order[-1]].rows, x * dbu, "R")
    kit_width = round(kit.width / dbu)
    outline += db.Box(-kit_width, 0, x + kit_width, 0)
    edge = outline.right

    # COLUMNS, one for each ordered pair of slices of one width
    width = {name: sliced.boundary.width() for name, sliced in slices.items()}
    for column, pair in enumerate(stacked_pairs(names, width)):
        flags = stack([(name, *slices[name].edges) for name in pair])
        extent_left = min(slices[name].extent.left - slices[name].boundary.left for name in pair)
        x = clear_of(top.bbox().right, edge, extent_left, dbu)
        y = 0
        for position, (name, mirrored) in enumerate(zip(pair, flags)):
            placed = put(slices[name], x, y, mirrored, f"_C{column}_{position}")
            outline += placed
            y = placed.top
        edge = x + width[pair[0]]

    top.shapes(layout.layer(*T.LAYERS["prBoundary"])).insert(outline)
    return write(layout, top, out_dir)


# PAIR SCHEMATIC
SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


def subckt_ports(path, name):
    """The ports on the .subckt line of the cell, continuation lines included."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TileError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines):
        found = SUBCKT.match(line.strip())
        if not found or found.group(1) != name:
            continue
        words = found.group(2).split()
        for more in lines[number + 1:]:
            if not more.startswith("+"):
                break
            words += more[1:].split()
        odd = [word for word in words if "=" in word or word.lower() == "params:"]
        if odd:
            raise TileError(f"{path}: .subckt {name} has parameters {' '.join(odd)}")
        absent = [net for net in SUPPLIES if net not in words]
        if absent:
            raise TileError(f"{path}: .subckt {name} has no {' or '.join(absent)} port")
        if len(set(words)) != len(words):
            raise TileError(f"{path}: .subckt {name} names a port twice")
        return words
    raise TileError(f"{path}: no .subckt {name}")


def lef_size(path, name):
    """Width and height of the cell's macro in the LEF, in um."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TileError(f"cannot read {path}: {error}") from None
    if not re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$", text, re.MULTILINE):
        raise TileError(f"{path}: no MACRO {name}")
    sizes = SIZE.findall(text)
    if len(sizes) != 1:
        raise TileError(f"{path}: {len(sizes)} SIZE statements, not one")
    try:
        width, height = (float(value) for value in sizes[0])
    except ValueError:
        raise TileError(f"{path}: unreadable SIZE {' BY '.join(sizes[0])}") from None
    rows = height / T.PITCH
    if round(rows) < 1 or abs(rows - round(rows)) > 1e-6:
        raise TileError(f"{path}: height {height} is not a whole number of rows")
    return width, round(rows)


def wrapped(words, indent="+", limit=100):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > limit:
            lines.append(f"{indent} {word}")
        else:
            lines[-1] += f" {word}"
    return lines


def pair_schematic(names, schematic_dir="schematic", lef_dir="lef"):
    """The pair tile's netlist, from the slices' .subckt lines and their LEF sizes."""
    order = pair_order(names)
    ports = {name: subckt_ports(Path(schematic_dir) / f"{name}.spice", name) for name in names}
    sizes = {name: lef_size(Path(lef_dir) / f"{name}.lef", name) for name in names}

    instances = [(f"X{position}", name, ports[name], f"_{position}") for position, name in enumerate(order)]
    for side, name in (("L", order[0]), ("R", order[-1])):
        instances += [(f"X{side}{row}", KIT_CELL, KIT_PORTS, f"_{side}{row}") for row in range(sizes[name][1])]
    width = {name: round(size[0], 3) for name, size in sizes.items()}
    for column, pair in enumerate(stacked_pairs(names, width)):
        instances += [(f"XC{column}_{position}", name, ports[name], f"_C{column}_{position}")
                      for position, name in enumerate(pair)]

    def net(port, suffix):
        return port if port in SUPPLIES else f"{port}{suffix}"

    outside = [net(port, suffix) for _, _, cell_ports, suffix in instances
               for port in cell_ports if port not in SUPPLIES]
    lines = [
        "* Generated by asdec.tiles from the slices' .subckt lines and LEF sizes. Regenerate it with",
        f"* make pair-schematic, or python3 -m asdec.tiles --pairs-schematic {' '.join(names)}",
        "* Every ordered pair of different slices side by side, an sg13g2_inv_1 beside each row of",
        "* the end slices, and each ordered pair of slices of equal width stacked",
    ]
    lines += [f".include {name}.spice" for name in names]
    lines += wrapped([".subckt", PAIR_TILE, *outside, *SUPPLIES])
    for instance, cell, cell_ports, suffix in instances:
        lines += wrapped([instance, *(net(port, suffix) for port in cell_ports), cell])
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# PINS AND OUTPUT
def label_pins(layout, top, pins, trans, suffix):
    for net, layers in pins.items():
        label = net if net in SUPPLIES else f"{net}{suffix}"
        for layer, boxes in layers.items():
            text_layer = layout.layer(*T.LAYERS[f"{layer}.text"])
            pin_layer = layout.layer(*T.LAYERS[f"{layer}.pin"])
            for box in boxes:
                placed = box.to_dtype(layout.dbu).transformed(trans)
                top.shapes(pin_layer).insert(placed)
                top.shapes(text_layer).insert(db.DText(label, db.DTrans(placed.center() - db.DPoint())))


def write(layout, top, out_dir):
    return write_gds(layout, Path(out_dir) / f"{top.name}.gds", top)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asdec.tiles")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    what = parser.add_mutually_exclusive_group()
    what.add_argument("--pairs", action="store_true", help=f"build {PAIR_TILE} of all the cells")
    what.add_argument("--pairs-schematic", action="store_true", help=f"write the schematic of {PAIR_TILE}")
    parser.add_argument("--schematic", default="schematic", help="folder of the cells' schematics")
    parser.add_argument("--lef", default="lef", help="folder of the cells' LEF")
    args = parser.parse_args(argv)

    try:
        if args.pairs:
            print(build_pair_tile(args.gds, args.cells, args.gds))
            return 0
        if args.pairs_schematic:
            text = pair_schematic(args.cells, args.schematic, args.lef)
            out = Path(args.schematic) / f"{PAIR_TILE}.spice"
            out.write_text(text)
            print(out)
            return 0
    # klayout and a missing kit library both report as a RuntimeError
    except (TileError, LefError, RuntimeError) as error:
        print(f"asdec.tiles: {error}", file=sys.stderr)
        return 1

    for cell in args.cells:
        gds = Path(args.gds) / f"{cell}.gds"
        if not gds.is_file():
            print(f"asdec.tiles: no {gds}", file=sys.stderr)
            return 1
        try:
            for placement in PLACEMENTS:
                print(build_tile(gds, placement, args.gds))
            print(build_kit_tile(gds, args.gds))
        except RuntimeError as error:
            print(f"asdec.tiles: {cell}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
