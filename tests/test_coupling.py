import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from asdec import template as T
from asdec.cells import CELLS
from asdec.coupling import (CouplingError, femtofarads, largest, main, pair_coupling,
                            sidewall_coefficients, sidewall_estimate)
from asdec.magic import magicrc

CASES = Path(__file__).resolve().parent / "cases" / "coupling"
PENDING = CASES / "pending"
LP = "asdec_dec2to4_lp"
CMOS = "asdec_dec2to4_cmos"


def run(case, cell, capsys, pending="none"):
    code = main(["--netlists", str(CASES / case), "--pending", str(PENDING / pending), cell])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err


# LIMIT
def test_just_over_the_limit_fails(capsys):
    code, out, err = run("over", LP, capsys)
    assert code == 1
    assert out[-1] == f"{LP}  largest A B  1.001 fF  limit 1 fF  OVER"
    assert "A and B couple by more than 1 fF" in err


def test_just_under_the_limit_passes(capsys):
    code, out, err = run("under", LP, capsys)
    assert (code, err) == (0, "")
    assert out == [
        f"{LP}  A B  0.999 fF",
        f"{LP}  A AN  0.310 fF",
        f"{LP}  B AN  0.420 fF",
        f"{LP}  largest A B  0.999 fF  limit 1 fF  ok",
    ]


def test_both_terminal_orders_are_one_pair(capsys):
    # 0.6 fF as A B and 0.5 fF as b a, each under the limit alone
    code, out, _ = run("summed", LP, capsys)
    assert code == 1
    assert f"{LP}  A B  1.100 fF" in out


def test_only_the_cells_own_subckt_counts(capsys):
    code, out, err = run("two_subckts", LP, capsys)
    assert (code, err) == (0, "")
    assert out[:2] == [f"{LP}  A B  0.999 fF", f"{LP}  A AN  0.310 fF"]


@pytest.mark.parametrize("case, line", [
    ("largest_first", f"{CMOS}  largest A B  0.900 fF  limit 1 fF  ok"),
    ("largest_last", f"{CMOS}  largest AN BN  0.900 fF  limit 1 fF  ok"),
])
def test_largest_pair_is_picked(case, line, capsys):
    code, out, err = run(case, CMOS, capsys)
    assert (code, err) == (0, "")
    assert len(out) == 7
    assert out[-1] == line


@pytest.mark.parametrize("pairs, expected", [
    ([("A", "B", 0.4), ("A", "AN", 0.7)], ("A", "AN", 0.7)),
    ([("A", "AN", 0.7), ("A", "B", 0.4)], ("A", "AN", 0.7)),
])
def test_largest_in_either_order(pairs, expected):
    assert largest(pairs) == expected


# BAD INPUT
@pytest.mark.parametrize("case, cell, reason", [
    ("missing", LP, "cannot read"),
    ("wrong_name", LP, f"no .subckt {LP}"),
    ("unparsed", LP, "unparsed line: A an 3.1e-16"),
    ("not_a_number", LP, "capacitor value 3.1x-16 is not a number"),
    ("absent_net", LP, f".subckt {LP} has no net AN"),
    ("under", "asdec_dec3to8", "not a cell"),
])
def test_bad_input_fails(case, cell, reason, capsys):
    code, out, err = run(case, cell, capsys)
    assert (code, out) == (1, [])
    assert reason in err


def test_cell_without_tracks_fails(monkeypatch, capsys):
    monkeypatch.setitem(CELLS, LP, replace(CELLS[LP], tracks=()))
    code, out, err = run("under", LP, capsys)
    assert (code, out) == (1, [])
    assert "names no pair of track nets" in err


@pytest.mark.parametrize("value, expected", [
    ("2.95455e-15", 2.95455), ("0.56138f", 0.56138), ("561.38a", 0.56138), ("1.5E-15", 1.5),
    (".5F", 0.5), ("0.001p", 1.0),
])
def test_value(value, expected):
    assert femtofarads(value, "here") == pytest.approx(expected)


@pytest.mark.parametrize("value", ["2.9x-15", "1.5fF", "f", "-1e-15", "nan", "inf", "1e"])
def test_bad_value_fails(value):
    with pytest.raises(CouplingError, match="not a number"):
        femtofarads(value, "here")


# PENDING ROWS
def test_listed_miss_is_open(capsys):
    code, out, err = run("over", LP, capsys, pending="open")
    assert (code, err) == (0, "")
    assert out[-1] == f"{LP}  largest A B  1.001 fF  limit 1 fF  OPEN (brief:coupling:{LP})"


def test_listed_cell_that_meets_the_limit_fails(capsys):
    code, out, err = run("under", LP, capsys, pending="open")
    assert code == 1
    assert out[-1].endswith("ok")
    assert f"the row brief:coupling:{LP} must be removed" in err


def test_row_with_another_figure_fails(capsys):
    code, out, err = run("over", LP, capsys, pending="stale_figure")
    assert code == 1
    assert out[-1].endswith("OVER")
    assert "does not give the measured 1.001 fF" in err


@pytest.mark.parametrize("pending, reason", [
    ("no_reason", f"brief:coupling:{LP} gives no reason"),
    ("absent", "cannot read"),
])
def test_bad_pending_list_fails(pending, reason, capsys):
    code, out, err = run("under", LP, capsys, pending=pending)
    assert (code, out) == (1, [])
    assert reason in err


# SECOND CALCULATION
TECH = """extract
 style ngspice variants (),(lvs)
 units microns
variants ()
 defaultsidewall    allm1 metal1 28.735 -0.057
 defaultsidewall    allm2 metal2 40.0 -0.04
variants (lvs)
 defaultsidewall    allm2 metal2 99.0 0.5
variants *
 planeorder metal2 5
end
"""


def test_coefficients_come_from_the_default_variant(tmp_path):
    tech = tmp_path / "extract.tech"
    tech.write_text(TECH)
    assert sidewall_coefficients(tech) == (40.0, -0.04)
    assert sidewall_estimate(10, 0.84, tech) == pytest.approx(0.5)


@pytest.mark.parametrize("text, reason", [
    (TECH.replace(" defaultsidewall    allm2 metal2 40.0 -0.04\n", ""), "0 defaultsidewall lines"),
    (TECH.replace("variants (lvs)", "variants *"), "2 defaultsidewall lines"),
    (TECH.replace("40.0 -0.04", "forty -0.04"), "unparsed defaultsidewall line"),
])
def test_bad_tech_fails(text, reason, tmp_path):
    tech = tmp_path / "extract.tech"
    tech.write_text(text)
    with pytest.raises(CouplingError, match=reason):
        sidewall_coefficients(tech)


def test_missing_tech_fails(tmp_path):
    with pytest.raises(CouplingError, match="cannot read"):
        sidewall_coefficients(tmp_path / "extract.tech")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="no magicrc"):
        sidewall_estimate(10, 0.76)


def test_spacing_inside_offset_fails(tmp_path):
    tech = tmp_path / "extract.tech"
    tech.write_text(TECH)
    with pytest.raises(ValueError):
        sidewall_estimate(10, 0.04, tech)


LENGTH = 10.0
SPACINGS = (0.21, 0.76, 2.0)
SEPARATION = 20.0


def draw_pairs(path):
    """Pairs of labelled Metal2 lines, each pair beyond the extractor's side halo of the next."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pairs")
    metal = layout.layer(*T.LAYERS["Metal2"])
    text = layout.layer(*T.LAYERS["Metal2.text"])
    for index, spacing in enumerate(SPACINGS):
        left = index * SEPARATION
        for net, x in ((f"L{index}", left), (f"R{index}", left + T.PIN_WIDTH + spacing)):
            cell.shapes(metal).insert(db.DBox(x, 0, x + T.PIN_WIDTH, LENGTH))
            cell.shapes(text).insert(db.DText(net, db.DTrans(db.DVector(x + T.PIN_WIDTH / 2, LENGTH / 2))))
    layout.write(str(path))


def test_magic_agrees_with_the_sidewall_estimate(tmp_path):
    assert shutil.which("magic"), "magic is not on PATH"
    draw_pairs(tmp_path / "pairs.gds")
    (tmp_path / "extract.tcl").write_text(
        "gds read pairs.gds\nload pairs\nextract all\n"
        "ext2spice cthresh 0\next2spice subcircuit top on\next2spice\nquit -noprompt\n")

    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "extract.tcl"],
        cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    for index, spacing in enumerate(SPACINGS):
        [(_, _, extracted)] = pair_coupling(tmp_path / "pairs.spice", "pairs", (f"L{index}", f"R{index}"))
        assert extracted == pytest.approx(sidewall_estimate(LENGTH, spacing), rel=0.15)
