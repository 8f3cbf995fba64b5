from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from asdec import verilog
from asdec.cells import CELLS
from asdec.characterise import __main__ as characterise, decks, tables
from asdec.characterise.arcs import Arc, ArcError, arcs
from asdec.characterise.ngspice import CharacteriseError
from asdec.liberty import LibertyError, table, worst

ROOT = Path(__file__).resolve().parent.parent
SLICES = [name for name, cell in CELLS.items() if cell.outputs and cell.liberty]
TYPICAL = ROOT / "lib" / "asdec_typ_1p20V_25C.lib"
PERIPHERY_TYPICAL = ROOT / "lib" / "asdec_periphery_typ_1p20V_25C.lib"


def grid(value=1.0):
    return np.full((len(decks.SLEWS), len(decks.LOADS_STATIC)), value)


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


# ARCS
@pytest.mark.parametrize("cell", SLICES)
def test_every_decoder_output_has_one_sensitised_arc_per_input(cell):
    found = arcs(cell)
    assert len(found) == 2 * len(CELLS[cell].outputs)
    assert all(len(arc.side) == 1 for arc in found)


def test_lp_arcs_and_senses():
    found = {(arc.pin, arc.output): arc for arc in arcs("asdec_dec2to4_lp")}
    assert (found[("A", "D1")].when, found[("A", "D1")].sense) == ("B", "negative_unate")
    assert (found[("B", "D2")].when, found[("B", "D2")].sense) == ("A", "negative_unate")
    assert (found[("B", "D3")].when, found[("B", "D3")].sense) == ("A", "positive_unate")


def test_output_switched_both_ways_refused(monkeypatch):
    monkeypatch.setitem(CELLS, "xor_made_up", CELLS["asdec_dec2to4_lp"].__class__(
        "made up", 1, 1, outputs=(("Y", "A ^ B"),)))
    with pytest.raises(ArcError, match="both ways"):
        arcs("xor_made_up")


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
@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_pass_outputs_held_to_five_femtofarads(corner):
    library = parse_liberty((ROOT / "lib" / f"asdec_{corner}.lib").read_text())
    for cell in library.get_groups("cell"):
        name = cell.args[0]
        for pin in cell.get_groups("pin"):
            if pin["direction"] != "output":
                continue
            expected = 0.005 if pin.args[0] in CELLS[name].passed else 0.03
            assert float(pin["max_capacitance"]) == pytest.approx(expected), (name, pin.args[0])


@pytest.mark.parametrize("cell", SLICES)
def test_committed_specify_written_from_the_typical_liberty(cell):
    typical = PERIPHERY_TYPICAL if cell.startswith("asdec_postdec_") else TYPICAL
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
