"""PNG pictures of built cells for the documents: python -m asdec.picture GDS PNG"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds))
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    cell = view.cellview(index).layout().top_cell()
    box = cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 900)
