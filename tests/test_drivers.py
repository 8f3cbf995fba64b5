import re
from pathlib import Path

import klayout.db as db
import pytest

from asdec import template as T
from asdec.slices.drivers import DRIVER_TRACKS, DRIVER_WIDTH, INPUTS, PIN_SPANS, RISERS, SLICES, linedrv_tri

ROOT = Path(__file__).resolve().parent.parent
NAME = "asdec_linedrv_tri"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driver")
    path = linedrv_tri(folder / "devices").write(folder / f"{NAME}.gds")
    layout = db.Layout()
    layout.read(str(path))
    return layout


def shapes(layout, layer):
    top = layout.cell(NAME)
    return [shape for shape in top.shapes(layout.layer(*T.LAYERS[layer])).each()]


def metal2_pins(layout):
    """Metal2 pin boxes by the label on them."""
    boxes = [shape.dbox for shape in shapes(layout, "Metal2.pin")]
    found = {}
    for shape in shapes(layout, "Metal2.text"):
        point = shape.dtext.trans.disp.to_p()
        found.setdefault(shape.dtext.string, []).extend(box for box in boxes if box.contains(point))
    return found


def columns(layout):
    """Vertical Metal2 boxes as drawn, taller than a via's landing and one pin wide."""
    return [box for box in (shape.dbox for shape in shapes(layout, "Metal2"))
            if box.height() > 0.5 and round(box.width(), 3) == T.PIN_WIDTH]


def schematic_nets():
    nets = set()
    for line in (ROOT / "schematic" / f"{NAME}.spice").read_text().splitlines():
        if line.startswith("X"):
            nets.update(line.split()[1:5])
    return nets


# CONSTANTS
def test_registered_under_its_name():
    assert SLICES == {NAME: linedrv_tri}


def test_width_on_grid():
    assert T.width_ok(DRIVER_WIDTH)


def test_inputs_are_the_model_inputs():
    text = (ROOT / "verilog" / f"{NAME}.v").read_text()
    (inputs,) = re.findall(r"^\s*input\s+([^;]+);", text, re.MULTILINE)
    assert sorted(INPUTS) == sorted(net.strip() for net in inputs.split(","))


def test_track_nets_are_schematic_nets():
    assert set(DRIVER_TRACKS) | set(RISERS) <= schematic_nets()
    assert set(INPUTS) <= set(DRIVER_TRACKS)


def test_tracks_on_the_grid_right_of_the_left_margin():
    numbers = list(DRIVER_TRACKS.values()) + list(RISERS.values())
    assert len(set(numbers)) == len(numbers)
    for k in numbers:
        assert isinstance(k, int)
        assert T.track_x(k) - T.PIN_WIDTH / 2 >= T.LEFT_MARGIN
        assert T.track_x(k) + T.PIN_WIDTH / 2 <= DRIVER_WIDTH


def test_input_pins_two_grid_steps_apart():
    first, second = (DRIVER_TRACKS[net] for net in INPUTS)
    assert abs(first - second) >= 2


# DRAWN SLICE
def test_boundary(built):
    boundary = built.cell(NAME).dbbox_per_layer(built.find_layer(*T.LAYERS["prBoundary"]))
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert (boundary.width(), boundary.height()) == (pytest.approx(DRIVER_WIDTH), pytest.approx(T.PITCH))


def test_only_inputs_and_output_are_metal2_pins(built):
    assert sorted(metal2_pins(built)) == sorted([*INPUTS, "Z"])


@pytest.mark.parametrize("net", INPUTS)
def test_input_on_its_track(built, net):
    (box,) = metal2_pins(built)[net]
    assert box.center().x == pytest.approx(T.track_x(DRIVER_TRACKS[net]))
    assert box.width() == pytest.approx(T.PIN_WIDTH)
    assert (box.bottom, box.top) == (pytest.approx(PIN_SPANS[net][0]), pytest.approx(PIN_SPANS[net][1]))
    assert 0 < box.bottom < box.top < T.PITCH


def test_vertical_metal2_on_the_tracks(built):
    """Every Metal2 column left of the output stands on a track of the tables, and each track has one."""
    (output,) = metal2_pins(built)["Z"]
    found = set()
    for box in columns(built):
        if box.left >= output.left:
            continue
        k = (box.center().x - T.FIRST_TRACK) / T.GRID
        assert k == pytest.approx(round(k), abs=1e-6), f"{box} is off the grid"
        found.add(round(k))
    assert found == set(DRIVER_TRACKS.values()) | set(RISERS.values())


def test_no_metal2_in_the_left_margin(built):
    assert min(shape.dbox.left for shape in shapes(built, "Metal2")) >= T.LEFT_MARGIN


def test_output_at_the_right_edge_mid_row(built):
    (box,) = metal2_pins(built)["Z"]
    assert box.right == pytest.approx(DRIVER_WIDTH)
    assert box.center().y == pytest.approx(T.row_middle(0))
    assert box.height() == pytest.approx(T.PIN_WIDTH)
