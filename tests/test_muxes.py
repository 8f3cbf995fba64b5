import re
from itertools import combinations
from pathlib import Path

import klayout.db as db
import pytest

from asdec import template as T
from asdec.slices.muxes import (
    DEMUX_CMOS_TRACKS,
    DEMUX_CMOS_WIDTH,
    DEMUX_PIN_SPANS,
    DEMUX_PT_TRACKS,
    DEMUX_PT_WIDTH,
    DEMUX_TRACKS,
    MUX_TRACKS,
    MUX_WIDTH,
    PIN_SPANS,
    SLICES,
    demux2_cmos,
    demux2_pt,
    mux2_tg,
)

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


def metal2_pins(layout, name=NAME):
    """Metal2 pin boxes by the label on them."""
    top = layout.cell(name)
    boxes = [shape.dbox for shape in top.shapes(layout.layer(*T.LAYERS["Metal2.pin"])).each()]
    found = {}
    for shape in top.shapes(layout.layer(*T.LAYERS["Metal2.text"])).each():
        point = shape.dtext.trans.disp.to_p()
        found.setdefault(shape.dtext.string, []).extend(box for box in boxes if box.contains(point))
    return found


# CONSTANTS
def test_registered_under_its_name():
    assert SLICES[NAME] is mux2_tg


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


# DEMULTIPLEXERS
DEMUX = {
    "asdec_demux2_pt": (demux2_pt, DEMUX_PT_WIDTH, DEMUX_PT_TRACKS),
    "asdec_demux2_cmos": (demux2_cmos, DEMUX_CMOS_WIDTH, DEMUX_CMOS_TRACKS),
}


@pytest.fixture(scope="module")
def demuxes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("demux")
    built = {}
    for name, (build, _, _) in DEMUX.items():
        layout = db.Layout()
        layout.read(str(build(folder / "devices").write(folder / f"{name}.gds")))
        built[name] = layout
    return built


def metal2_boxes(layout, name):
    return [shape.dbox for shape in layout.cell(name).shapes(layout.layer(*T.LAYERS["Metal2"])).each()]


def test_demuxes_registered_under_their_names():
    assert {name: SLICES[name] for name in DEMUX} == {name: build for name, (build, _, _) in DEMUX.items()}


@pytest.mark.parametrize("name", sorted(DEMUX))
def test_demux_width_on_grid(name):
    assert T.width_ok(DEMUX[name][1])


@pytest.mark.parametrize("name", sorted(DEMUX))
def test_demux_pins_are_the_model_inputs(name):
    text = (ROOT / "verilog" / f"{name}.v").read_text()
    (inputs,) = re.findall(r"^\s*input\s+([^;]+);", text, re.MULTILINE)
    assert sorted(DEMUX_TRACKS) == sorted(net.strip() for net in inputs.split(","))


@pytest.mark.parametrize("name", sorted(DEMUX))
def test_demux_tracks_hold_the_inputs(name):
    assert set(DEMUX_TRACKS) <= set(DEMUX[name][2])


def test_demux_tracks_are_the_pass_transistor_inputs():
    assert {net: DEMUX_PT_TRACKS[net] for net in DEMUX_TRACKS} == DEMUX_TRACKS


def test_demux_s_on_one_track_in_both():
    assert DEMUX_PT_TRACKS["S"] == DEMUX_CMOS_TRACKS["S"]


@pytest.mark.parametrize("name", sorted(DEMUX))
def test_demux_tracks_two_grid_steps_apart(name):
    for first, second in combinations(DEMUX[name][2].values(), 2):
        assert abs(first - second) >= 2


def test_demux_pin_spans_clear_of_the_edges():
    for low, high in DEMUX_PIN_SPANS.values():
        assert 0 < low < high < 2 * T.PITCH


@pytest.mark.parametrize("name", sorted(DEMUX))
def test_demux_boundary(demuxes, name):
    layout = demuxes[name]
    boundary = layout.cell(name).dbbox_per_layer(layout.find_layer(*T.LAYERS["prBoundary"]))
    assert (boundary.left, boundary.bottom) == (0, 0)
    assert (boundary.width(), boundary.height()) == (pytest.approx(DEMUX[name][1]), pytest.approx(2 * T.PITCH))


@pytest.mark.parametrize("name", sorted(DEMUX))
@pytest.mark.parametrize("net", sorted(DEMUX_TRACKS))
def test_demux_input_on_its_track(demuxes, name, net):
    (box,) = metal2_pins(demuxes[name], name)[net]
    assert box.center().x == pytest.approx(T.track_x(DEMUX[name][2][net]))
    assert box.width() == pytest.approx(T.PIN_WIDTH)
    assert box.left >= T.LEFT_MARGIN
    assert (box.bottom, box.top) == (pytest.approx(DEMUX_PIN_SPANS[net][0]), pytest.approx(DEMUX_PIN_SPANS[net][1]))


@pytest.mark.parametrize("name", sorted(DEMUX))
@pytest.mark.parametrize("row", [0, 1])
def test_demux_output_at_the_right_edge_mid_row(demuxes, name, row):
    (box,) = metal2_pins(demuxes[name], name)[f"Y{row}"]
    assert box.right == pytest.approx(DEMUX[name][1])
    assert box.center().y == pytest.approx(T.row_middle(row))
    assert box.height() == pytest.approx(T.PIN_WIDTH)


@pytest.mark.parametrize("name", sorted(DEMUX))
def test_demux_no_metal2_in_the_left_margin(demuxes, name):
    assert min(box.left for box in metal2_boxes(demuxes[name], name)) >= T.LEFT_MARGIN


@pytest.mark.parametrize("name", sorted(DEMUX))
def test_demux_tracks_left_of_the_outputs_or_clear_of_them(demuxes, name):
    """Every track column that reaches an output's row middle lies a Metal2 space left of the output pin."""
    layout = demuxes[name]
    found = metal2_pins(layout, name)
    columns = [box for box in metal2_boxes(layout, name)
               if any(box.center().x == pytest.approx(T.track_x(k)) for k in DEMUX[name][2].values())
               and box.width() == pytest.approx(T.PIN_WIDTH)]
    for row in (0, 1):
        (output,) = found[f"Y{row}"]
        for box in columns:
            if box.right > output.left - METAL2_SPACE:
                below = round(output.bottom - box.top, 3)
                above = round(box.bottom - output.top, 3)
                assert max(below, above) >= METAL2_SPACE


def test_demux_sn_track_between_the_outputs(demuxes):
    """The pass-transistor slice's SN track is no pin and lies between the two output pins."""
    name = "asdec_demux2_pt"
    layout = demuxes[name]
    x = T.track_x(DEMUX_PT_TRACKS["SN"])
    (track,) = [box for box in metal2_boxes(layout, name)
                if box.center().x == pytest.approx(x) and box.height() > T.PITCH / 2]
    assert "SN" not in metal2_pins(layout, name)
    assert track.bottom - (T.row_middle(0) + T.PIN_WIDTH / 2) >= METAL2_SPACE
    assert (T.row_middle(1) - T.PIN_WIDTH / 2) - track.top >= METAL2_SPACE
