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
