"""Shapes and pins of made-up layouts for the tests."""

import klayout.db as db

from asdec import template as T


def draw(layout, cell, layer, box):
    cell.shapes(layout.layer(*T.LAYERS[layer])).insert(db.DBox(*box))


def pin(layout, cell, layer, net, box):
    draw(layout, cell, layer, box)
    draw(layout, cell, f"{layer}.pin", box)
    centre = db.DVector((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    cell.shapes(layout.layer(*T.LAYERS[f"{layer}.text"])).insert(db.DText(net, db.DTrans(centre)))


def railed(name, rows, width):
    """A layout whose one cell has a boundary of rows and a labelled Metal1 rail on every row line."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    draw(layout, cell, "prBoundary", (0, 0, width, rows * T.PITCH))
    for line in range(rows + 1):
        y = line * T.PITCH
        pin(layout, cell, "Metal1", "VSS" if line % 2 == 0 else "VDD", (0, y - 0.22, width, y + 0.22))
    return layout, cell
