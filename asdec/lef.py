"""LEF abstracts written from a slice's GDS and the netlist that signoff extract writes."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from asdec import template as T
from asdec.count import CountError, device_parts, elements, multiplier, si_value

ROUTING = {"Metal1": "Metal1", "Metal2": "Metal2"}
# Layers on which a pin takes every shape of its net, so that a router can land a via anywhere
# on it. Metal1 keeps only the drawn pin shapes, the rails, since the rest of it runs among
# the devices.
WHOLE_NET = ("Metal2",)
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


def net_metal(layout, cell, pins):
    """The whole Metal2 of each pin's net, joined through Metal1 and Via1: {net: {layer: Region}}.

    A pin shape with no metal under it, or two pins on one piece of metal, fails.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ("Metal1", "Via1", "Metal2"):
        index = layer_index(layout, name)
        layers[name] = l2n.make_layer(name) if index is None else l2n.make_layer(index, name)
        l2n.connect(layers[name])
    l2n.connect(layers["Metal1"], layers["Via1"])
    l2n.connect(layers["Via1"], layers["Metal2"])
    l2n.extract_netlist()

    found = {}
    owners = {}
    for net, by_layer in pins.items():
        for layer in WHOLE_NET:
            for box in by_layer.get(layer, []):
                probed = l2n.probe_net(layers[layer], box.center())
                if probed is None:
                    raise LefError(f"pin {net} on {layer} has no {layer} under it")
                owner = owners.setdefault(probed.cluster_id, net)
                if owner != net:
                    raise LefError(f"pins {owner} and {net} lie on one piece of metal")
                region = found.setdefault(net, {}).setdefault(layer, db.Region())
                region += l2n.shapes_of_net(probed, layers[layer], True)
    return found


def antenna_areas(netlist, cell, nets):
    """Gate and diffusion area in um2 that each of nets reaches: {net: (gate, diffusion)}.

    Gate area is W times L of every device whose gate is on the net, and diffusion area the
    ad or as of every drain or source on it, each times m.
    """
    path = Path(netlist)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"cannot read {path}: {error}") from None
    wanted = {net.casefold(): net for net in nets}
    areas = {net: [0.0, 0.0] for net in nets}
    devices = 0

    def size(parameters, key, where):
        value = si_value(parameters.get(key, ""))
        if value is None:
            raise LefError(f"{where}: {key}={parameters.get(key, '')} is not a number")
        return value * 1e6 if key in ("w", "l") else value * 1e12

    try:
        for where, tokens, ours in elements(text, path, cell):
            kind = tokens[0][0].lower()
            if kind in "cr":
                continue
            if kind not in "xm":
                raise LefError(f"{where}: unparsed line: {' '.join(tokens)}")
            nodes, _, parameters = device_parts(tokens, where)
            if not ours:
                continue
            devices += 1
            m = multiplier(parameters.get("m", "1"), where)
            drain, gate, source, _ = (node.casefold() for node in nodes)
            if gate in wanted:
                areas[wanted[gate]][0] += m * size(parameters, "w", where) * size(parameters, "l", where)
            for node, key in ((drain, "ad"), (source, "as")):
                if node in wanted:
                    areas[wanted[node]][1] += m * size(parameters, key, where)
    except CountError as error:
        raise LefError(str(error)) from None
    if devices == 0:
        raise LefError(f"{path}: .subckt {cell} holds no devices")
    return {net: tuple(pair) for net, pair in areas.items()}


def antenna_lines(net, kind, gate, diffusion):
    """ANTENNAGATEAREA where the pin reaches a gate, ANTENNADIFFAREA where it reaches diffusion."""
    if kind == "INPUT" and gate == 0 and diffusion == 0:
        raise LefError(f"input {net} reaches no gate or diffusion in the netlist")
    if kind != "INPUT" and diffusion == 0:
        raise LefError(f"output {net} reaches no diffusion in the netlist")
    lines = []
    if gate > 0:
        lines.append(f"    ANTENNAGATEAREA {gate:.4f} ;")
    if diffusion > 0:
        lines.append(f"    ANTENNADIFFAREA {diffusion:.4f} ;")
    return lines


def order(nets, kinds):
    def key(net):
        if net in SUPPLIES:
            return (2, net)
        return (1 if kinds[net] != "INPUT" else 0, net)
    return sorted(nets, key=key)


def write_lef(gds, out_dir, verilog_dir="verilog", netlist_dir="build/extracted"):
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

    whole = net_metal(layout, cell, pins)
    for net, by_layer in whole.items():
        for layer, region in by_layer.items():
            pins[net][layer] = list((region + db.Region(pins[net][layer])).merged().each())
    areas = antenna_areas(Path(netlist_dir) / f"{name}.spice", name, sorted(signals))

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
                  f"    USE {SUPPLIES.get(net, 'SIGNAL')} ;"]
        if net in signals:
            lines += antenna_lines(net, kinds[net], *areas[net])
        lines.append("    PORT")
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
    parser.add_argument("--netlists", default="build/extracted", help="folder of signoff extract's netlists")
    args = parser.parse_args(argv)
    for gds in args.gds:
        try:
            print(write_lef(gds, args.out, args.verilog, args.netlists))
        # klayout reports an unreadable GDS as a RuntimeError
        except (LefError, OSError, RuntimeError) as error:
            print(f"asdec.lef: {gds}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
