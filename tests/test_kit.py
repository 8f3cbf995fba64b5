import json
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from asdec import template as T
from asdec.kit import (AND, BUFFER, BUFFER_FOOT, DEMUX2_WIDTH, EBUFN2_WIDTH, FILLS, MUX, MUX2_WIDTH, NAND,
                       NAND2_WIDTH, NAND_DRAIN, NOR, NOR2_WIDTH, SIDE, WIDTH, Block, KitError, demux2, enclosed, main,
                       mux2, toward)
from asdec.margins import measure
from asdec.slices.drivers import DRIVER_TRACKS
from asdec.slices.drivers import PIN_SPANS as DRIVER_SPANS
from asdec.slices.muxes import DEMUX_PIN_SPANS, DEMUX_TRACKS, MUX_TRACKS
from asdec.slices.muxes import PIN_SPANS as MUX_SPANS
from asdec.slices.postdecoders import PIN_SPAN
from asdec.tiles import Kit, cell_content, read_kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kit"
LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
FILL_1, FILL_2, INVERTER = "sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_inv_1"

# kit cells of each row, left to right, at their x in um
ROWS = {
    "kit_dec2to4_nor": [
        [(FILL_2, 0), (FILL_2, 0.96), (NOR, 1.92), (FILL_1, 3.84)],
        [(FILL_1, 0), (INVERTER, 0.48), (NOR, 1.92), (FILL_1, 3.84)],
        [(FILL_1, 0), (NOR, 0.48), (INVERTER, 2.40), (FILL_1, 3.84)],
        [(FILL_2, 0), (FILL_2, 0.96), (NOR, 1.92), (FILL_1, 3.84)],
    ],
    "kit_dec2to4_nand": [
        [(FILL_2, 0), (FILL_2, 0.96), (NAND, 1.92), (FILL_1, 3.84)],
        [(FILL_1, 0), (NAND, 0.48), (INVERTER, 2.40), (FILL_1, 3.84)],
        [(FILL_1, 0), (INVERTER, 0.48), (NAND, 1.92), (FILL_1, 3.84)],
        [(FILL_2, 0), (NAND, 0.96), (FILL_2, 2.88), (FILL_1, 3.84)],
    ],
    "kit_nor2": [[(NOR, 0), (FILL_1, 1.92)]],
    "kit_nand2": [[(FILL_1, 0), (NAND, 0.48), (FILL_1, 2.40)]],
    "kit_mux2": [[(MUX, 0)]],
    "kit_ebufn2": [[(BUFFER, 0)]],
    "kit_demux2": [
        [(FILL_1, 0), (INVERTER, 0.48), (AND, 1.92)],
        [(FILL_1, 0), (AND, 0.48), (FILL_2, 2.88), (FILL_1, 3.84)],
    ],
}
WIDTHS = {"kit_dec2to4_nor": WIDTH, "kit_dec2to4_nand": WIDTH, "kit_nor2": NOR2_WIDTH, "kit_nand2": NAND2_WIDTH,
          "kit_mux2": MUX2_WIDTH, "kit_ebufn2": EBUFN2_WIDTH, "kit_demux2": DEMUX2_WIDTH}
OUTPUTS = {
    "kit_dec2to4_nor": ["D0", "D1", "D2", "D3"],
    "kit_dec2to4_nand": ["I0", "I1", "I2", "I3"],
    "kit_nor2": ["Y"],
    "kit_nand2": ["Y"],
    "kit_mux2": ["Y"],
    "kit_ebufn2": ["Z"],
    "kit_demux2": ["Y0", "Y1"],
}
# input tracks at the x of the slices each block stands for
TRACKS = {
    "kit_dec2to4_nor": {"A": 1.20, "B": 2.64},
    "kit_dec2to4_nand": {"A": 1.20, "B": 2.64},
    "kit_nor2": {"A": 0.72, "B": 1.20},
    "kit_nand2": {"A": 0.72, "B": 1.20},
    "kit_mux2": {net: T.track_x(MUX_TRACKS[net]) for net in ("A0", "A1", "S")},
    "kit_ebufn2": {"A": T.track_x(DRIVER_TRACKS["A"]), "TE_B": T.track_x(DRIVER_TRACKS["OE"])},
    "kit_demux2": {net: T.track_x(DEMUX_TRACKS[net]) for net in ("A", "S")},
}
POSTDECODERS = ("kit_nor2", "kit_nand2")
# least span of each input pin, that of the slice's pin on the same track
SPANS = {
    "kit_mux2": MUX_SPANS,
    "kit_ebufn2": {"A": DRIVER_SPANS["A"], "TE_B": DRIVER_SPANS["OE"]},
    "kit_demux2": {net: DEMUX_PIN_SPANS[net] for net in ("A", "S")},
}


@pytest.fixture(scope="module")
def library():
    return read_kit()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("kit")
    assert main(["--out", str(out), *ROWS]) == 0
    found = {}
    for name in ROWS:
        layout = db.Layout()
        layout.read(str(out / f"{name}.gds"))
        found[name] = layout
    return found


def pins(layout, top, layer):
    """Pin shapes of a layer by the label on them."""
    boxes = [shape.dbox for shape in top.shapes(layout.layer(*T.LAYERS[f"{layer}.pin"])).each()]
    found = {}
    for shape in top.shapes(layout.layer(*T.LAYERS[f"{layer}.text"])).each():
        point = shape.dtext.trans.disp.to_p()
        found.setdefault(shape.dtext.string, []).extend(box for box in boxes if box.contains(point))
    return found


# BLOCKS
@pytest.mark.parametrize("name", ROWS)
def test_kit_cells_in_their_rows(built, name):
    layout = built[name]
    top = layout.cell(name)
    placed = sorted((round(inst.dcplx_trans.disp.y, 3), round(inst.dcplx_trans.disp.x, 3), inst.cell.name,
                     inst.dcplx_trans.is_mirror()) for inst in top.each_inst())
    expected = sorted((round(T.PITCH * (row + row % 2), 3), x, cell, row % 2 == 1)
                      for row, cells in enumerate(ROWS[name]) for cell, x in cells)
    assert placed == expected


@pytest.mark.parametrize("name", ROWS)
def test_no_kit_shapes_copied(built, library, name):
    layout = built[name]
    top = layout.cell(name)
    assert [cell.name for cell in layout.top_cells()] == [name]
    assert {cell.name for cell in layout.each_cell()} == {name} | {cell for row in ROWS[name] for cell, _ in row}
    for cell in layout.each_cell():
        if cell.name != name:
            assert cell_content(cell) == cell_content(library.cell(cell.name))
    for layer in ("Activ", "GatPoly", "Cont", "NWell", "pSD"):
        assert top.shapes(layout.layer(*T.LAYERS[layer])).is_empty()


@pytest.mark.parametrize("name", ROWS)
def test_input_tracks_where_the_slices_have_them(built, name):
    layout = built[name]
    found = pins(layout, layout.cell(name), "Metal2")
    for net, x in TRACKS[name].items():
        (box,) = found[net]
        assert (box.center().x, box.width()) == (pytest.approx(x), pytest.approx(T.PIN_WIDTH))


@pytest.mark.parametrize("name", POSTDECODERS)
def test_postdecoder_inputs_span_the_slices_pins(built, name):
    layout = built[name]
    found = pins(layout, layout.cell(name), "Metal2")
    for net in ("A", "B"):
        (box,) = found[net]
        assert (box.bottom, box.top) == (pytest.approx(PIN_SPAN[0]), pytest.approx(PIN_SPAN[1]))


@pytest.mark.parametrize("name", SPANS)
def test_inputs_span_the_slices_pins(built, name):
    layout = built[name]
    found = pins(layout, layout.cell(name), "Metal2")
    for net, (low, high) in SPANS[name].items():
        (box,) = found[net]
        assert box.bottom <= low + 1e-6 and box.top >= high - 1e-6


@pytest.mark.parametrize("name", ROWS)
def test_pins_are_the_schematic_ports(built, name):
    """The inputs and outputs on Metal2 and the supplies on Metal1 are the ports of the
    schematic, and no net internal to a slice is a pin."""
    layout = built[name]
    top = layout.cell(name)
    found = set(pins(layout, top, "Metal2")) | set(pins(layout, top, "Metal1"))
    text = (ROOT / "schematic" / f"{name}.spice").read_text()
    (ports,) = re.findall(rf"^\.subckt {name} (.*)$", text, re.MULTILINE)
    assert found == set(ports.split())
    assert found == set(TRACKS[name]) | set(OUTPUTS[name]) | {"VDD", "VSS"}


@pytest.mark.parametrize("name", ROWS)
def test_outputs_leave_at_the_right_edge_mid_row(built, name):
    layout = built[name]
    found = pins(layout, layout.cell(name), "Metal2")
    for row, net in enumerate(OUTPUTS[name]):
        (box,) = found[net]
        assert box.right == pytest.approx(WIDTHS[name])
        assert box.center().y == pytest.approx(T.row_middle(row))
        assert box.height() == pytest.approx(T.PIN_WIDTH)


@pytest.mark.parametrize("name", ROWS)
def test_widths(built, name):
    layout = built[name]
    boundary = layout.cell(name).dbbox_per_layer(layout.find_layer(*T.LAYERS["prBoundary"]))
    assert (boundary.width(), boundary.height()) == (pytest.approx(WIDTHS[name]),
                                                     pytest.approx(T.PITCH * len(ROWS[name])))
    assert T.width_ok(boundary.width())


@pytest.mark.parametrize("name", ROWS)
def test_edge_margins_kept(built, name):
    short = [margin for margin in measure(built[name]) if not margin.ok]
    assert short == []


@pytest.mark.parametrize("name", ["kit_dec2to4_nor", "kit_dec2to4_nand"])
def test_dec2to4_wiring_unchanged(built, name):
    """Our shapes and the kit instances of the 2-4 blocks as they stood before the postdecoder
    blocks shared the builder."""
    expected = json.loads((CASES / "dec2to4_top_cells.json").read_text())[name]
    shapes, children = cell_content(built[name].cell(name))
    assert {f"{layer}/{datatype}": found for (layer, datatype), found in shapes.items()} == expected["shapes"]
    assert [list(child) for child in children] == expected["instances"]


def test_demux_edges_are_vss(built):
    layout = built["kit_demux2"]
    rails = pins(layout, layout.cell("kit_demux2"), "Metal1")
    middles = {net: sorted({round(box.center().y, 3) for box in boxes}) for net, boxes in rails.items()}
    assert middles == {"VSS": [0.0, round(2 * T.PITCH, 3)], "VDD": [T.PITCH]}


def test_demux_inverter_drives_its_gate_on_metal1(library):
    """SN joins the inverter's output to the A pin of Y0's gate on Metal1 alone, and reaches
    no other row."""
    block = demux2(library)
    layout = block.layout
    metal1 = db.Region(block.cell.begin_shapes_rec(layout.find_layer(*T.LAYERS["Metal1"]))).merged()

    def shape(inst, net):
        box = block.kits[inst.cell.name].pins[net]["Metal1"][0].transformed(inst.cplx_trans)
        return db.Region(box)

    (inverter,) = [inst for inst in block.cell.each_inst() if inst.cell.name == INVERTER]
    first, second = sorted((inst for inst in block.cell.each_inst() if inst.cell.name == AND),
                           key=lambda inst: inst.dcplx_trans.disp.y)
    (joined,) = metal1.interacting(shape(inverter, "Y")).each()
    sn = db.Region(joined)
    assert not sn.interacting(shape(first, "A")).is_empty()
    assert sn.interacting(shape(second, "A")).is_empty()
    assert sn.bbox().top < T.PITCH / layout.dbu


# LIMITS
@pytest.mark.parametrize("box, x, y, ok", [
    ((0, 0, 0.21, 0.29), 0.105, 0.145, True),      # side rule across, endcap along
    ((0, 0, 0.21, 0.29), 0.106, 0.145, False),     # 0.009 um on one side
    ((0, 0, 0.29, 0.21), 0.145, 0.105, True),
    ((0, 0, 0.289, 0.289), 0.1445, 0.1445, False),  # 0.0495 um all round, no endcap
])
def test_via_enclosure(box, x, y, ok):
    assert enclosed(db.DBox(*box), x, y) is ok


def test_kit_cell_off_the_site_refused(library):
    block = Block("offsite", library)
    block.place(0, NOR, 0.48)
    with pytest.raises(KitError, match="off the 0.48 um site"):
        block.place(1, NOR, 0.481)


def test_block_off_the_site_refused(library):
    assert Block("narrow", library, rows=1, width=2.40).width == 2.40
    with pytest.raises(ValueError, match="not a multiple of 0.48"):
        Block("narrow", library, rows=1, width=2.41)


@pytest.mark.parametrize("least, span", [
    ((0.40, 3.38), (0.40, 3.38)),      # the least span covers the via's Metal2
    ((1.70, 1.80), (1.52, 1.81)),      # the via's Metal2 covers the least span
    ((1.60, 3.38), (1.52, 3.38)),      # the via reaches lower, the least span higher
    ((0.40, 1.70), (0.40, 1.81)),      # and the other way round
])
def test_track_over_its_vias_and_the_least_span(library, least, span):
    block = Block("span", library, rows=1, width=2.40, tracks={"A": 1})
    block.connect(0, "A", 0.58, 1.665, db.DBox(0.35, 1.52, 0.685, 1.85), upright=True)
    block.tracks(least=least)
    (box,) = [found for net, _, found in block.pins if net == "A"]
    assert (box[1], box[3]) == (pytest.approx(span[0]), pytest.approx(span[1]))


def test_own_span_before_the_least(library):
    block = Block("spans", library, rows=1, width=2.40, tracks={"A": 1, "B": 2}, inputs=("A", "B"))
    block.connect(0, "A", 0.72, 1.665, db.DBox(0.35, 1.52, 0.965, 1.85))
    block.connect(0, "B", 1.20, 1.665, db.DBox(1.05, 1.52, 1.35, 1.85), upright=True)
    block.tracks(least=(0.40, 3.38), spans={"A": (1.00, 1.20)})
    found = {net: (box[1], box[3]) for net, _, box in block.pins}
    assert found["A"] == (pytest.approx(1.00), pytest.approx(1.765))
    assert found["B"] == (pytest.approx(0.40), pytest.approx(3.38))


@pytest.mark.parametrize("x, via", [
    (0.735, 0.74),     # the track just left of the side rule's limit
    (0.74, 0.74),
    (0.85, 0.85),
    (1.00, 1.00),
    (1.005, 1.00),     # and just right of the other limit
])
def test_via_toward_the_track(x, via):
    pin = db.DBox(0.635, 1.50, 1.105, 1.87)
    assert toward(pin, x) == pytest.approx(via)
    assert enclosed(pin, toward(pin, x), pin.bottom + SIDE + 0.04)


def test_row_past_the_edge_refused(library):
    block = Block("overflow", library)
    assert [placed.x for placed in block.row(0, (NOR, WIDTH - 1.92))] == [WIDTH - 1.92]
    with pytest.raises(KitError, match="overflows"):
        block.row(1, (NOR, WIDTH - 1.44))


def test_metal1_the_kit_does_not_draw_refused(library):
    block = Block("drain", library)
    (gate,) = block.row(0, (NAND, 0.96))
    assert gate.metal1(NAND_DRAIN).left == pytest.approx(0.96 + NAND_DRAIN.left)
    with pytest.raises(KitError, match="no Metal1 over all of"):
        gate.metal1(NAND_DRAIN.enlarged(0.001, 0))


def test_metal1_beside_the_buffer_pin_the_kit_does_not_draw_refused(library):
    block = Block("foot", library, rows=1, width=EBUFN2_WIDTH)
    (gate,) = block.row(0, (BUFFER, 0.0))
    assert gate.metal1(BUFFER_FOOT) == BUFFER_FOOT
    with pytest.raises(KitError, match="no Metal1 over all of"):
        gate.metal1(BUFFER_FOOT.enlarged(0, 0.001))


# INPUTS
def test_library_without_the_kit_mux_fails(library):
    partial = db.Layout()
    for name in FILLS:
        partial.create_cell(name).copy_tree(library.cell(name))
    with pytest.raises(RuntimeError, match="no cell sg13g2_mux2_1 in the kit cell library"):
        mux2(partial)


def test_library_without_the_kit_and_fails(library):
    partial = db.Layout()
    for name in (*FILLS, INVERTER):
        partial.create_cell(name).copy_tree(library.cell(name))
    with pytest.raises(RuntimeError, match="no cell sg13g2_and2_1 in the kit cell library"):
        demux2(partial)


def test_missing_pdk_root_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(["--out", str(tmp_path), "kit_dec2to4_nor"]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_wrong_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert main(["--out", str(tmp_path), "kit_dec2to4_nor"]) == 1
    assert "no kit cell library" in capsys.readouterr().err


def test_garbled_library_fails(tmp_path, monkeypatch, capsys):
    path = tmp_path / "pdk" / LIBRARY
    path.parent.mkdir(parents=True)
    shutil.copy(CASES / "truncated_library.bin", path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert main(["--out", str(tmp_path), "kit_dec2to4_nand"]) == 1
    assert "end-of-file" in capsys.readouterr().err


def test_cell_the_kit_lacks_refused(library):
    with pytest.raises(RuntimeError, match="no cell nokit_inv_1 in the kit cell library"):
        Kit(db.Layout(), "nokit_inv_1", library)


def test_unknown_block_refused(tmp_path, capsys):
    assert main(["--out", str(tmp_path), "kit_dec2to4_nor", "nokit_dec2to4"]) == 1
    assert "no block named nokit_dec2to4" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
