import klayout.db as db
import pytest

from asdec import template as T
from asdec.margins import ABOVE, RULES, MarginError, main, measure

WIDTH = 2.40
PROBE = 0.16


def draw(layout, cell, layer, box):
    cell.shapes(layout.layer(*T.LAYERS[layer])).insert(db.DBox(*box))


def label(layout, cell, layer, net, x, y):
    cell.shapes(layout.layer(*T.LAYERS[f"{layer}.text"])).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def one_row(boundary=True, rails=(0, WIDTH), skip=()):
    """One row with rails, taps, a shape of each layer well inside, input A and output D0."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("one_row")
    if boundary:
        draw(layout, cell, "prBoundary", (0, 0, WIDTH, T.PITCH))

    # SHARED
    left, right = rails
    for y in (0, T.PITCH):
        draw(layout, cell, "Metal1", (left, y - 0.22, right, y + 0.22))
        draw(layout, cell, "Activ", (left, y - 0.15, right, y + 0.15))
        draw(layout, cell, "Cont", (left + 0.16, y - 0.08, left + 0.32, y + 0.08))

    # INSIDE
    inside = {
        "Activ": (1.00, 0.56, 1.40, 1.30),
        "GatPoly": (1.14, 0.40, 1.27, 1.50),
        "Cont": (1.02, 0.85, 1.18, 1.01),
        "Metal1": (1.00, 1.60, 1.20, 2.20),
        "Via1": (1.00, 2.40, 1.19, 2.59),
    }
    for layer, box in inside.items():
        if layer not in skip:
            draw(layout, cell, layer, box)
    if "Metal2" not in skip:
        draw(layout, cell, "Metal2", (0.62, 1.00, 0.82, 2.50))
        label(layout, cell, "Metal2", "A", 0.72, 1.75)
        draw(layout, cell, "Metal2", (1.50, 1.79, WIDTH, 1.99))
        label(layout, cell, "Metal2", "D0", 2.30, 1.89)
    return layout, cell


def probe(edge, distance):
    """A small square the given distance from one edge."""
    if edge == "left":
        return (distance, 2.70, distance + PROBE, 2.70 + PROBE)
    if edge == "right":
        return (WIDTH - distance - PROBE, 2.70, WIDTH - distance, 2.70 + PROBE)
    if edge == "bottom":
        return (1.70, distance, 1.70 + PROBE, distance + PROBE)
    return (1.70, T.PITCH - distance - PROBE, 1.70 + PROBE, T.PITCH - distance)


def rows(layout):
    return {(margin.layer, margin.rule): margin for margin in measure(layout)}


def shortfalls(layout):
    return [(margin.layer, margin.rule, margin.least, margin.edge)
            for margin in measure(layout) if not margin.ok]


def test_one_row_passes():
    layout, _ = one_row()
    table = measure(layout)
    assert [margin.layer for margin in table] == list(RULES) + ["Metal2"]
    assert all(margin.ok for margin in table)
    assert [(margin.required, margin.least, margin.edge) for margin in table] == [
        (0.105, 0.56, "bottom"),
        (0.09, 0.40, "bottom"),
        (0.09, 0.85, "bottom"),
        (0.09, 1.00, "left"),
        (0.11, 1.00, "left"),
        (0.105, 0.62, "left"),
        (0.48, 0.62, "left"),
    ]


# EACH EDGE
def limits():
    """Layer, the row that judges it, edge and margin for every probe that a shared band leaves."""
    for layer, (rule, spacing) in RULES.items():
        for edge in ("left", "right", "bottom", "top"):
            # Metal1 and Activ this close to a row line are rail and tap
            if layer in ("Metal1", "Activ") and edge in ("bottom", "top"):
                continue
            if layer == "Metal2" and edge == "left":
                yield layer, "left margin", edge, T.LEFT_MARGIN
            else:
                yield layer, rule, edge, spacing / 2


@pytest.mark.parametrize("layer, rule, edge, margin", list(limits()))
def test_shape_at_the_margin_passes(layer, rule, edge, margin):
    layout, cell = one_row()
    draw(layout, cell, layer, probe(edge, margin))
    found = rows(layout)[(layer, rule)]
    assert (found.least, found.edge, found.ok) == (pytest.approx(margin), edge, True)
    assert shortfalls(layout) == []


@pytest.mark.parametrize("layer, rule, edge, margin", list(limits()))
def test_shape_one_unit_closer_fails(layer, rule, edge, margin):
    layout, cell = one_row()
    draw(layout, cell, layer, probe(edge, margin - 0.001))
    assert shortfalls(layout) == [(layer, rule, pytest.approx(margin - 0.001), edge)]


# LAYERS ABOVE, measured where drawn
def test_no_metal3_no_row():
    layout, _ = one_row()
    assert not [margin for margin in measure(layout) if margin.layer in ABOVE]


@pytest.mark.parametrize("layer", list(ABOVE))
@pytest.mark.parametrize("edge", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("closer, ok", [(0, True), (0.001, False)])
def test_layer_above_at_and_inside_its_margin(layer, edge, closer, ok):
    layout, cell = one_row()
    rule, spacing = ABOVE[layer]
    draw(layout, cell, layer, probe(edge, spacing / 2 - closer))
    found = rows(layout)[(layer, rule)]
    assert (found.least, found.edge, found.ok) == (pytest.approx(spacing / 2 - closer), edge, ok)


# LEAST MARGIN
@pytest.mark.parametrize("left, bottom, expected", [
    (0.30, 0.20, (0.20, "bottom")),
    (0.20, 0.30, (0.20, "left")),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_least_margin_is_picked(left, bottom, expected, reverse):
    layout, cell = one_row()
    shapes = [probe("left", left), probe("bottom", bottom)]
    for box in reversed(shapes) if reverse else shapes:
        draw(layout, cell, "GatPoly", box)
    found = rows(layout)[("GatPoly", "Gat.b")]
    assert (found.least, found.edge) == (pytest.approx(expected[0]), expected[1])


# SHARED RAILS AND TAPS
def test_rails_and_taps_across_the_edges_pass():
    layout, _ = one_row(rails=(-0.30, WIDTH + 0.30))
    assert shortfalls(layout) == []


def test_strap_out_of_a_rail_fails():
    layout, cell = one_row()
    draw(layout, cell, "Metal1", (0, 0, 0.16, 0.60))
    assert shortfalls(layout) == [("Metal1", "M1.b", 0, "left")]


def test_contact_leaving_a_tap_band_fails():
    layout, cell = one_row()
    draw(layout, cell, "Cont", (0, 0.10, 0.16, 0.26))
    assert shortfalls(layout) == [("Cont", "Cnt.b", 0, "left")]


# OUTPUTS
def test_unlabelled_metal2_at_the_right_edge_fails():
    layout, cell = one_row()
    draw(layout, cell, "Metal2", (1.80, 2.70, WIDTH, 2.90))
    assert shortfalls(layout) == [("Metal2", "Mn.b", 0, "right")]


@pytest.mark.parametrize("right", [WIDTH, WIDTH + 0.20])
def test_labelled_output_at_the_right_edge_passes(right):
    layout, cell = one_row()
    draw(layout, cell, "Metal2", (1.80, 2.70, right, 2.90))
    label(layout, cell, "Metal2", "D1", 2.00, 2.80)
    assert shortfalls(layout) == []


def test_output_keeps_its_margin_from_the_top():
    layout, cell = one_row()
    draw(layout, cell, "Metal2", (1.80, 3.476, WIDTH, 3.676))
    label(layout, cell, "Metal2", "D1", 2.00, 3.576)
    assert shortfalls(layout) == [("Metal2", "Mn.b", pytest.approx(0.104), "top")]


def test_metal2_in_the_left_margin_fails():
    layout, cell = one_row()
    draw(layout, cell, "Metal2", (0.30, 2.70, 0.50, 3.20))
    assert shortfalls(layout) == [("Metal2", "left margin", pytest.approx(0.30), "left")]


# BAD INPUT
def two_tops():
    layout, _ = one_row()
    layout.create_cell("stray")
    return layout


def tall():
    layout, cell = one_row(boundary=False)
    draw(layout, cell, "prBoundary", (0, 0, WIDTH, T.PITCH + 0.48))
    return layout


@pytest.mark.parametrize("layout, reason", [
    (lambda: one_row(boundary=False)[0], "no prBoundary"),
    (lambda: one_row(skip=("Via1",))[0], "no Via1 to measure"),
    (lambda: one_row(skip=("Metal2",))[0], "no Metal2 to measure"),
    (two_tops, "2 top cells"),
    (tall, "not a whole number"),
])
def test_bad_layout_fails(layout, reason, tmp_path, capsys):
    with pytest.raises(MarginError, match=reason):
        measure(layout())

    gds = tmp_path / "one_row.gds"
    layout().write(str(gds))
    assert main([str(gds)]) == 1
    out, err = capsys.readouterr()
    assert (out, reason in err) == ("", True)


def test_missing_gds_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_unreadable_gds_fails(tmp_path, capsys):
    gds = tmp_path / "one_row.gds"
    gds.write_text("not a layout")
    assert main([str(gds)]) == 1
    assert "cannot read" in capsys.readouterr().err


# COMMAND
def test_command_prints_the_table(tmp_path, capsys):
    layout, _ = one_row()
    gds = tmp_path / "one_row.gds"
    layout.write(str(gds))
    assert main([str(gds)]) == 0
    out, err = capsys.readouterr()
    lines = out.splitlines()
    assert (lines[0], err) == (str(gds), "")
    assert len(lines) == 2 + len(RULES) + 1
    assert lines[2].split()[:6] == ["Activ", "Act.b", "0.21", "0.105", "0.560", "bottom"]


def test_command_fails_on_a_shortfall(tmp_path, capsys):
    layout, cell = one_row()
    draw(layout, cell, "Via1", probe("top", 0.109))
    gds = tmp_path / "one_row.gds"
    layout.write(str(gds))
    assert main([str(gds), str(gds)]) == 1
    out, err = capsys.readouterr()
    assert out.count("SHORT") == 2
    assert err.count("Via1 comes 0.109 um from the top edge where V1.b needs 0.110 um") == 2
