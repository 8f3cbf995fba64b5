import shutil
from pathlib import Path

import klayout.db as db
import pytest

from asdec import template as T
from asdec.lef import LefError, antenna_areas, main, write_lef

CASES = Path(__file__).resolve().parent / "cases" / "lef"
ROOT = Path(__file__).resolve().parent.parent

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


def write(layout, tmp_path, verilog=VERILOG, netlist="tiny.spice"):
    """The cell's GDS, its Verilog model unless verilog is None, and a netlist of tests/cases/lef."""
    path = tmp_path / "tiny.gds"
    layout.write(str(path))
    if verilog is not None:
        (tmp_path / "tiny.v").write_text(verilog)
    if netlist is not None:
        shutil.copy(CASES / netlist, tmp_path / "tiny.spice")
    return path


def run(gds, tmp_path):
    return main([str(gds), "--out", str(tmp_path / "lef"), "--verilog", str(tmp_path),
                 "--netlists", str(tmp_path)])


def sections(lef):
    """Each PIN and the OBS as {"DIRECTION": ..., "USE": ..., layer: [rectangles]}."""
    found, section, layer = {}, None, None
    for line in lef.read_text().splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            section = found.setdefault(words[1], {})
        elif words[:1] == ["OBS"]:
            section = found.setdefault("OBS", {})
        elif words[:1] in (["DIRECTION"], ["USE"], ["ANTENNAGATEAREA"], ["ANTENNADIFFAREA"]):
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
    assert run(gds, tmp_path) == 0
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
    assert found["A"] == {"DIRECTION": "INPUT", "USE": "SIGNAL", "ANTENNAGATEAREA": "0.2418",
                          "Metal2": ["0.620 1.000 0.820 2.500"]}
    assert found["D0"] == {"DIRECTION": "OUTPUT", "USE": "SIGNAL", "ANTENNADIFFAREA": "0.6324",
                           "Metal2": ["1.500 1.790 2.400 1.990"]}
    assert found["VDD"] == {"DIRECTION": "INOUT", "USE": "POWER", "Metal1": ["0.000 3.560 2.400 4.000"]}
    assert found["VSS"] == {"DIRECTION": "INOUT", "USE": "GROUND", "Metal1": ["0.000 -0.220 2.400 0.220"]}


def test_pin_on_two_layers_keeps_both(tmp_path):
    layout, cell = tiny()
    pin(layout, cell, "Metal2", "VSS", (1.90, 0.30, 2.10, 1.20))
    gds = write(layout, tmp_path)
    found = sections(write_lef(gds, tmp_path / "lef", tmp_path, tmp_path))
    assert found["VSS"]["Metal1"] == ["0.000 -0.220 2.400 0.220"]
    assert found["VSS"]["Metal2"] == ["1.900 0.300 2.100 1.200"]
    assert "1.900 0.300 2.100 1.200" not in found["OBS"]["Metal2"]


def test_internal_metal_is_obstruction_without_pin_metal(lef):
    # the Metal1 wire is cut at the rail's edge, so no pin metal reaches OBS
    assert sections(lef)["OBS"] == {
        "Metal1": ["1.000 2.000 1.260 3.560"],
        "Metal2": ["1.580 0.500 1.780 1.500"],
    }


def test_symmetry_allows_the_mirror_in_y_alone(lef):
    # N and FS: stacked mirrored, or side by side unflipped
    assert [line for line in lef.read_text().splitlines() if "SYMMETRY" in line] == ["  SYMMETRY X ;"]


# WHOLE NET AS PIN
def joined_through_metal1():
    """D0's pin with one Metal2 piece touching it and one reached through Via1, Metal1 and Via1."""
    layout, cell = tiny()
    draw(layout, cell, "Metal2", (2.00, 1.99, 2.20, 2.80))
    draw(layout, cell, "Metal2", (1.58, 2.60, 1.78, 3.30))
    draw(layout, cell, "Via1", (2.05, 2.65, 2.24, 2.84))
    draw(layout, cell, "Via1", (1.59, 2.65, 1.78, 2.84))
    draw(layout, cell, "Metal1", (1.54, 2.60, 2.29, 2.89))
    return layout


def test_whole_metal2_of_a_net_is_its_pin(tmp_path):
    gds = write(joined_through_metal1(), tmp_path)
    found = sections(write_lef(gds, tmp_path / "lef", tmp_path, tmp_path))
    assert found["D0"]["Metal2"] == [
        "1.500 1.790 2.400 1.990",
        "2.000 1.990 2.200 2.800",
        "1.580 2.600 1.780 3.300",
    ]
    # the Metal1 link stays an obstruction, and so does the Metal2 wire of no pin
    assert found["OBS"]["Metal2"] == ["1.580 0.500 1.780 1.500"]
    assert "1.540 2.600 2.290 2.890" in found["OBS"]["Metal1"]


def test_two_pins_on_one_metal_fail(tmp_path):
    layout, cell = tiny()
    draw(layout, cell, "Metal2", (0.82, 1.80, 1.50, 1.98))
    gds = write(layout, tmp_path)
    with pytest.raises(LefError, match="pins A and D0 lie on one piece of metal"):
        write_lef(gds, tmp_path / "lef", tmp_path, tmp_path)


def test_pin_shape_without_metal_fails(tmp_path):
    layout, cell = tiny()
    draw(layout, cell, "Metal2.pin", (1.90, 2.50, 2.10, 3.00))
    label(layout, cell, "Metal2", "D0", 2.00, 2.75)
    gds = write(layout, tmp_path)
    with pytest.raises(LefError, match="pin D0 on Metal2 has no Metal2 under it"):
        write_lef(gds, tmp_path / "lef", tmp_path, tmp_path)


# ANTENNA AREAS
def test_areas_count_multiplier_pass_diffusion_and_only_the_cell():
    # A: 2 x 0.74 x 0.13 + 1.12 x 0.13 of gate and the pass device's source. D0: the
    # pull-down's drain twice, the pull-up's drain and the pass device's drain.
    areas = antenna_areas(CASES / "multiplied.spice", "tiny", ["A", "D0"])
    assert areas["A"] == pytest.approx((0.3380, 0.2220), abs=1e-9)
    assert areas["D0"] == pytest.approx((0.0, 0.2812 + 0.3808 + 0.1406), abs=1e-9)


def test_nets_are_matched_without_case():
    assert antenna_areas(CASES / "tiny.spice", "tiny", ["a"])["a"] == pytest.approx((0.2418, 0.0))


# The kit's rules give a contacted diffusion end of 0.34 um (0.11 from the gate, a 0.16 contact,
# 0.07 enclosure) and 0.38 um between two gates. The NOR2's Y is the shared drain of its two
# nMOS and the end drain of the pMOS at A, and each input reaches one nMOS and one pMOS gate.
def test_postdecoder_areas_against_a_count_from_the_rules():
    found = sections(ROOT / "lef" / "asdec_postdec_nor2.lef")
    gate = 0.74 * 0.13 + 1.12 * 0.13
    drain = 0.74 * (0.11 + 0.16 + 0.11) + 1.12 * (0.11 + 0.16 + 0.07)
    assert float(found["A"]["ANTENNAGATEAREA"]) == pytest.approx(gate, abs=1e-4)
    assert float(found["B"]["ANTENNAGATEAREA"]) == pytest.approx(gate, abs=1e-4)
    assert float(found["Y"]["ANTENNADIFFAREA"]) == pytest.approx(drain, abs=1e-4)
    assert "ANTENNAGATEAREA" not in found["Y"]


def test_every_committed_signal_pin_has_antenna_area():
    for path in sorted((ROOT / "lef").glob("*.lef")):
        for net, section in sections(path).items():
            if net == "OBS" or section["USE"] != "SIGNAL":
                continue
            keys = ["ANTENNADIFFAREA"]
            if section["DIRECTION"] == "INPUT":
                keys.append("ANTENNAGATEAREA")
            assert any(float(section.get(key, 0)) > 0 for key in keys), f"{path.name} {net}"


@pytest.mark.parametrize("netlist, reason", [
    ("no_gate.spice", "input A reaches no gate or diffusion"),
    ("no_drain.spice", "output D0 reaches no diffusion"),
    ("garbled_area.spice", "ad=lots is not a number"),
    ("no_width.spice", "w= is not a number"),
    ("unparsed.spice", "unparsed line: V1"),
    ("other_cell.spice", "no .subckt tiny"),
    (None, "cannot read"),
])
def test_bad_netlist_fails(netlist, reason, tmp_path, capsys):
    gds = write(good(), tmp_path, netlist=netlist)
    with pytest.raises(LefError, match=reason):
        write_lef(gds, tmp_path / "direct", tmp_path, tmp_path)
    assert run(gds, tmp_path) == 1
    assert reason in capsys.readouterr().err
    assert not (tmp_path / "lef").exists()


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
        write_lef(gds, tmp_path / "direct", tmp_path, tmp_path)

    assert run(gds, tmp_path) == 1
    assert reason in capsys.readouterr().err
    assert not (tmp_path / "direct").exists()
    assert not (tmp_path / "lef").exists()


def test_unreadable_gds_fails(tmp_path, capsys):
    gds = tmp_path / "tiny.gds"
    gds.write_text("not a layout")
    assert run(gds, tmp_path) == 1
    assert "tiny.gds" in capsys.readouterr().err
