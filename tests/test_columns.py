import re
from itertools import permutations
from pathlib import Path

import klayout.db as db
import pytest

from asdec import template as T
from asdec.cells import CELLS
from asdec.columns import (CHANNEL, COLUMNS, POSTDECODER, ROWS, Column, ColumnError, beside,
                           channel, feeds, level, line_rows, line_span, line_x, main, overlap, served)

from drawing import draw, pin, railed

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "columns"
SCHEMATIC = ROOT / "schematic"
PORTS = ["A", "B", "C", "D"] + [f"D{k}" for k in range(ROWS)] + ["VDD", "VSS"]


# LOGIC
def test_output_k_takes_i_and_j_of_k_equal_4i_plus_j():
    assert [feeds(k) for k in (0, 1, 4, 6, 11, 15)] == [(0, 0), (0, 1), (1, 0), (1, 2), (2, 3), (3, 3)]
    assert sorted(feeds(k) for k in range(ROWS)) == [(i, j) for i in range(4) for j in range(4)]


@pytest.mark.parametrize("k", [-1, ROWS])
def test_output_past_the_column_refused(k):
    with pytest.raises(ColumnError, match=f"no output D{k}"):
        feeds(k)


def test_first_predecoder_feeds_four_neighbours_second_every_fourth():
    assert served(0, 2) == [8, 9, 10, 11]
    assert served(1, 2) == [2, 6, 10, 14]


@pytest.mark.parametrize("line, rows", [
    ((0, 0), (0, 3)),
    ((0, 1), (1, 7)),
    ((0, 3), (3, 15)),
    ((1, 0), (0, 12)),
    ((1, 3), (3, 15)),
])
def test_line_spans_its_source_and_the_rows_it_serves(line, rows):
    assert line_rows(*line) == rows


def test_line_ends_at_its_outermost_vias():
    # the second predecoder's output 1 sits in row 5 and feeds rows 1, 5, 9 and 13 on B
    assert line_span(1, 1) == pytest.approx((level(1, "B"), level(13, "B")))
    assert level(13, "B") - level(13, "A") == pytest.approx(1.92)
    assert line_span(0, 0) == pytest.approx((level(0, "A"), level(3, "A")))


# FLOORPLAN
@pytest.mark.parametrize("predecoder, first, post", [
    (3.84, 4.56, 7.68),
    (4.32, 5.04, 8.16),
    # a line's edge exactly a Metal2 space from the predecoder's outputs
    (4.25, 4.56, 7.68),
    # 1 nm further, and the channel moves one track
    (4.251, 5.04, 8.16),
])
def test_channel_clears_the_predecoder_outputs(predecoder, first, post):
    lines, x_post = channel(predecoder, 0.62)
    assert lines[0] == pytest.approx(first)
    assert [b - a for a, b in zip(lines, lines[1:])] == pytest.approx([T.GRID] * 7)
    assert x_post == pytest.approx(post)


@pytest.mark.parametrize("metal2, post", [
    # the last line 0.21 um from the first postdecoder Metal2
    (0.55, 7.68),
    (0.549, 8.16),
])
def test_postdecoders_clear_the_last_line(metal2, post):
    assert channel(3.84, metal2)[1] == pytest.approx(post)


@pytest.mark.parametrize("predecoder, width", [(3.84, 10.08), (4.32, 10.56)])
def test_widths_on_the_grid(predecoder, width):
    _, x_post = channel(predecoder, 0.62)
    assert x_post + 2.40 == pytest.approx(width)
    assert T.width_ok(x_post) and T.width_ok(width)


def test_channel_holds_every_line_once():
    assert sorted(CHANNEL) == [(p, n) for p in range(2) for n in range(4)]


def test_channel_order_has_the_shortest_longest_run():
    lines = sorted(CHANNEL)
    pairs = {(a, b): overlap(line_span(*a), line_span(*b)) for a in lines for b in lines if a != b}
    tails = {line: beside((line,)) for line in lines}

    def score(order):
        runs = dict(tails[order[-1]])
        for a, b in zip(order, order[1:]):
            key = tuple(sorted((a, b)))
            runs[key] = runs.get(key, 0.0) + pairs[(a, b)]
        return round(max(runs.values()), 6), round(sum(runs.values()), 6)

    runs = beside(CHANNEL)
    assert score(CHANNEL) == (round(max(runs.values()), 6), round(sum(runs.values()), 6))
    assert max(runs.values()) == pytest.approx(34.02)
    assert min(score(order) for order in permutations(lines)) == score(CHANNEL)


def test_runs_beside_count_the_postdecoder_pins_beside_the_last_line():
    # one line alone runs only beside the A pins of the rows it passes, fed by other nets
    # from B in row 0 to B in row 12
    runs = beside(((1, 0),))
    assert set(runs) == {((0, i), (1, 0)) for i in range(4)}
    assert runs[((0, 0), (1, 0))] == pytest.approx(3.38 - level(0, "B") + 3 * 2.98)
    assert runs[((0, 1), (1, 0))] == pytest.approx(4 * 2.98)
    assert runs[((0, 3), (1, 0))] == pytest.approx(level(12, "B") - (T.PITCH * 12 + 0.40))


# SCHEMATICS
def statements(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_column(path, name):
    """Ports, includes and X instances of the column's subcircuit."""
    ports, includes, instances = None, [], []
    for line in statements(path):
        words = line.split()
        if words[0].lower() == ".include":
            includes.append(words[1])
        elif words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
        elif words[0].upper().startswith("X"):
            instances.append((words[0], words[-1], words[1:-1]))
    if ports is None:
        raise ValueError(f"{path}: no .subckt {name}")
    return ports, includes, instances


def subckt_ports(path, name):
    ports, _, _ = read_column(path, name)
    return ports


def devices(path):
    return sum(1 for line in statements(path) if re.match(r"X\S+ .* sg13_lv_[np]mos ", line))


def evaluate(instances, predecoder, inputs):
    """Levels of the column's nets from its inputs: the predecoder gives output n low for n read
    from its A and B, the postdecoder is a NOR."""
    levels = dict(inputs)
    predecoder_ports = subckt_ports(SCHEMATIC / f"{predecoder}.spice", predecoder)
    postdecoder_ports = subckt_ports(SCHEMATIC / f"{POSTDECODER}.spice", POSTDECODER)
    for _, cell, nets in instances:
        if cell == predecoder:
            at = dict(zip(predecoder_ports, nets))
            n = 2 * levels[at["A"]] + levels[at["B"]]
            for output in range(4):
                levels[at[f"I{output}"]] = int(output != n)
    for _, cell, nets in instances:
        if cell == POSTDECODER:
            at = dict(zip(postdecoder_ports, nets))
            levels[at["Y"]] = int(not (levels[at["A"]] or levels[at["B"]]))
    return levels


def misses(path, name, predecoder):
    """Outputs that differ from minterm 8A + 4B + 2C + D over the sixteen input states."""
    _, _, instances = read_column(path, name)
    wrong = set()
    for state in range(ROWS):
        inputs = {net: (state >> (3 - bit)) & 1 for bit, net in enumerate("ABCD")}
        levels = evaluate(instances, predecoder, inputs)
        wrong |= {f"D{k}" for k in range(ROWS) if levels.get(f"D{k}") != int(k == state)}
    return sorted(wrong, key=lambda net: int(net[1:]))


@pytest.mark.parametrize("name", COLUMNS)
def test_schematic_decodes_every_input_state(name):
    path = SCHEMATIC / f"{name}.spice"
    ports, includes, instances = read_column(path, name)
    assert ports == PORTS
    assert sorted(includes) == sorted([f"{COLUMNS[name]}.spice", f"{POSTDECODER}.spice"])
    assert [cell for _, cell, _ in instances] == [COLUMNS[name]] * 2 + [POSTDECODER] * ROWS
    assert misses(path, name, COLUMNS[name]) == []


@pytest.mark.parametrize("name", COLUMNS)
def test_schematic_has_the_planned_transistors(name):
    _, _, instances = read_column(SCHEMATIC / f"{name}.spice", name)
    count = sum(devices(SCHEMATIC / f"{cell}.spice") for _, cell, _ in instances)
    assert count == CELLS[name].total


def test_garbled_schematic_fails():
    # rows 5 and 6 take each other's second predecoder line
    assert misses(CASES / "swapped.spice", "asdec_dec4to16_lp", "asdec_dec2to4_lpi") == ["D5", "D6"]


def test_schematic_without_the_column_refused():
    with pytest.raises(ValueError, match="no .subckt asdec_dec4to16_hp"):
        read_column(SCHEMATIC / "asdec_dec4to16_lp.spice", "asdec_dec4to16_hp")


# MADE-UP SLICES


def made_up(folder, name, rows, width, pins, tracks=()):
    """A slice of rows with rails, Metal2 pins and unlabelled Metal2 tracks, no devices."""
    layout, cell = railed(name, rows, width)
    for net, box in pins.items():
        pin(layout, cell, "Metal2", net, box)
    for box in tracks:
        draw(layout, cell, "Metal2", box)
    layout.write(str(Path(folder) / f"{name}.gds"))


def predecoder_pins(width, a=(0.62, 1.74, 0.82, 13.38)):
    pins = {"A": a, "B": (2.54, 0.785, 2.74, 13.745)}
    for n in range(4):
        middle = T.row_middle(n)
        pins[f"I{n}"] = (width - 0.77, middle - 0.1, width, middle + 0.1)
    return pins


@pytest.fixture
def slices(tmp_path):
    made_up(tmp_path, "asdec_dec2to4_lpi", 4, 3.84, predecoder_pins(3.84), [(1.58, 1.375, 1.78, 14.335)])
    made_up(tmp_path, POSTDECODER, 1, 2.40, {"A": (0.62, 0.40, 0.82, 3.38), "B": (1.10, 0.40, 1.30, 3.38),
                                             "Y": (1.535, 1.79, 2.40, 1.99)})
    return tmp_path


def flat(column):
    layout = db.Layout()
    layout.read(str(column))
    top = layout.top_cell()
    top.flatten(-1, True)
    return layout, top


def nets(layout, top):
    """Nets of Metal2, Via2 and Metal3 alone, so that only the column's wiring joins pins."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metal2 = l2n.make_layer(layout.layer(10, 0), "metal2")
    via2 = l2n.make_layer(layout.layer(29, 0), "via2")
    metal3 = l2n.make_layer(layout.layer(30, 0), "metal3")
    for layer in (metal2, via2, metal3):
        l2n.connect(layer)
    l2n.connect(metal2, via2)
    l2n.connect(via2, metal3)
    l2n.extract_netlist()

    def at(x, y):
        net = l2n.probe_net(metal2, db.DPoint(x, y))
        assert net is not None, f"no Metal2 at ({x}, {y})"
        return net.cluster_id

    return at


def test_every_postdecoder_input_on_its_predecoder_output(slices):
    assert main(["--gds", str(slices), "--out", str(slices), "asdec_dec4to16_lp"]) == 0
    layout, top = flat(slices / "asdec_dec4to16_lp.gds")
    net = nets(layout, top)
    x_post = 7.68

    outputs = {(p, n): net(3.80, T.PITCH * 4 * p + T.row_middle(n)) for p in range(2) for n in range(4)}
    assert len(set(outputs.values())) == 8
    for k in range(ROWS):
        i, j = feeds(k)
        assert net(x_post + 0.72, T.row_middle(k)) == outputs[(0, i)]
        assert net(x_post + 1.20, T.row_middle(k)) == outputs[(1, j)]

    # A and B reach the first predecoder on Metal2, C and D the second one
    assert net(0.72, 0.2) == net(0.72, 5.0)
    assert net(2.64, 0.2) == net(2.64, 5.0)
    assert net(1.20, 0.2) == net(0.72, T.PITCH * 4 + 5.0)
    assert net(2.16, 0.2) == net(2.64, T.PITCH * 4 + 5.0)
    inputs = {net(x, 0.2) for x in (0.72, 1.20, 2.16, 2.64)}
    assert len(inputs | set(outputs.values())) == 12


def test_lines_on_their_tracks_and_rows(slices):
    column = Column("asdec_dec4to16_lp", slices).build()
    assert column.width == pytest.approx(10.08)
    lines, _ = channel(3.84, 0.62)
    metal2 = db.Region(column.top.shapes(column.layout.layer(10, 0)))
    for line in CHANNEL:
        x = line_x(lines, *line)
        found = metal2 & db.Region(db.DBox(x - 0.01, 0, x + 0.01, 60.48).to_itype(0.001))
        low, high = line_span(*line)
        assert found.bbox().to_dtype(0.001).bottom == pytest.approx(low - 0.145)
        assert found.bbox().to_dtype(0.001).top == pytest.approx(high + 0.145)
    wire, metal3 = column.lengths[(1, 3)]
    assert wire == pytest.approx(line_span(1, 3)[1] - line_span(1, 3)[0] + 0.29)


def test_placements_and_labels(slices):
    column = Column("asdec_dec4to16_lp", slices).build()
    found = sorted((inst.cell.name, round(inst.dcplx_trans.disp.x, 3), round(inst.dcplx_trans.disp.y, 3),
                    inst.dcplx_trans.is_mirror()) for inst in column.top.each_inst())
    assert found[:2] == [("asdec_dec2to4_lpi", 0, 0, False), ("asdec_dec2to4_lpi", 0, 15.12, False)]
    # a mirrored row has its origin at its top edge
    rows = {round(y / T.PITCH) - mirrored: mirrored for _, _, y, mirrored in found[2:]}
    assert rows == {row: bool(row % 2) for row in range(ROWS)}
    assert {x for _, x, _, _ in found[2:]} == {7.68}

    labels = {shape.text.string for index in column.layout.layer_indexes()
              for shape in column.top.shapes(index).each() if shape.is_text()}
    assert labels == set(PORTS)
    boundary = column.top.dbbox_per_layer(column.layout.layer(*T.LAYERS["prBoundary"]))
    assert (boundary.width(), boundary.height()) == pytest.approx((10.08, 60.48))


def test_input_pins_at_the_bottom_edge(slices):
    column = Column("asdec_dec4to16_lp", slices).build()
    pins = db.Region(column.top.shapes(column.layout.layer(*T.LAYERS["Metal2.pin"])))
    bottom = sorted((round(box.left, 3), round(box.bottom, 3)) for box in
                    (polygon.bbox().to_dtype(0.001) for polygon in pins.each()) if box.bottom < 1)
    assert bottom == [(0.62, 0.105), (1.1, 0.105), (2.06, 0.105), (2.54, 0.105)]


def test_input_blocked_at_the_bottom_refused(tmp_path):
    # tracks on every free place at the bottom of the first predecoder
    blocked = [(1.10, 0.3, 1.30, 1.0), (2.06, 0.3, 2.26, 1.0), (1.58, 0.3, 1.78, 1.0), (3.02, 0.3, 3.22, 1.0)]
    made_up(tmp_path, "asdec_dec2to4_lpi", 4, 3.84, predecoder_pins(3.84), blocked)
    made_up(tmp_path, POSTDECODER, 1, 2.40, {"A": (0.62, 0.40, 0.82, 3.38), "B": (1.10, 0.40, 1.30, 3.38),
                                             "Y": (1.535, 1.79, 2.40, 1.99)})
    with pytest.raises(ColumnError, match="no free track at the bottom edge for C"):
        Column("asdec_dec4to16_lp", tmp_path).build()


def test_predecoder_of_wrong_height_refused(tmp_path):
    made_up(tmp_path, "asdec_dec2to4_hpi", 2, 3.84, {"A": (0.62, 1.74, 0.82, 6.0)})
    made_up(tmp_path, POSTDECODER, 1, 2.40, {"A": (0.62, 0.40, 0.82, 3.38)})
    with pytest.raises(ColumnError, match="asdec_dec2to4_hpi: 2 rows, a predecoder has 4"):
        Column("asdec_dec4to16_hp", tmp_path)


def test_predecoder_without_an_output_refused(tmp_path):
    pins = predecoder_pins(3.84)
    del pins["I2"]
    made_up(tmp_path, "asdec_dec2to4_lpi", 4, 3.84, pins)
    made_up(tmp_path, POSTDECODER, 1, 2.40, {"A": (0.62, 0.40, 0.82, 3.38), "B": (1.10, 0.40, 1.30, 3.38),
                                             "Y": (1.535, 1.79, 2.40, 1.99)})
    with pytest.raises(ColumnError, match="0 Metal2 pin shapes of I2"):
        Column("asdec_dec4to16_lp", tmp_path)


# COMMAND
def test_unknown_column_refused(tmp_path, capsys):
    assert main(["--gds", str(tmp_path), "--out", str(tmp_path), "asdec_dec4to16_lp", "asdec_dec4to16_odd"]) == 1
    assert "no column named asdec_dec4to16_odd" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
    with pytest.raises(ColumnError, match="no column named asdec_dec4to16_odd"):
        Column("asdec_dec4to16_odd", tmp_path)


def test_missing_slice_refused(tmp_path, capsys):
    assert main(["--gds", str(tmp_path), "--out", str(tmp_path), "asdec_dec4to16_cmos"]) == 1
    assert "asdec_dec2to4_cmos_inv.gds" in capsys.readouterr().err

