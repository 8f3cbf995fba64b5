"""Abutment tiles: two copies of a slice in each legal placement.

python -m asdec.tiles CELL [CELL ...] builds build/gds/CELL_tile_stacked.gds and
build/gds/CELL_tile_beside.gds from build/gds/CELL.gds.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from asdec import template as T
from asdec.lef import read_pins

PLACEMENTS = ("stacked", "beside")
SUPPLIES = ("VDD", "VSS")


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
        for net, (layer, boxes) in pins.items():
            label = net if net in SUPPLIES else f"{net}_{copy}"
            text_layer = layout.layer(*T.LAYERS[f"{layer}.text"])
            pin_layer = layout.layer(*T.LAYERS[f"{layer}.pin"])
            for box in boxes:
                placed = box.to_dtype(layout.dbu).transformed(trans)
                top.shapes(pin_layer).insert(placed)
                top.shapes(text_layer).insert(db.DText(label, db.DTrans(placed.center() - db.DPoint())))

    outline = db.DBox()
    for trans in transforms:
        outline += boundary.transformed(trans)
    top.shapes(layout.layer(*T.LAYERS["prBoundary"])).insert(outline)

    out = Path(out_dir) / f"{top.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(out), options)
    return out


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
        for placement in PLACEMENTS:
            print(build_tile(gds, placement, args.gds))
    return 0


if __name__ == "__main__":
    sys.exit(main())
