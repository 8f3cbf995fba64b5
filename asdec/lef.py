"""LEF abstracts written from a slice's GDS: python -m asdec.lef GDS [GDS ...] --out lef"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from asdec import template as T

ROUTING = {"Metal1": "Metal1", "Metal2": "Metal2"}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
MODULE = re.compile(r"^\s*module\s+(\w+)", re.MULTILINE)
DECLARATION = re.compile(r"^\s*(input|output|inout)\b([^;]*);", re.MULTILINE)


class LefError(Exception):
    pass


def layer_index(layout, name):
    index = layout.find_layer(*T.LAYERS[name])
    return index


def rectangles(region):
    """Non-overlapping rectangles covering a Manhattan region."""
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise LefError(f"non-rectangular piece {polygon}")
        boxes.append(box)
    return sorted(boxes, key=lambda b: (b.bottom, b.left))


def read_pins(layout, cell):
    """Pin shapes by net name and layer: {net: {layer: [boxes]}}."""
    pins = {}
    for name in ROUTING:
        pin_layer = layer_index(layout, f"{name}.pin")
        text_layer = layer_index(layout, f"{name}.text")
        shapes = [] if pin_layer is None else [s.box for s in cell.shapes(pin_layer).each() if s.is_box()]
        labels = [] if text_layer is None else [s.text for s in cell.shapes(text_layer).each() if s.is_text()]
        for label in labels:
            point = db.Point(label.x, label.y)
            owners = [box for box in shapes if box.contains(point)]
            if not owners:
                raise LefError(f"label {label.string} on {name} has no pin shape")
            pins.setdefault(label.string, {}).setdefault(name, []).extend(owners)
    return pins


def directions(verilog, cell):
    """Pin directions declared in the Verilog function model of a cell."""
    try:
        text = Path(verilog).read_text()
    except OSError as error:
        raise LefError(f"cannot read {verilog}: {error}") from None
    modules = MODULE.findall(text)
    if modules != [cell]:
        raise LefError(f"{verilog} defines {modules or 'no module'}, not module {cell} alone")
    found = {}
    for kind, names in DECLARATION.findall(text):
        for name in names.replace("wire", " ").split(","):
            name = name.strip()
            if name:
                found[name] = kind.upper()
    if not found:
        raise LefError(f"{verilog} declares no ports")
    return found


def order(nets, kinds):
    def key(net):
        if net in SUPPLIES:
            return (2, net)
        return (1 if kinds[net] != "INPUT" else 0, net)
    return sorted(nets, key=key)


def write_lef(gds, out_dir, verilog_dir="verilog"):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    name = cell.name
    dbu = layout.dbu

    boundary_layer = layer_index(layout, "prBoundary")
    if boundary_layer is None or cell.bbox_per_layer(boundary_layer).empty():
        raise LefError(f"{name}: no prBoundary")
    boundary = cell.bbox_per_layer(boundary_layer)
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{name}: boundary does not start at the origin")

    pins = read_pins(layout, cell)
    if not pins:
        raise LefError(f"{name}: no pins")
    absent = [net for net in SUPPLIES if net not in pins]
    if absent:
        raise LefError(f"{name}: no {' or '.join(absent)} pin")
    kinds = directions(Path(verilog_dir) / f"{name}.v", name)
    kinds.update({net: "INOUT" for net in SUPPLIES})
    signals = set(pins) - set(SUPPLIES)
    if signals != set(kinds) - set(SUPPLIES):
        raise LefError(f"{name}: layout pins {sorted(signals)} differ from the Verilog ports "
                       f"{sorted(set(kinds) - set(SUPPLIES))}")

    def rect(box):
        return (f"RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} "
                f"{box.right * dbu:.3f} {box.top * dbu:.3f} ;")

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {boundary.width() * dbu:.3f} BY {boundary.height() * dbu:.3f} ;",
        "  SYMMETRY X ;",
    ]

    pin_regions = {layer: db.Region() for layer in ROUTING}
    for net in order(pins, kinds):
        lines += [f"  PIN {net}", f"    DIRECTION {kinds[net]} ;",
                  f"    USE {SUPPLIES.get(net, 'SIGNAL')} ;", "    PORT"]
        for layer, boxes in pins[net].items():
            region = db.Region(boxes)
            pin_regions[layer] += region
            lines.append(f"      LAYER {ROUTING[layer]} ;")
            lines += [f"        {rect(box)}" for box in rectangles(region)]
        lines += ["    END", f"  END {net}"]

    # Every other piece of metal is an obstruction
    lines.append("  OBS")
    for layer in ROUTING:
        index = layer_index(layout, layer)
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(index)).merged()
        rest = metal - pin_regions[layer]
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {ROUTING[layer]} ;")
        lines += [f"      {rect(box)}" for box in rectangles(rest)]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]

    out = Path(out_dir) / f"{name}.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asdec.lef")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", default="lef")
    parser.add_argument("--verilog", default="verilog", help="folder of the cells' Verilog models")
    args = parser.parse_args(argv)
    for gds in args.gds:
        try:
            print(write_lef(gds, args.out, args.verilog))
        # klayout reports an unreadable GDS as a RuntimeError
        except (LefError, OSError, RuntimeError) as error:
            print(f"asdec.lef: {gds}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
