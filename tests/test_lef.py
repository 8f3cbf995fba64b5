import klayout.db as db
import pytest

from asdec import template as T
from asdec.lef import LefError, main, write_lef

BOUNDARY = (0, 0, 2.40, 3.78)
VERILOG = """module tiny (A, D0);
    input A;
    output D0;
    assign D0 = ~A;
endmodule
"""


def draw(layout, cell, layer, box):
    cell.shapes(layout.layer(*T.LAYERS[layer])).insert(db.DBox(*box))


def label(layout, cell, layer, net, x, y):
    cell.shapes(layout.layer(*T.LAYERS[f"{layer}.text"])).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def pin(layout, cell, layer, net, box):
    draw(layout, cell, layer, box)
    draw(layout, cell, f"{layer}.pin", box)
    label(layout, cell, layer, net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def tiny(boundary=BOUNDARY, labels=True):
    """One row with a VDD rail, input A, output D0 and two internal wires."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tiny")
    if boundary is not None:
        draw(layout, cell, "prBoundary", boundary)

    if labels:
        pin(layout, cell, "Metal1", "VSS", (0, -0.22, 2.40, 0.22))
        pin(layout, cell, "Metal1", "VDD", (0, 3.56, 2.40, 4.00))
        pin(layout, cell, "Metal2", "A", (0.62, 1.00, 0.82, 2.50))
        pin(layout, cell, "Metal2", "D0", (1.50, 1.79, 2.40, 1.99))
    else:
        draw(layout, cell, "Metal1.pin", (0, 3.56, 2.40, 4.00))

    # internal wires, the Metal1 one drawn into the rail
    draw(layout, cell, "Metal1", (1.00, 2.00, 1.26, 3.70))
    draw(layout, cell, "Metal2", (1.58, 0.50, 1.78, 1.50))
    return layout, cell


def write(layout, tmp_path, verilog=VERILOG):
    """The cell's GDS, and its Verilog model unless verilog is None."""
    path = tmp_path / "tiny.gds"
    layout.write(str(path))
    if verilog is not None:
        (tmp_path / "tiny.v").write_text(verilog)
    return path


def sections(lef):
    """Each PIN and the OBS as {"DIRECTION": ..., "USE": ..., layer: [rectangles]}."""
    found, section, layer = {}, None, None
    for line in lef.read_text().splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            section = found.setdefault(words[1], {})
        elif words[:1] == ["OBS"]:
            section = found.setdefault("OBS", {})
        elif words[:1] in (["DIRECTION"], ["USE"]):
            section[words[0]] = words[1]
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            section.setdefault(layer, []).append(" ".join(words[1:5]))
    return found


@pytest.fixture
def lef(tmp_path):
    layout, _ = tiny()
    gds = write(layout, tmp_path)
    assert main([str(gds), "--out", str(tmp_path / "lef"), "--verilog", str(tmp_path)]) == 0
    return tmp_path / "lef" / "tiny.lef"


# GOOD CELL
def test_macro_size_and_class(lef):
    lines = lef.read_text().splitlines()
    assert "MACRO tiny" in lines
    assert "  CLASS BLOCK ;" in lines
    assert "  SIZE 2.400 BY 3.780 ;" in lines


def test_pins_in_order_with_direction_use_and_shapes(lef):
    found = sections(lef)
    assert list(found) == ["A", "D0", "VDD", "VSS", "OBS"]
    assert found["A"] == {"DIRECTION": "INPUT", "USE": "SIGNAL", "Metal2": ["0.620 1.000 0.820 2.500"]}
    assert found["D0"] == {"DIRECTION": "OUTPUT", "USE": "SIGNAL", "Metal2": ["1.500 1.790 2.400 1.990"]}
    assert found["VDD"] == {"DIRECTION": "INOUT", "USE": "POWER", "Metal1": ["0.000 3.560 2.400 4.000"]}
    assert found["VSS"] == {"DIRECTION": "INOUT", "USE": "GROUND", "Metal1": ["0.000 -0.220 2.400 0.220"]}


def test_pin_on_two_layers_keeps_both(tmp_path):
    layout, cell = tiny()
    pin(layout, cell, "Metal2", "VSS", (1.90, 0.30, 2.10, 1.20))
    gds = write(layout, tmp_path)
    found = sections(write_lef(gds, tmp_path / "lef", tmp_path))
    assert found["VSS"]["Metal1"] == ["0.000 -0.220 2.400 0.220"]
    assert found["VSS"]["Metal2"] == ["1.900 0.300 2.100 1.200"]
    assert "1.900 0.300 2.100 1.200" not in found["OBS"]["Metal2"]


def test_internal_metal_is_obstruction_without_pin_metal(lef):
    # the Metal1 wire is cut at the rail's edge, so no pin metal reaches OBS
    assert sections(lef)["OBS"] == {
        "Metal1": ["1.000 2.000 1.260 3.560"],
        "Metal2": ["1.580 0.500 1.780 1.500"],
    }


# BAD CELLS
def no_boundary():
    return tiny(boundary=None)[0]


def boundary_right_of_origin():
    return tiny(boundary=(0.001, 0, 2.40, 3.78))[0]


def boundary_below_origin():
    return tiny(boundary=(0, -0.001, 2.40, 3.78))[0]


def label_beside_pin():
    # one database unit right of A's pin shape
    layout, cell = tiny()
    label(layout, cell, "Metal2", "B", 0.821, 1.75)
    return layout


def no_labels():
    return tiny(labels=False)[0]


def good():
    return tiny()[0]


def supply_label_without_pin():
    # VSS labelled on its rail, but the rail has no pin shape
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tiny")
    draw(layout, cell, "prBoundary", BOUNDARY)
    pin(layout, cell, "Metal1", "VDD", (0, 3.56, 2.40, 4.00))
    pin(layout, cell, "Metal2", "A", (0.62, 1.00, 0.82, 2.50))
    pin(layout, cell, "Metal2", "D0", (1.50, 1.79, 2.40, 1.99))
    draw(layout, cell, "Metal1", (0, -0.22, 2.40, 0.22))
    label(layout, cell, "Metal1", "VSS", 1.20, 0)
    return layout


def no_vdd():
    layout, cell = tiny()
    cell.shapes(layout.layer(*T.LAYERS["Metal1.text"])).clear()
    label(layout, cell, "Metal1", "VSS", 1.20, 0)
    return layout


@pytest.mark.parametrize("spoil, verilog, reason", [
    (no_boundary, VERILOG, "no prBoundary"),
    (boundary_right_of_origin, VERILOG, "boundary does not start at the origin"),
    (boundary_below_origin, VERILOG, "boundary does not start at the origin"),
    (label_beside_pin, VERILOG, "label B on Metal2 has no pin shape"),
    (no_labels, VERILOG, "no pins"),
    (good, None, "cannot read"),
    (good, "module tiny ();\nendmodule\n", "declares no ports"),
    (good, "module tiny (A);\n    input A;\nendmodule\n", "differ from the Verilog ports"),
    (good, VERILOG.replace("input A;", "input A, B;"), "differ from the Verilog ports"),
    (good, VERILOG.replace("module tiny", "module other"), "not module tiny alone"),
    (supply_label_without_pin, VERILOG, "label VSS on Metal1 has no pin shape"),
    (no_vdd, VERILOG, "no VDD pin"),
])
def test_bad_cell_fails(spoil, verilog, reason, tmp_path, capsys):
    gds = write(spoil(), tmp_path, verilog)

    with pytest.raises(LefError, match=reason):
        write_lef(gds, tmp_path / "direct", tmp_path)

    assert main([str(gds), "--out", str(tmp_path / "lef"), "--verilog", str(tmp_path)]) == 1
    assert reason in capsys.readouterr().err
    assert not (tmp_path / "direct").exists()
    assert not (tmp_path / "lef").exists()


def test_unreadable_gds_fails(tmp_path, capsys):
    gds = tmp_path / "tiny.gds"
    gds.write_text("not a layout")
    assert main([str(gds), "--out", str(tmp_path / "lef"), "--verilog", str(tmp_path)]) == 1
    assert "tiny.gds" in capsys.readouterr().err
