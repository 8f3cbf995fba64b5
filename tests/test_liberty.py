from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell as select

from asdec import verilog
from asdec.cells import CELLS
from asdec.characterise import __main__ as characterise, decks, tables
from asdec.characterise.arcs import THREE_STATE, Arc, ArcError, arcs, held, states
from asdec.characterise.ngspice import CharacteriseError
from asdec.liberty import LibertyError, cell_group, library, table, worst

ROOT = Path(__file__).resolve().parent.parent
SLICES = [name for name, cell in CELLS.items() if cell.outputs and cell.liberty]
DECODERS = [name for name in SLICES if name.startswith(("asdec_dec2to4_", "asdec_postdec_"))]
TYPICAL = ROOT / "lib" / "asdec_typ_1p20V_25C.lib"
PERIPHERY_TYPICAL = ROOT / "lib" / "asdec_periphery_typ_1p20V_25C.lib"
CORNER = decks.Corner("typ_1p20V_25C", "tt", 1.2, 25)


def grid(value=1.0, loads=decks.LOADS_STATIC):
    return np.full((len(decks.SLEWS), len(loads)), value)


# TABLES
def test_table_with_a_point_missing_refused():
    values = grid()
    values[2, 3] = np.nan
    with pytest.raises(LibertyError, match="a point is missing"):
        table("cell_rise", "delay", decks.LOADS_STATIC, values)


def test_table_of_the_wrong_size_refused():
    with pytest.raises(LibertyError, match="points, not"):
        table("cell_rise", "delay", decks.LOADS_STATIC, grid()[:, :4])


def test_table_with_loads_of_no_template_refused():
    with pytest.raises(LibertyError, match="no table template"):
        table("cell_rise", "delay", (0.001, 0.002, 0.003, 0.004, 0.005), grid())


# WORST OF TWO SIDE STATES
@pytest.mark.parametrize("first, second", [(0.05, 0.07), (0.07, 0.05)])
def test_worst_of_two_side_states_kept_in_either_order(first, second):
    a, b = grid(first), grid(second)
    a[0, 0], b[0, 0] = second, first
    kept = worst(a, b)
    assert kept[1, 1] == pytest.approx(0.07)
    assert kept[0, 0] == pytest.approx(0.07)


def entry(when, delay):
    found = {kind: grid(delay) for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    return {"related_pin": "S", "sense": "positive_unate", "when": when, "loads": decks.LOADS_STATIC,
            "tables": found, "rise_power": grid(delay), "fall_power": grid(delay)}


@pytest.mark.parametrize("order", [(0.04, 0.09), (0.09, 0.04)])
def test_merged_arc_keeps_the_slower_side_state_and_drops_its_when(order):
    kept = tables.merged([entry("A0 & !A1", order[0]), entry("!A0 & A1", order[1])])
    assert kept["when"] == ""
    assert kept["tables"]["cell_rise"][4, 4] == pytest.approx(0.09)
    assert kept["fall_power"][0, 0] == pytest.approx(0.09)


def test_merged_arc_of_both_senses_refused():
    other = entry("!A0", 0.04)
    other["sense"] = "negative_unate"
    with pytest.raises(CharacteriseError, match="both ways"):
        tables.merged([entry("A0", 0.04), other])


@pytest.mark.parametrize("order", [(0.04, 0.09), (0.09, 0.04)])
def test_select_of_both_senses_keeps_a_group_for_each_side_state(order):
    rising, falling = entry("!A0 & A1", order[0]), entry("A0 & !A1", order[1])
    falling["sense"] = "negative_unate"
    kept = tables.arcs_of_pin([rising, falling])
    assert [(found["when"], found["sense"]) for found in kept] == [
        ("!A0 & A1", "positive_unate"), ("A0 & !A1", "negative_unate")]
    assert [found["tables"]["cell_rise"][0, 0] for found in kept] == list(order)


def test_pin_of_one_sense_merged_into_one_group():
    kept = tables.arcs_of_pin([entry("!A1 & !S", 0.04), entry("A1 & !S", 0.05)])
    assert len(kept) == 1
    assert kept[0]["when"] == ""


# ARCS
@pytest.mark.parametrize("cell", DECODERS)
def test_every_decoder_output_has_one_sensitised_arc_per_input(cell):
    found = arcs(cell)
    assert len(found) == 2 * len(CELLS[cell].outputs)
    assert all(len(arc.side) == 1 for arc in found)


def test_mux_arcs_of_one_sense_and_of_both():
    found = [(arc.pin, arc.when, arc.sense) for arc in arcs("asdec_mux2_tg")]
    assert found == [
        ("A0", "!A1 & !S", "positive_unate"), ("A0", "A1 & !S", "positive_unate"),
        ("A1", "!A0 & S", "positive_unate"), ("A1", "A0 & S", "positive_unate"),
        ("S", "!A0 & A1", "positive_unate"), ("S", "A0 & !A1", "negative_unate"),
    ]


def test_line_driver_arcs():
    found = [(arc.pin, arc.when, arc.kind, arc.positive, arc.level) for arc in arcs("asdec_linedrv_tri")]
    assert found == [
        ("A", "OE", "combinational", True, None),
        ("OE", "!A", THREE_STATE, True, 0),
        ("OE", "A", THREE_STATE, True, 1),
    ]
    assert [dict(state) for state in states("asdec_linedrv_tri")] == [
        {"A": 0, "OE": 0}, {"A": 0, "OE": 1}, {"A": 1, "OE": 0}, {"A": 1, "OE": 1}]


def test_kit_buffer_enabled_by_a_low_pin():
    found = [arc for arc in arcs("sg13g2_ebufn_2") if arc.kind == THREE_STATE]
    assert {(arc.pin, arc.positive, arc.sense) for arc in found} == {("TE_B", False, "negative_unate")}


def test_lp_arcs_and_senses():
    found = {(arc.pin, arc.output): arc for arc in arcs("asdec_dec2to4_lp")}
    assert (found[("A", "D1")].when, found[("A", "D1")].sense) == ("B", "negative_unate")
    assert (found[("B", "D2")].when, found[("B", "D2")].sense) == ("A", "negative_unate")
    assert (found[("B", "D3")].when, found[("B", "D3")].sense) == ("A", "positive_unate")


def test_output_switched_both_ways_gives_an_arc_for_each_side_state(monkeypatch):
    monkeypatch.setitem(CELLS, "xor_made_up", CELLS["asdec_dec2to4_lp"].__class__(
        "made up", 1, 1, outputs=(("Y", "A ^ B"),)))
    found = [(arc.pin, arc.when, arc.sense) for arc in arcs("xor_made_up") if arc.pin == "A"]
    assert found == [("A", "!B", "positive_unate"), ("A", "B", "negative_unate")]


def test_three_state_output_without_function_refused(monkeypatch):
    monkeypatch.setitem(CELLS, "tri_made_up", CELLS["asdec_dec2to4_lp"].__class__(
        "made up", 1, 1, outputs=(("Y", "A"),), three_state=(("Z", "!OE"),)))
    with pytest.raises(ArcError, match="no function"):
        arcs("tri_made_up")


def test_garbled_three_state_condition_refused(monkeypatch):
    monkeypatch.setitem(CELLS, "tri_made_up", CELLS["asdec_dec2to4_lp"].__class__(
        "made up", 1, 1, outputs=(("Y", "A"),), three_state=(("Y", "!OE &"),)))
    with pytest.raises(ArcError, match="unreadable"):
        arcs("tri_made_up")


def test_cmos_demux_arcs():
    found = [(arc.pin, arc.output, arc.when, arc.sense) for arc in arcs("asdec_demux2_cmos")]
    assert found == [
        ("A", "Y0", "!S", "positive_unate"), ("S", "Y0", "A", "negative_unate"),
        ("A", "Y1", "S", "positive_unate"), ("S", "Y1", "A", "positive_unate"),
    ]


def test_outputs_held_to_a_reduced_swing_have_no_arcs():
    assert held("asdec_demux2_pt") == ["Y0", "Y1"]
    assert arcs("asdec_demux2_pt") == []
    assert held("asdec_demux2_cmos") == []


def with_swing(monkeypatch, swing):
    monkeypatch.setitem(CELLS, "demux_made_up", CELLS["asdec_demux2_cmos"].__class__(
        "made up", 7, 7, outputs=CELLS["asdec_demux2_cmos"].outputs, swing=swing))
    return "demux_made_up"


@pytest.mark.parametrize("swing, reduced", [
    ((0.1, 0.9), False),
    ((0.0, 1.0), False),
    ((0.1, 0.9 - 1e-9), True),
    ((0.1 + 1e-9, 0.9), True),
])
def test_swing_just_inside_the_full_margin_is_reduced(monkeypatch, swing, reduced):
    cell = with_swing(monkeypatch, swing)
    assert held(cell) == (["Y0", "Y1"] if reduced else [])
    assert (arcs(cell) == []) == reduced


@pytest.mark.parametrize("swing", [
    (0.55, 0.1), (0.5, 0.5), (-1e-9, 0.55), (0.1, 1 + 1e-9),
    (0.1,), (0.1, 0.55, 0.9), ("0.1", 0.55), (0.1, None), (True, 0.55), (0.1, float("nan")), None,
])
def test_garbled_swing_refused(monkeypatch, swing):
    cell = with_swing(monkeypatch, swing)
    with pytest.raises(ArcError, match="swing"):
        arcs(cell)


def test_garbled_swing_fails_before_any_run(monkeypatch, tmp_path, capsys):
    with_swing(monkeypatch, (0.6, 0.55))
    netlist = tmp_path / "demux_made_up.spice"
    netlist.write_text(".subckt demux_made_up A S Y0 Y1 VDD VSS\n.ends\n")
    code = characterise.main(["--limits", str(ROOT / "signoff/periphery.limits.toml"),
                              "--netlists", str(tmp_path), "--out", str(tmp_path / "lib"),
                              "--work", str(tmp_path / "char"), "demux_made_up"])
    assert code == 1
    assert "swing (0.6, 0.55)" in capsys.readouterr().err


def test_reduced_swing_cell_runs_its_inputs_and_leakage_only(tmp_path):
    netlist = ROOT / "schematic" / "asdec_demux2_pt.spice"
    found = [(label, kind) for label, _, kind in tables.jobs("asdec_demux2_pt", CORNER, netlist, tmp_path)]
    assert found == [
        ("typ_1p20V_25C asdec_demux2_pt A capacitance (('S', 0),)", "capacitance"),
        ("typ_1p20V_25C asdec_demux2_pt A capacitance (('S', 1),)", "capacitance"),
        ("typ_1p20V_25C asdec_demux2_pt S capacitance (('A', 0),)", "capacitance"),
        ("typ_1p20V_25C asdec_demux2_pt S capacitance (('A', 1),)", "capacitance"),
        ("typ_1p20V_25C asdec_demux2_pt leakage", "leakage"),
    ]


# THREE-STATE TABLES
def enabled_run(level, value, positive=True):
    arc = Arc("asdec_linedrv_tri", "OE", "Z", (("A", level),), positive, THREE_STATE, level)
    points = {"enable": {}, "disable": {}}
    for i in range(len(decks.SLEWS)):
        for j, load in enumerate(decks.LOADS_LINE):
            points["enable"][(i, j)] = {"delay": value, "slew": value, "supply": value, "leakage": 0.0,
                                        "inputs": 0.0, "load": load, "ramp": 0.0}
            points["disable"][(i, j)] = {"delay": value / 2, "slew": value / 4}
    return {"arc": arc, "loads": decks.LOADS_LINE, "points": points}


PIN = {"rise_capacitance": 0.007, "fall_capacitance": 0.007, "capacitance": 0.007}


@pytest.mark.parametrize("order", [(0.1, 0.3), (0.3, 0.1)])
def test_enable_keeps_the_slower_run_of_a_level(order):
    runs = [enabled_run(1, order[0]), enabled_run(1, order[1]), enabled_run(0, 0.2)]
    enable, disable = tables.three_state_entries(runs, PIN, 1.2)
    assert enable["tables"]["cell_rise"][2, 2] == pytest.approx(0.3)
    assert disable["tables"]["cell_fall"][2, 2] == pytest.approx(0.15)
    assert enable["tables"]["cell_fall"][2, 2] == pytest.approx(0.2)
    assert disable["tables"]["cell_rise"][2, 2] == pytest.approx(0.1)


def test_enable_and_disable_groups():
    enable, disable = tables.three_state_entries([enabled_run(0, 0.2), enabled_run(1, 0.3)], PIN, 1.2)
    assert (enable["timing_type"], enable["sense"], enable["when"]) == ("three_state_enable", "positive_unate", "")
    assert (disable["timing_type"], disable["sense"]) == ("three_state_disable", "negative_unate")
    assert sorted(disable["tables"]) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    # the load's C V^2 comes off where VDD charged it, on the rising output alone
    assert enable["fall_power"][0, 4] == pytest.approx(0.2)
    assert enable["rise_power"][0, 4] == pytest.approx(0.3 - 0.3 * 1.2 ** 2)


def test_enable_at_one_level_only_refused():
    with pytest.raises(CharacteriseError, match="at level 1 only"):
        tables.three_state_entries([enabled_run(1, 0.2)], PIN, 1.2)


def test_line_driver_output_takes_the_line_loads():
    assert tables.loads("asdec_linedrv_tri", "Z") == decks.LOADS_LINE
    assert tables.loads("asdec_mux2_tg", "Y") == decks.LOADS_PASSED
    assert tables.loads("asdec_postdec_nor2", "Y") == decks.LOADS_STATIC


@pytest.mark.parametrize("positive", [True, False])
def test_pulls_never_meet_the_enabling_edge(positive):
    arc = Arc("sg13g2_ebufn_2", "TE_B", "Z", (("A", 1),), positive, THREE_STATE, 1)
    slew, load = decks.SLEWS[2], decks.LOADS_LINE[3]
    enable, disable, middle, stop = decks.enable_edges(arc, slew, load)
    precharge, hold = (np.array(text.split(), dtype=float).reshape(-1, 2) for text in decks.pulls(arc, slew, load))

    def level(points, time):
        return np.interp(time * 1e-9, points[:, 0], points[:, 1])

    assert level(precharge, enable - decks.RELEASE - 0.02) == 1
    assert level(precharge, enable - decks.RELEASE / 2) == 0
    assert level(hold, enable) == 0 and level(hold, middle - 0.01 if positive else stop) == 0
    assert level(hold, disable) == 1
    assert level(precharge, disable) == 0
    assert (enable < disable) == positive


def test_enable_deck_holds_the_output_at_mid_rail_and_precharges_to_the_other():
    arc = Arc("asdec_linedrv_tri", "OE", "Z", (("A", 1),), True, THREE_STATE, 1)
    netlist = ROOT / "schematic" / "asdec_linedrv_tri.spice"
    deck = decks.enable_deck(arc, CORNER, netlist, decks.LOADS_LINE)
    assert "bprecharge z_line 0 i = v(precharge) * (v(z_line) - 0) / 100" in deck
    assert "bhold z_line 0 i = v(hold) * (v(z_line) - 0.6) / 100" in deck
    assert "xcell in_a in_oe z vdd vss asdec_linedrv_tri" in deck
    assert deck.count("tran ") == len(decks.SLEWS) * len(decks.LOADS_LINE)


def test_line_driver_output_capacitance_measured_floating_at_both_levels(tmp_path):
    netlist = ROOT / "schematic" / "asdec_linedrv_tri.spice"
    labels = [label for label, _, kind in tables.jobs("asdec_linedrv_tri", CORNER, netlist, tmp_path)
              if kind == "capacitance" and " Z " in label]
    assert labels == ["typ_1p20V_25C asdec_linedrv_tri Z capacitance (('A', 0), ('OE', 0))",
                      "typ_1p20V_25C asdec_linedrv_tri Z capacitance (('A', 1), ('OE', 0))"]


def combinational_run(value):
    arc = Arc("asdec_linedrv_tri", "A", "Z", (("OE", 1),), True)
    point = {"delay": value, "slew": value, "supply": value, "leakage": 0.0, "inputs": 0.0, "ramp": 0.0}
    points = {edge: {(i, j): point | {"load": load} for i in range(len(decks.SLEWS))
                     for j, load in enumerate(decks.LOADS_LINE)} for edge in ("rise", "fall")}
    return {"arc": arc, "loads": decks.LOADS_LINE, "points": points}


def measured(pin, side, rise, fall):
    return {"pin": pin, "side": side, "rise": rise, "fall": fall}


@pytest.mark.parametrize("order", [(0.002, 0.003), (0.003, 0.002)])
def test_line_driver_output_keeps_the_larger_floating_capacitance(order):
    capacitances = [measured("A", (("OE", 0),), 0.007, 0.007), measured("OE", (("A", 0),), 0.007, 0.007),
                    measured("Z", (("A", 0), ("OE", 0)), order[0], order[1]),
                    measured("Z", (("A", 1), ("OE", 0)), order[1], order[0])]
    runs = [combinational_run(0.1), enabled_run(0, 0.2), enabled_run(1, 0.3)]
    content = tables.assemble("asdec_linedrv_tri", CORNER, runs, capacitances, [((("A", 0), ("OE", 0)), 100.0)])
    output = content["outputs"]["Z"]
    assert output["capacitance"] == output["rise_capacitance"] == output["fall_capacitance"] == 0.003
    assert output["three_state"] == "!OE" and output["max_capacitance"] == 0.3
    assert sorted(content["inputs"]) == ["A", "OE"]
    assert [entry["timing_type"] for entry in output["timing"]] == [
        "combinational", "three_state_enable", "three_state_disable"]
    assert [entry["related_pin"] for entry in output["power"]] == ["A", "OE"]


# LIBERTY OF A THREE-STATE OUTPUT
def line_driver(capacitance=0.002):
    enable, disable = tables.three_state_entries([enabled_run(0, 0.2), enabled_run(1, 0.3)], PIN, 1.2)
    combinational = {"related_pin": "A", "sense": "positive_unate", "timing_type": "combinational", "when": "OE",
                     "loads": decks.LOADS_LINE,
                     "tables": {kind: grid(0.1, decks.LOADS_LINE) for kind in
                                ("cell_rise", "cell_fall", "rise_transition", "fall_transition")},
                     "rise_power": grid(0.1, decks.LOADS_LINE), "fall_power": grid(0.1, decks.LOADS_LINE)}
    output = {"function": "A", "three_state": "!OE", "max_capacitance": 0.3,
              "timing": [combinational, enable, disable], "power": [combinational, enable]}
    if capacitance is not None:
        output |= {"capacitance": capacitance, "rise_capacitance": capacitance, "fall_capacitance": capacitance}
    return {"inputs": {"A": PIN, "OE": PIN}, "outputs": {"Z": output},
            "leakage": [("!A & !OE", 100.0)], "cell_leakage": 100.0}


@pytest.mark.parametrize("capacitance", [None, 0.0, -1e-6, float("nan")])
def test_three_state_output_without_capacitance_refused(capacitance):
    with pytest.raises(LibertyError, match="three-state output Z has no capacitance"):
        cell_group("asdec_linedrv_tri", 19.96, line_driver(capacitance))


def test_three_state_output_written():
    group = cell_group("asdec_linedrv_tri", 19.96, line_driver(1e-6))
    pin = [found for found in group.get_groups("pin") if found.args[0] == "Z"][0]
    assert str(pin["three_state"]).strip('"') == "!OE"
    assert float(pin["capacitance"]) == pytest.approx(1e-6)
    kinds = [str(found["timing_type"]) for found in pin.get_groups("timing")]
    assert kinds == ["combinational", "three_state_enable", "three_state_disable"]


def test_library_holds_the_templates_its_cells_use():
    text = str(library("made_up", CORNER, {"asdec_linedrv_tri": (19.96, line_driver())}, "a case"))
    assert "delay_line" in text and "energy_line" in text
    assert "delay_static" not in text and "delay_passed" not in text


def test_specify_of_a_line_driver():
    text = str(library("made_up", CORNER, {"asdec_linedrv_tri": (19.96, line_driver())}, "a case"))
    lines = verilog.paths(parse_liberty(text), "asdec_linedrv_tri")
    # 01, 10, 0z, z1, 1z and z0: the enable's rise and fall, the disable's leaving 0 and 1
    assert lines == ["\t\tif (OE) (A => Z) = (0.1000, 0.1000);",
                     "\t\t(OE => Z) = (0.3000, 0.2000, 0.1000, 0.3000, 0.1500, 0.2000);"]


def test_specify_of_an_enable_without_its_disable_refused():
    content = line_driver()
    content["outputs"]["Z"]["timing"].pop()
    text = str(library("made_up", CORNER, {"asdec_linedrv_tri": (19.96, content)}, "a case"))
    with pytest.raises(verilog.VerilogError, match="no three_state_disable"):
        verilog.paths(parse_liberty(text), "asdec_linedrv_tri")


# LIBERTY OF OUTPUTS HELD TO A REDUCED SWING
DEMUX_LEAKAGE = [((("A", a), ("S", b)), 100.0 + 10 * (2 * a + b)) for a in (0, 1) for b in (0, 1)]


def demux_capacitances(a_rise=0.003, a_fall=0.002):
    return [measured("A", (("S", 0),), a_rise, a_fall), measured("A", (("S", 1),), a_fall, a_rise),
            measured("S", (("A", 0),), 0.006, 0.006), measured("S", (("A", 1),), 0.006, 0.006)]


@pytest.mark.parametrize("order", [(0.003, 0.002), (0.002, 0.003)])
def test_reduced_swing_cell_keeps_its_input_capacitance(order):
    content = tables.assemble("asdec_demux2_pt", CORNER, [], demux_capacitances(*order), DEMUX_LEAKAGE)
    assert content["inputs"]["A"] == {"rise_capacitance": 0.003, "fall_capacitance": 0.003, "capacitance": 0.003}
    assert content["inputs"]["S"]["capacitance"] == 0.006
    assert content["outputs"]["Y0"] == {"function": "A & !S", "held": True, "timing": [], "power": []}
    assert content["cell_leakage"] == pytest.approx(115.0)
    assert [state for state, _ in content["leakage"]] == ["!A & !S", "!A & S", "A & !S", "A & S"]


def test_reduced_swing_cell_without_an_input_capacitance_refused():
    capacitances = [found for found in demux_capacitances() if found["pin"] != "S"]
    with pytest.raises(CharacteriseError, match="no capacitance measured on S"):
        tables.assemble("asdec_demux2_pt", CORNER, [], capacitances, DEMUX_LEAKAGE)


def test_arc_run_to_an_output_held_to_a_reduced_swing_refused():
    run = combinational_run(0.1)
    run["arc"] = Arc("asdec_demux2_pt", "A", "Y1", (("S", 1),), True)
    with pytest.raises(CharacteriseError, match="held to a reduced swing"):
        tables.assemble("asdec_demux2_pt", CORNER, [run], demux_capacitances(), DEMUX_LEAKAGE)


def demux_library(cell="asdec_demux2_pt"):
    content = tables.assemble("asdec_demux2_pt", CORNER, [], demux_capacitances(), DEMUX_LEAKAGE)
    return str(library("made_up", CORNER, {cell: (12.7, content)}, "a case"))


def test_output_held_to_a_reduced_swing_written_with_a_direction_only():
    group = select(parse_liberty(demux_library()), "asdec_demux2_pt")
    pins = {pin.args[0]: pin for pin in group.get_groups("pin")}
    for name in ("Y0", "Y1"):
        assert sorted(attribute.name for attribute in pins[name].attributes) == ["direction", "function"]
        assert pins[name].groups == []
    assert [float(pins[name]["capacitance"]) for name in ("A", "S")] == [0.003, 0.006]
    assert len(group.get_groups("leakage_power")) == 4
    assert float(group["cell_leakage_power"]) == pytest.approx(115.0)


def test_library_of_outputs_held_to_a_reduced_swing_has_no_template():
    assert "lu_table_template" not in demux_library()


@pytest.mark.parametrize("extra", [{"max_capacitance": 0.005}, {"timing": [entry("", 0.1)]}])
def test_output_held_to_a_reduced_swing_with_an_arc_or_a_load_refused(extra):
    content = tables.assemble("asdec_demux2_pt", CORNER, [], demux_capacitances(), DEMUX_LEAKAGE)
    content["outputs"]["Y1"] |= extra
    with pytest.raises(LibertyError, match="Y1 is held to a reduced swing"):
        cell_group("asdec_demux2_pt", 12.7, content)


def test_specify_of_outputs_held_to_a_reduced_swing_is_none():
    assert verilog.paths(parse_liberty(demux_library()), "asdec_demux2_pt") == []
    model = "module m (A);\n\tinput A;\n\n\t// SPECIFY, written by asdec.verilog from x.lib\n" \
            "\tspecify\n\t\t(A => Y) = (1, 1);\n\tendspecify\n\nendmodule\n"
    assert verilog.rewrite(model, "m", "x.lib", []) == "module m (A);\n\tinput A;\n\nendmodule\n"


def test_specify_of_a_cell_with_no_arc_and_full_swing_refused():
    with pytest.raises(verilog.VerilogError, match="no timing arc"):
        verilog.paths(parse_liberty(demux_library("asdec_demux2_cmos")), "asdec_demux2_cmos")


# RUNS
def test_missing_netlist_fails(tmp_path, capsys):
    code = characterise.main(["--limits", str(ROOT / "signoff/asdec.limits.toml"),
                              "--netlists", str(tmp_path), "--out", str(tmp_path / "lib"),
                              "--work", str(tmp_path / "char"), "asdec_dec2to4_lp"])
    assert code == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    code = characterise.main(["--limits", str(ROOT / "signoff/asdec.limits.toml"), "--corner", "nokit_tt",
                              "--work", str(tmp_path), "asdec_dec2to4_lp"])
    assert code == 1
    assert "no corner nokit_tt" in capsys.readouterr().err


def fake_run(log):
    def run(deck, folder, **_):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ngspice.log").write_text(log)
        return log
    return run


def test_leakage_of_every_state_read(tmp_path, monkeypatch):
    log = "".join(f"leakage_{index} = {index + 1}e-10\n" for index in range(4))
    monkeypatch.setattr(tables.ngspice, "run", fake_run(log))
    netlist = ROOT / "tests/cases/count/good/asdec_dec2to4_lp.spice"
    found = tables.leakage_run("asdec_dec2to4_lp", decks.Corner("typ", "tt", 1.2, 25), netlist, tmp_path)
    assert [value for _, value in found] == pytest.approx([100, 200, 300, 400])


@pytest.mark.parametrize("log, reason", [
    ("leakage_0 = 1e-10\nleakage_1 = 1e-10\nleakage_2 = 1e-10\n", "not all 4"),
    ("leakage_0 = 1e-10\nleakage_1 = 1e-10\nleakage_2 = 1e-10\nleakage_3 = nan?\n", "not a number"),
    ("", "not all 4"),
])
def test_leakage_missing_or_garbled_fails(tmp_path, monkeypatch, log, reason):
    monkeypatch.setattr(tables.ngspice, "run", fake_run(log))
    netlist = ROOT / "tests/cases/count/good/asdec_dec2to4_lp.spice"
    with pytest.raises(CharacteriseError, match=reason):
        tables.leakage_run("asdec_dec2to4_lp", decks.Corner("typ", "tt", 1.2, 25), netlist, tmp_path)


# COMMITTED VIEWS
@pytest.mark.parametrize("prefix", ["asdec", "asdec_periphery"])
@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_pass_outputs_held_to_five_femtofarads(prefix, corner):
    library = parse_liberty((ROOT / "lib" / f"{prefix}_{corner}.lib").read_text())
    for cell in library.get_groups("cell"):
        name = cell.args[0]
        for pin in cell.get_groups("pin"):
            if pin["direction"] != "output":
                continue
            if pin.args[0] in held(name):
                assert "max_capacitance" not in [found.name for found in pin.attributes], (name, pin.args[0])
                assert not pin.get_groups("timing"), (name, pin.args[0])
                continue
            expected = tables.loads(name, pin.args[0])[-1]
            assert float(pin["max_capacitance"]) == pytest.approx(expected), (name, pin.args[0])


@pytest.mark.parametrize("cell", SLICES)
def test_committed_specify_written_from_the_typical_liberty(cell):
    typical = TYPICAL if cell.startswith("asdec_dec2to4_") else PERIPHERY_TYPICAL
    library = parse_liberty(typical.read_text())
    text = (ROOT / "verilog" / f"{cell}.v").read_text()
    assert verilog.rewrite(text, cell, typical.name, verilog.paths(library, cell)) == text


def test_specify_condition_of_a_product_of_pins():
    assert verilog.condition('"!A & B"') == "if (!A && B) "
    assert verilog.condition("") == ""


def test_specify_condition_that_is_no_product_refused():
    with pytest.raises(verilog.VerilogError, match="not a product"):
        verilog.condition('"A | B"')


def test_model_without_endmodule_refused():
    with pytest.raises(verilog.VerilogError, match="endmodule"):
        verilog.rewrite("module x (A);\n\tinput A;\n", "x", "lib", ["\t\t(A => Y) = (1, 1);"])


def test_arc_label_names_its_side_state():
    arc = Arc("asdec_dec2to4_lp", "A", "D0", (("B", 0),), False)
    assert arc.label == "asdec_dec2to4_lp A->D0 when !B"
