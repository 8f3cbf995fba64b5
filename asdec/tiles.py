"""Abutment tiles: two copies of a slice in each legal placement, and a slice between kit cells.

python -m asdec.tiles CELL [CELL ...] builds build/gds/CELL_tile_stacked.gds,
build/gds/CELL_tile_beside.gds and build/gds/CELL_tile_kit.gds from build/gds/CELL.gds.
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from asdec import template as T
from asdec.layout import row_trans, write_gds
from asdec.lef import SUPPLIES, read_pins

PLACEMENTS = ("stacked", "beside")
KIT_CELL = "sg13g2_inv_1"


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


def kit_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
    if not path.is_file():
        raise RuntimeError(f"no kit cell library at {path}")
    return path


def build_kit_tile(gds, out_dir):
    """The slice with an sg13g2_inv_1 beside each of its rows on both sides, as in a placed row."""
    layout = db.Layout()
    layout.read(str(gds))
    slice_cell = layout.top_cell()
    boundary_layer = layout.find_layer(*T.LAYERS["prBoundary"])
    boundary = slice_cell.dbbox_per_layer(boundary_layer)

    library = db.Layout()
    library.read(str(kit_gds()))
    # an instance of the kit's own cell, under its own name
    kit = layout.create_cell(KIT_CELL)
    kit.copy_tree(library.cell(KIT_CELL))
    kit_width = kit.dbbox_per_layer(boundary_layer).width()

    top = layout.create_cell(f"{slice_cell.name}_tile_kit")
    top.insert(db.DCellInstArray(slice_cell.cell_index(), db.DCplxTrans()))
    label_pins(layout, top, read_pins(layout, slice_cell), db.DCplxTrans(), "")

    kit_pins = read_pins(layout, kit)
    rows = round(boundary.height() / T.PITCH)
    for row in range(rows):
        for side, x in (("L", -kit_width), ("R", boundary.width())):
            trans = row_trans(row, x)
            top.insert(db.DCellInstArray(kit.cell_index(), trans))
            label_pins(layout, top, kit_pins, trans, f"_{side}{row}")

    outline = db.DBox(-kit_width, 0, boundary.width() + kit_width, boundary.height())
    top.shapes(boundary_layer).insert(outline)
    return write(layout, top, out_dir)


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
    args = parser.parse_args(argv)
    for cell in args.cells:
        gds = Path(args.gds) / f"{cell}.gds"
        if not gds.is_file():
            print(f"asdec.tiles: no {gds}", file=sys.stderr)
            return 1
        try:
            for placement in PLACEMENTS:
                print(build_tile(gds, placement, args.gds))
            print(build_kit_tile(gds, args.gds))
        # klayout and a missing kit library both report as a RuntimeError
        except RuntimeError as error:
            print(f"asdec.tiles: {cell}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
