import re
from itertools import permutations
from pathlib import Path

import klayout.db as db
import pytest

from asdec import template as T
from asdec.tiles import (CLEARANCE, PAIR_TILE, TileError, build_pair_tile, edge_supplies, equal_widths,
                         lef_size, main, pair_order, pair_schematic, stack, subckt_ports)

from drawing import draw, pin, railed

ROOT = Path(__file__).resolve().parent.parent
NAMES = [f"slice{index:02d}" for index in range(12)]


# PAIR ORDER
def neighbours(order):
    return list(zip(order, order[1:]))


@pytest.mark.parametrize("count", [2, 3, 12])
def test_every_ordered_pair_meets_once(count):
    names = NAMES[:count]
    order = pair_order(names)
    assert sorted(neighbours(order)) == sorted(permutations(names, 2))
    assert len(order) == count * (count - 1) + 1


def test_order_is_fixed_by_the_list():
    assert pair_order(["b", "a", "c"]) == ["b", "a", "b", "c", "a", "c", "b"]
    assert pair_order(["a", "b"]) == ["a", "b", "a"]


def test_one_slice_is_its_own_row():
    assert pair_order(["a"]) == ["a"]


@pytest.mark.parametrize("names, reason", [
    ([], "no slices"),
    (["a", "b", "a"], "named more than once: a"),
])
def test_bad_list_refused(names, reason):
    with pytest.raises(TileError, match=reason):
        pair_order(names)


def test_groups_of_equal_width_in_given_order():
    width = {"a": 1920, "b": 2880, "c": 1920, "d": 960, "e": 2880, "f": 1920}
    assert equal_widths(list(width), width) == [["a", "c", "f"], ["b", "e"]]


# RAIL RULE
FOUR = ("VSS", "VSS")
ONE = ("VSS", "VDD")


@pytest.mark.parametrize("supplies, flags", [
    ([FOUR, FOUR, FOUR], [False, False, False]),
    ([FOUR, ONE], [False, False]),
    ([ONE, FOUR], [True, False]),
    ([FOUR, ONE, ONE, FOUR], [False, False, True, False]),
    ([ONE, ONE, ONE], [False, True, False]),
    ([ONE, ONE, FOUR], [False, True, False]),
    ([ONE, FOUR, ONE, ONE, FOUR], [True, False, False, True, False]),
])
def test_stack_by_rail_rule(supplies, flags):
    slices = [(f"s{index}", *pair) for index, pair in enumerate(supplies)]
    assert stack(slices) == flags


@pytest.mark.parametrize("supplies, reason", [
    ([FOUR, ONE, FOUR], "s2 cannot go on s1: neither orientation puts VDD at its bottom"),
    ([ONE, FOUR, ONE, FOUR], "s3 cannot go on s2: neither orientation puts VDD at its bottom"),
    ([FOUR, ("VDD", "VDD")], "s1 cannot go on s0: neither orientation puts VSS at its bottom"),
    ([], "no slices"),
])
def test_stack_the_rule_cannot_make_refused(supplies, reason):
    slices = [(f"s{index}", *pair) for index, pair in enumerate(supplies)]
    with pytest.raises(TileError, match=reason):
        stack(slices)


def rail(y):
    return db.Box(0, y - 220, 2880, y + 220)


@pytest.mark.parametrize("pins, edges", [
    ({"VSS": {"Metal1": [rail(0), rail(7560)]}, "VDD": {"Metal1": [rail(3780)]}}, ("VSS", "VSS")),
    ({"VSS": {"Metal1": [rail(0)]}, "VDD": {"Metal1": [rail(3780)]}}, ("VSS", "VDD")),
])
def test_edge_supplies_from_rail_pins(pins, edges):
    height = 7560 if len(pins["VSS"]["Metal1"]) == 2 else 3780
    assert edge_supplies(pins, db.Box(0, 0, 2880, height), "tiny") == edges


@pytest.mark.parametrize("pins, reason", [
    ({"VSS": {"Metal1": [rail(0)]}}, "y = 3780 carries no supply pin"),
    ({"VSS": {"Metal1": [rail(0), rail(3780)]}, "VDD": {"Metal1": [rail(3780)]}}, "carries VDD and VSS"),
    ({"VSS": {"Metal1": [rail(230)]}, "VDD": {"Metal1": [rail(3780)]}}, "y = 0 carries no supply pin"),
])
def test_edge_without_one_supply_refused(pins, reason):
    with pytest.raises(TileError, match=reason):
        edge_supplies(pins, db.Box(0, 0, 2880, 3780), "tiny")


# MADE-UP SLICES


def tiny(folder, name, rows, width, device=(0, 0.5)):
    """A slice of rows on the template with rails, NWell, one input track and one device cell."""
    layout, cell = railed(name, rows, width)
    draw(layout, cell, "NWell", (-T.NWELL_PAST_SIDE, T.NWELL_FROM_VSS, width + T.NWELL_PAST_SIDE,
                                 T.PITCH + T.NWELL_PAST_VDD))
    pin(layout, cell, "Metal2", "A", (0.62, 0.8, 0.82, 2.9))
    child = layout.create_cell("device")
    draw(layout, child, "Activ", (*device, 0.3, 1.2))
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(1.2, 0.0)))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


@pytest.fixture
def made_up(tmp_path):
    """Two one-row slices of one width and a two-row slice of another."""
    tiny(tmp_path, "one_a", 1, 1.92)
    tiny(tmp_path, "one_b", 1, 1.92)
    tiny(tmp_path, "two", 2, 2.88)
    return tmp_path


def placed(tmp_path):
    layout = db.Layout()
    layout.read(str(tmp_path / f"{PAIR_TILE}.gds"))
    top = layout.cell(PAIR_TILE)
    found = [(inst.cell.name, inst.dcplx_trans) for inst in top.each_inst()]
    labels = {shape.text.string for index in layout.layer_indexes()
              for shape in top.shapes(index).each() if shape.is_text()}
    return layout, top, found, labels


ORDER = ["one_a", "one_b", "one_a", "two", "one_b", "two", "one_a"]
WIDTHS = {"one_a": 1.92, "one_b": 1.92, "two": 2.88}
ROW_END = sum(WIDTHS[name] for name in ORDER)


def slices_in(found, left, right):
    return sorted(((name, trans) for name, trans in found
                   if name != "sg13g2_inv_1" and left <= trans.disp.x < right),
                  key=lambda item: (item[1].disp.x, item[1].disp.y))


# PAIR TILE
def test_row_of_every_pair_with_kit_cells_at_both_ends(made_up):
    build_pair_tile(made_up, ["one_a", "one_b", "two"], made_up)
    layout, _, found, _ = placed(made_up)

    row = slices_in(found, 0, ROW_END)
    assert [name for name, _ in row] == ORDER == pair_order(["one_a", "one_b", "two"])
    x = 0
    for name, trans in row:
        assert (trans.disp.x, trans.disp.y, trans.is_mirror()) == (pytest.approx(x), 0, False)
        x += WIDTHS[name]

    # one row in the end slice, so one inverter at each end
    kit_width = layout.cell("sg13g2_inv_1").dbbox_per_layer(layout.find_layer(*T.LAYERS["prBoundary"])).width()
    kits = sorted(trans.disp.x for name, trans in found if name == "sg13g2_inv_1")
    assert kits == pytest.approx([-kit_width, ROW_END])


def test_equal_widths_stack_in_pairs_clear_of_the_row(made_up):
    build_pair_tile(made_up, ["one_a", "one_b", "two"], made_up)
    layout, top, found, _ = placed(made_up)
    kit_width = layout.cell("sg13g2_inv_1").dbbox_per_layer(layout.find_layer(*T.LAYERS["prBoundary"])).width()
    row_edge = ROW_END + kit_width

    # each ordered pair once, the upper one-row slice mirrored onto the lower one's VDD
    stacks = slices_in(found, row_edge, 1000)
    assert [(name, trans.is_mirror()) for name, trans in stacks] == [
        ("one_a", False), ("one_b", True), ("one_b", False), ("one_a", True)]
    assert [trans.disp.y for _, trans in stacks] == pytest.approx([0, 2 * T.PITCH] * 2)
    first, second = stacks[0][1].disp.x, stacks[2][1].disp.x
    assert stacks[1][1].disp.x == first and stacks[3][1].disp.x == second
    steps = (first - row_edge) / T.GRID
    assert steps == pytest.approx(round(steps))

    nwell = db.Region(top.begin_shapes_rec(layout.find_layer(*T.LAYERS["NWell"])))
    row_well = nwell & db.Region(db.DBox(-10, -10, row_edge + 1, 100).to_itype(layout.dbu))
    stack_well = nwell - row_well
    assert row_well.bbox().right + round(CLEARANCE / layout.dbu) <= stack_well.bbox().left
    # one grid step less would break the clearance
    assert row_well.bbox().right + round(CLEARANCE / layout.dbu) > stack_well.bbox().left - round(T.GRID / layout.dbu)


def test_pins_labelled_per_instance_supplies_kept(made_up):
    build_pair_tile(made_up, ["one_a", "one_b", "two"], made_up)
    _, _, _, labels = placed(made_up)
    assert {"A_0", "A_6", "A_C0_0", "A_C1_1", "A_L0", "Y_R0", "VDD", "VSS"} <= labels
    assert not {"A", "A_7", "A_C0_2", "A_C2_0", "A_L1", "VDD_0", "VSS_C0_1"} & labels


def test_one_row_and_even_height_stack_both_ways(tmp_path):
    # in one column, two, one, two would put the one-row slice between even-height ones
    tiny(tmp_path, "one", 1, 2.88)
    tiny(tmp_path, "two", 2, 2.88)
    assert main(["--gds", str(tmp_path), "--pairs", "two", "one"]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / f"{PAIR_TILE}.gds"))
    found = [(inst.cell.name, inst.dcplx_trans) for inst in layout.cell(PAIR_TILE).each_inst()]
    stacks = slices_in(found, 3 * 2.88, 1000)
    assert [(name, trans.is_mirror()) for name, trans in stacks] == [
        ("two", False), ("one", False), ("one", True), ("two", False)]


def test_shared_cell_drawn_differently_refused(tmp_path):
    tiny(tmp_path, "one_a", 1, 1.92)
    tiny(tmp_path, "one_b", 1, 1.92, device=(0, 0.4))
    with pytest.raises(TileError, match="cell device differs"):
        build_pair_tile(tmp_path, ["one_a", "one_b"], tmp_path)


def test_missing_slice_refused(made_up, capsys):
    assert main(["--gds", str(made_up), "--pairs", "one_a", "three"]) == 1
    assert "three.gds" in capsys.readouterr().err


# PAIR SCHEMATIC
def makefile_cells():
    """The Makefile's CELLS, each $(NAME) in it expanded from the Makefile's own lists."""
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    lists = dict(re.findall(r"^(\w+) := (.+)$", text, re.MULTILINE))

    def expand(name):
        words = []
        for word in lists[name].split():
            inner = re.fullmatch(r"\$\((\w+)\)", word)
            words += expand(inner.group(1)) if inner else [word]
        return words

    return expand("CELLS")


def test_committed_schematic_is_generated_now():
    written = pair_schematic(makefile_cells(), ROOT / "schematic", ROOT / "lef")
    assert (ROOT / "schematic" / f"{PAIR_TILE}.spice").read_text() == written


def views(folder, cells):
    """A schematic and a LEF of each made-up cell: {name: (ports, width, height)}."""
    for name, (ports, width, height) in cells.items():
        (folder / f"{name}.spice").write_text(f"* {name}\n.subckt {name} {ports}\n.ends\n")
        (folder / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE {width} BY {height} ;\nEND {name}\n")


def test_schematic_of_made_up_cells(tmp_path):
    views(tmp_path, {
        "one_a": ("A Y VDD VSS", "1.920", "3.780"),
        "one_b": ("A\n+ Y VDD VSS", "1.920", "3.780"),
        "two": ("A B Y0 Y1 VDD VSS", "2.880", "7.560"),
    })
    text = pair_schematic(["two", "one_a", "one_b"], tmp_path, tmp_path)
    lines = text.splitlines()

    assert lines[0].startswith("* Generated by asdec.tiles")
    assert "make pair-schematic" in lines[1]
    instances = [line.split()[0] for line in lines if line.startswith("X")]
    assert instances == [f"X{index}" for index in range(7)] + ["XL0", "XL1", "XR0", "XR1",
                                                               "XC0_0", "XC0_1", "XC1_0", "XC1_1"]
    assert "X1 A_1 Y_1 VDD VSS one_a" in lines
    assert "XR1 Y_R1 A_R1 VDD VSS sg13g2_inv_1" in lines
    assert "XC0_1 A_C0_1 Y_C0_1 VDD VSS one_b" in lines
    assert "XC1_1 A_C1_1 Y_C1_1 VDD VSS one_a" in lines
    assert [line for line in lines if line.startswith(".include")] == [
        ".include two.spice", ".include one_a.spice", ".include one_b.spice"]


def test_main_writes_schematic(tmp_path):
    views(tmp_path, {"one_a": ("A Y VDD VSS", "1.920", "3.780"), "two": ("A B VDD VSS", "2.880", "7.560")})
    assert main(["--pairs-schematic", "--schematic", str(tmp_path), "--lef", str(tmp_path), "one_a", "two"]) == 0
    assert (tmp_path / f"{PAIR_TILE}.spice").read_text() == pair_schematic(["one_a", "two"], tmp_path, tmp_path)


@pytest.mark.parametrize("text, reason", [
    ("* nothing here\n", "no .subckt tiny"),
    (".subckt other A VDD VSS\n.ends\n", "no .subckt tiny"),
    (".subckt tiny A Y VDD\n.ends\n", "no VSS port"),
    (".subckt tiny A Y VDD VSS w=1u\n.ends\n", "has parameters w=1u"),
    (".subckt tiny A A VDD VSS\n.ends\n", "names a port twice"),
])
def test_bad_subckt_refused(tmp_path, text, reason):
    path = tmp_path / "tiny.spice"
    path.write_text(text)
    with pytest.raises(TileError, match=reason):
        subckt_ports(path, "tiny")


def test_missing_schematic_refused(tmp_path):
    with pytest.raises(TileError, match="cannot read"):
        subckt_ports(tmp_path / "tiny.spice", "tiny")


@pytest.mark.parametrize("text, reason", [
    ("MACRO tiny\n  SIZE 1.920 BY 3.780 ;\n  SIZE 1.920 BY 3.780 ;\nEND tiny\n", "2 SIZE statements"),
    ("MACRO tiny\nEND tiny\n", "0 SIZE statements"),
    ("MACRO other\n  SIZE 1.920 BY 3.780 ;\nEND other\n", "no MACRO tiny"),
    ("MACRO tiny\n  SIZE 1.920 BY 3.781 ;\nEND tiny\n", "not a whole number of rows"),
    ("MACRO tiny\n  SIZE 1.920 BY 0.000 ;\nEND tiny\n", "not a whole number of rows"),
    ("MACRO tiny\n  SIZE wide BY 3.780 ;\nEND tiny\n", "unreadable SIZE"),
])
def test_bad_lef_size_refused(tmp_path, text, reason):
    path = tmp_path / "tiny.lef"
    path.write_text(text)
    with pytest.raises(TileError, match=reason):
        lef_size(path, "tiny")


def test_lef_size_gives_rows(tmp_path):
    path = tmp_path / "tiny.lef"
    path.write_text("MACRO tiny\n  SIZE 5.280 BY 15.120 ;\nEND tiny\n")
    assert lef_size(path, "tiny") == (5.28, 4)


def test_missing_view_fails_main(tmp_path, capsys):
    views(tmp_path, {"one_a": ("A Y VDD VSS", "1.920", "3.780")})
    assert main(["--pairs-schematic", "--schematic", str(tmp_path), "--lef", str(tmp_path), "one_a", "two"]) == 1
    assert "two.spice" in capsys.readouterr().err
    assert not (tmp_path / f"{PAIR_TILE}.spice").exists()
