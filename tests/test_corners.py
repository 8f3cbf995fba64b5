import csv
import io
from pathlib import Path

import pytest

from asdec.bench import corners as bench_corners
from asdec.bench import leakage
from asdec.bench.common import BenchError, from_signoff, own_setting
from asdec.characterise import __main__ as characterise
from asdec.characterise.decks import Corner, corners
from asdec.characterise.ngspice import KIT, CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "corners"
CORNERS = ROOT / "signoff" / "corners.toml"
HOT = "fast_1p32V_125C"
COLD = "fast_1p32V_m40C"


# CORNERS FILE

def test_both_fast_corners_read():
    found = corners(CORNERS)
    assert list(found) == [HOT, COLD]
    assert found[HOT] == Corner(HOT, "ff", 1.32, 125.0)
    assert found[COLD] == Corner(COLD, "ff", 1.32, -40.0)
    assert {corner.section for corner in found.values()} == {"mos_ff"}


def test_cold_corner_matches_locked_limits():
    assert corners(CORNERS)[COLD] == corners(ROOT / "signoff" / "arrays.limits.toml")[COLD]


def test_ci_corners_not_in_corners_file():
    ci = set(corners(ROOT / "signoff" / "asdec.limits.toml")) | set(corners(ROOT / "signoff" / "periphery.limits.toml"))
    assert not ci & set(corners(CORNERS))


@pytest.mark.parametrize("case, message", [
    ("absent.toml", "cannot read"),
    ("garbled.toml", "cannot read"),
    ("missing_temp.toml", "without 'temp'"),
    ("vdd_word.toml", "unreadable"),
    ("process_unknown.toml", "process 'nokit'"),
    ("twice.toml", "given twice"),
    ("no_corner.toml", r"no \[\[corner\]\]"),
])
def test_bad_corners_file_fails(case, message):
    with pytest.raises(CharacteriseError, match=message):
        corners(CASES / case)


# COLD HOLD

def test_cold_corner_holds_longer():
    found = corners(CORNERS)
    assert leakage.hold(found[COLD]) == leakage.HOLD_COLD == 2e-3
    assert leakage.hold(found[HOT]) == leakage.HOLD == 200e-6


@pytest.mark.parametrize("temp, hold", [(0.0, leakage.HOLD), (-0.5, leakage.HOLD_COLD)])
def test_cold_hold_starts_below_zero(temp, hold):
    assert leakage.hold(Corner("edge", "ff", 1.32, temp)) == hold


# HEADER NOTE

def test_note_names_make_corners():
    assert characterise.note("make corners").endswith("regenerate it with make corners")


def test_note_of_make_lib_unchanged():
    committed = (ROOT / "lib" / "asdec_periphery_typ_1p20V_25C.lib").read_text()
    assert characterise.note("make lib") in committed


def test_note_of_another_target_fails():
    with pytest.raises(CharacteriseError, match="make nothing"):
        characterise.note("make nothing")
    with pytest.raises(SystemExit):
        characterise.main(["--limits", str(CORNERS), "--made-by", "make nothing", "asdec_postdec_nor2"])


def test_unknown_corner_fails(capsys):
    assert characterise.main(["--limits", str(CORNERS), "--corner", "nokit_corner", "asdec_postdec_nor2"]) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err


# BENCH SETTING

@pytest.fixture
def kit(tmp_path, monkeypatch):
    models = tmp_path / "pdk" / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    models.parent.mkdir(parents=True)
    models.write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path


def test_bench_setting_round_trip(kit):
    setting = own_setting("kit_nor2", CORNERS, COLD, kit / "kit_nor2.spice", kit / "bench" / "leakage_kit_nor2")
    header = Path(setting.header).read_text()
    assert " mos_ff" in header and ".temp -40" in header and ".param vdd=1.32" in header
    again = from_signoff("kit_nor2", bench_corners.environment(setting, base={}))
    assert again.corner == setting.corner
    assert again.netlist == Path(setting.netlist).resolve()


def test_bench_setting_unknown_corner_fails(kit):
    with pytest.raises(BenchError, match="no corner typ_1p20V_25C"):
        own_setting("kit_nor2", CORNERS, "typ_1p20V_25C", kit / "kit_nor2.spice", kit / "bench" / "x")


# PRINTED FIGURES

def test_figures_read():
    found = dict(bench_corners.figures((CASES / "leakage_printed.txt").read_text()))
    assert found["leakage_01_pA"] == 444.685
    assert found["z_0_from_dc_mV"] == 0.5
    assert len(found) == 7


@pytest.mark.parametrize("case, message", [
    ("printed_twice.txt", "printed twice"),
    ("printed_word.txt", "not a number"),
    ("printed_nan.txt", "not finite"),
    ("printed_none.txt", "no figure"),
])
def test_bad_figures_fail(case, message):
    with pytest.raises(BenchError, match=message):
        bench_corners.figures((CASES / case).read_text())


@pytest.mark.parametrize("name, figure, unit", [
    ("delay_ps", "delay", "ps"),
    ("agreement_pct", "agreement", "%"),
    ("leakage_10_pA", "leakage_10", "pA"),
    ("swing_y0_low", "swing_y0_low", "VDD"),
    ("errors", "errors", ""),
])
def test_units(name, figure, unit):
    assert bench_corners.split(name) == (figure, unit)


def test_table(tmp_path):
    rows = [("kit_nor2", COLD, "leakage", "leakage_00", "pA", 244.048)]
    path = bench_corners.write_table(tmp_path / "figures.csv", rows)
    read = list(csv.DictReader(io.StringIO(path.read_text())))
    assert read == [{"cell": "kit_nor2", "corner": COLD, "bench": "leakage", "figure": "leakage_00",
                     "value": "244.048", "unit": "pA"}]
