"""How close each drawn layer of a slice comes to the edges of its prBoundary."""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from asdec import template as T
from asdec.count import Parser

# spacing rules, SG13G2 layout rules, Sections 5.5 to 5.19
RULES = {
    "Activ": ("Act.b", 0.21),
    "GatPoly": ("Gat.b", 0.18),
    "Cont": ("Cnt.b", 0.18),
    "Metal1": ("M1.b", 0.18),
    "Via1": ("V1.b", 0.22),
    "Metal2": ("Mn.b", 0.21),
}
# measured where drawn, in the columns' jumpers
ABOVE = {
    "Via2": ("Vn.b", 0.22),
    "Metal3": ("Mn.b", 0.21),
}
EDGES = ("left", "right", "bottom", "top")


class MarginError(Exception):
    pass


@dataclass(frozen=True)
class Margin:
    layer: str
    rule: str
    spacing: float | None
    required: float
    least: float
    edge: str
    piece: db.DBox
    ok: bool


def units(layout, value):
    return int(round(value / layout.dbu))


def read(gds):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    # klayout reports a missing or unreadable file as a RuntimeError
    except RuntimeError as error:
        raise MarginError(f"cannot read {gds}: {error}") from None
    return layout


def region(layout, cell, layer):
    index = layout.find_layer(*T.LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, layer):
    index = layout.find_layer(*T.LAYERS[layer])
    if index is None:
        return []
    points = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_text():
            points.append(shapes.trans() * shapes.shape().text.trans.disp.to_p())
        shapes.next()
    return points


def bands(layout, boundary, extent, half):
    """Strips of half height about every row line, wider than anything drawn."""
    pitch = units(layout, T.PITCH)
    if boundary.height() % pitch:
        raise MarginError(f"height {boundary.height() * layout.dbu:.3f} um is not a whole "
                          f"number of {T.PITCH} um rows")
    half = units(layout, half)
    strips = db.Region()
    for row in range(boundary.height() // pitch + 1):
        y = boundary.bottom + row * pitch
        strips.insert(db.Box(extent.left - 1, y - half, extent.right + 1, y + half))
    return strips


def distances(box, boundary):
    return {
        "left": box.left - boundary.left,
        "right": boundary.right - box.right,
        "bottom": box.bottom - boundary.bottom,
        "top": boundary.top - box.top,
    }


def least(pieces, boundary, edges_of):
    """Smallest distance over the pieces and the edges each is measured at, the first of equals."""
    found = None
    for piece in sorted(pieces, key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        box = piece.bbox()
        measured = distances(box, boundary)
        for edge in edges_of(piece):
            if found is None or measured[edge] < found[0]:
                found = (measured[edge], edge, box)
    return found


def measure(layout):
    """The margin table of a layout's top cell, one row per layer and one for Metal2's left margin."""
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MarginError(f"{len(tops)} top cells, not one")
    top = tops[0]

    boundary_index = layout.find_layer(*T.LAYERS["prBoundary"])
    if boundary_index is None or top.bbox_per_layer(boundary_index).empty():
        raise MarginError(f"{top.name}: no prBoundary")
    boundary = top.bbox_per_layer(boundary_index)
    extent = top.bbox() + boundary

    # SHARED ACROSS EDGES
    rails = bands(layout, boundary, extent, T.RAIL_WIDTH / 2)
    taps = bands(layout, boundary, extent, T.TAP_HEIGHT / 2)
    shapes = {layer: region(layout, top, layer) for layer in {**RULES, **ABOVE}}
    shapes["Metal1"] = (shapes["Metal1"] - rails).merged()
    shapes["Activ"] = (shapes["Activ"] - taps).merged()
    shapes["Cont"] = shapes["Cont"].not_inside(taps)

    # OUTPUTS
    pins = labels(layout, top, "Metal2.text")

    # An output is exempt at the right edge only and keeps its margin from the other three.
    def metal2_edges(piece):
        output = piece.bbox().right >= boundary.right and any(piece.inside(pin) for pin in pins)
        return [edge for edge in EDGES if not (output and edge == "right")]

    table = []
    for layer, (rule, spacing) in RULES.items():
        pieces = list(shapes[layer].each())
        if not pieces:
            raise MarginError(f"{top.name}: no {layer} to measure")
        required = units(layout, spacing / 2)
        edges_of = metal2_edges if layer == "Metal2" else (lambda piece: EDGES)
        table.append(row(layout, layer, rule, spacing, required, least(pieces, boundary, edges_of)))
    for layer, (rule, spacing) in ABOVE.items():
        pieces = list(shapes[layer].each())
        if pieces:
            table.append(row(layout, layer, rule, spacing, units(layout, spacing / 2),
                             least(pieces, boundary, lambda piece: EDGES)))

    # A neighbour's outputs reach this slice's left edge, so Metal2 keeps out of the left margin.
    left = least(list(shapes["Metal2"].each()), boundary, lambda piece: ["left"])
    table.append(row(layout, "Metal2", "left margin", None, units(layout, T.LEFT_MARGIN), left))
    return table


def row(layout, layer, rule, spacing, required, found):
    distance, edge, box = found
    return Margin(layer, rule, spacing, round(required * layout.dbu, 6),
                  round(distance * layout.dbu, 6), edge, box.to_dtype(layout.dbu),
                  distance >= required)


def edge_margins(gds):
    return measure(read(gds))


def report(table):
    lines = [f"  {'layer':9}{'rule':14}{'required':>10}{'least':>9}  {'edge':8}piece"]
    for margin in table:
        rule = margin.rule if margin.spacing is None else f"{margin.rule} {margin.spacing:g}"
        verdict = "ok" if margin.ok else "SHORT"
        lines.append(f"  {margin.layer:9}{rule:14}{margin.required:>10.3f}{margin.least:>9.3f}  "
                     f"{margin.edge:8}{margin.piece}  {verdict}")
    return lines


def main(argv=None):
    parser = Parser(
        prog="python3 -m asdec.margins",
        description="Measure how close each drawn layer of a slice comes to its prBoundary "
                    "and fail where it comes closer than half its spacing rule.")
    parser.add_argument("gds", nargs="+", type=Path, metavar="GDS")
    args = parser.parse_args(argv)

    failed = False
    for gds in args.gds:
        try:
            table = edge_margins(gds)
        except MarginError as error:
            print(f"{gds}: {error}", file=sys.stderr)
            failed = True
            continue

        print(gds)
        print("\n".join(report(table)))
        for margin in table:
            if not margin.ok:
                print(f"{gds}: {margin.layer} comes {margin.least:.3f} um from the {margin.edge} "
                      f"edge where {margin.rule} needs {margin.required:.3f} um", file=sys.stderr)
                failed = True

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
