import re
from itertools import combinations
from pathlib import Path

import klayout.db as db
import pytest

from asdec import template as T
from asdec.slices.muxes import MUX_TRACKS, MUX_WIDTH, PIN_SPANS, SLICES, mux2_tg

ROOT = Path(__file__).resolve().parent.parent
NAME = "asdec_mux2_tg"
# Metal2 space, Mn.b
METAL2_SPACE = 0.21


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mux")
    path = mux2_tg(folder / "devices").write(folder / f"{NAME}.gds")
    layout = db.Layout()
    layout.read(str(path))
    return layout


def metal2_pins(layout):
    """Metal2 pin boxes by the label on them."""
    top = layout.cell(NAME)
    boxes = [shape.dbox for shape in top.shapes(layout.layer(*T.LAYERS["Metal2.pin"])).each()]
    found = {}
    for shape in top.shapes(layout.layer(*T.LAYERS["Metal2.text"])).each():
        point = shape.dtext.trans.disp.to_p()
        found.setdefault(shape.dtext.string, []).extend(box for box in boxes if box.contains(point))
    return found


# CONSTANTS
def test_registered_under_its_name():
    assert SLICES == {NAME: mux2_tg}


def test_width_on_grid():
    assert T.width_ok(MUX_WIDTH)


def test_tracks_are_the_model_inputs():
    text = (ROOT / "verilog" / f"{NAME}.v").read_text()
    (inputs,) = re.findall(r"^\s*input\s+([^;]+);", text, re.MULTILINE)
    assert sorted(MUX_TRACKS) == sorted(net.strip() for net in inputs.split(","))


def test_tracks_two_grid_steps_apart():
    for first, second in combinations(MUX_TRACKS.values(), 2):
        assert abs(first - second) >= 2


# DRAWN SLICE
def test_boundary(built):
    boundary = built.cell(NAME).dbbox_per_layer(built.find_layer(*T.LAYERS["prBoundary"]))
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert (boundary.width(), boundary.height()) == (pytest.approx(MUX_WIDTH), pytest.approx(T.PITCH))


@pytest.mark.parametrize("net", sorted(MUX_TRACKS))
def test_input_on_its_track(built, net):
    (box,) = metal2_pins(built)[net]
    assert box.center().x == pytest.approx(T.track_x(MUX_TRACKS[net]))
    assert box.width() == pytest.approx(T.PIN_WIDTH)
    assert box.left >= T.LEFT_MARGIN
    assert (box.bottom, box.top) == (pytest.approx(PIN_SPANS[net][0]), pytest.approx(PIN_SPANS[net][1]))
    assert 0 < box.bottom < box.top < T.PITCH


def test_output_at_the_right_edge_mid_row(built):
    (box,) = metal2_pins(built)["Y"]
    assert box.right == pytest.approx(MUX_WIDTH)
    assert box.center().y == pytest.approx(T.row_middle(0))
    assert box.height() == pytest.approx(T.PIN_WIDTH)


def test_inputs_right_of_the_output_clear_it(built):
    """An input track right of the output's left end stops a Metal2 space short of the output pin."""
    found = metal2_pins(built)
    (output,) = found["Y"]
    for net in MUX_TRACKS:
        (box,) = found[net]
        if box.right > output.left:
            below = round(output.bottom - box.top, 3)
            above = round(box.bottom - output.top, 3)
            assert max(below, above) >= METAL2_SPACE
