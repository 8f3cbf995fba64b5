from pathlib import Path

import pytest

from asdec.bench import check_capacitance as check
from asdec.bench.common import BenchError
from asdec.characterise.decks import Corner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "check_capacitance"
MODELS = CASES / "models"
TYP = Corner("typ_1p20V_25C", "tt", 1.2, 25)
EPSILON_0 = 8.8541878176e-12


def terms_of(netlist="asdec_linedrv_tri.spice"):
    found = check.hand_terms(CASES / netlist, check.CELL, check.OUTPUT, TYP, MODELS)
    return {item.name: (item, terms) for item, terms in found}


# HAND FIGURE ON ROUND-NUMBER PARAMETERS

def test_drain_terms_of_a_two_finger_nmos():
    item, terms = terms_of()["XN5"]
    assert (item.fingers, item.pre_layout) == (2, 0)
    # gate edge of two fingers of 0.74 um, each 0.02 um wider by wot = -0.01 um
    assert terms.bottom == pytest.approx(2.0 * 1e-3 * 0.2812e-12)
    assert terms.gate_edge == pytest.approx(3e-11 * 1.52e-6)
    assert terms.sidewall == pytest.approx(2e-11 * (2.24e-6 - 1.52e-6))
    # lov of a laid-out device, 0.01 um of the overlap width taken back by dwq
    assert terms.overlap == pytest.approx(2 * EPSILON_0 * 4.0 * 0.75e-6 * 2e-8 / 2e-9)
    assert terms.fringe == pytest.approx(2 * 1e-16 * 0.73)
    assert terms.swing == pytest.approx(1.0)


def test_source_on_the_output_and_the_wrappers_pre_layout():
    item, terms = terms_of()["XP5"]
    assert item.pre_layout == 1
    assert item.area == pytest.approx(0.4256e-12)
    assert terms.bottom == pytest.approx(1e-3 * 0.4256e-12)
    assert terms.sidewall == pytest.approx(2e-11 * (3e-6 - 2.24e-6))
    assert terms.overlap == pytest.approx(2 * EPSILON_0 * 4.0 * 1.12e-6 * 2e-8 / 1e-9)


@pytest.mark.parametrize("built_in, grading, share", [(1.0, 0.0, 1.0), (1.0, 0.5, (2.2 ** 0.5 - 1) / 0.6)])
def test_junction_share_over_the_swing(built_in, grading, share):
    assert check.swing_share(built_in, grading, 1.2) == pytest.approx(share)


def test_wiring_on_the_output():
    assert check.wiring(CASES / "asdec_linedrv_tri.spice", check.CELL, "Z") == pytest.approx(0.3e-15)


# PARAMETERS

@pytest.mark.parametrize("text, value", [("2.5e-11", 2.5e-11), ("'2e-09*f'", 4e-09),
                                         ("'3e-08 -((1-pre_layout)*1e-08 )'", 2e-08), ("-1e-08", -1e-08)])
def test_parameter_arithmetic(text, value):
    assert check.evaluate(text, {"f": 2.0, "pre_layout": 0}, "case") == pytest.approx(value)


@pytest.mark.parametrize("text, reason", [("'2e-09*'", "unreadable"), ("'max(1, 2)'", "not plain arithmetic"),
                                          ("1u", "unreadable"), ("'2*ng'", "ng has no value"),
                                          ("'1/0'", "unreadable"), ("'a.b'", "not plain arithmetic")])
def test_garbled_parameter_fails(text, reason):
    with pytest.raises(BenchError, match=reason):
        check.evaluate(text, {}, "case")


def test_missing_parameter_fails():
    text = (MODELS / "sg13g2_moslv_parm.lib").read_text().replace("+ lov ", "+ lovx ")
    with pytest.raises(BenchError, match="gives no lov"):
        check.model_parameters(text, {"sg13g2_lv_nmos_toxovo": 1, "sg13g2_lv_nmos_cjorbot": 1,
                                      "sg13g2_lv_nmos_cjorsti": 1, "sg13g2_lv_nmos_cjorgat": 1},
                               "sg13g2_lv_nmos_psp", {"pre_layout": 0, "ng": 1}, "case")


def test_other_junction_mode_fails():
    text = (MODELS / "sg13g2_moslv_parm.lib").read_text().replace("swjuncap      =  3.0", "swjuncap      =  2.0", 1)
    factors = check.corner_factors((MODELS / "cornerMOSlv.lib").read_text(), "mos_tt", "case")
    with pytest.raises(BenchError, match="swjuncap = 2"):
        check.model_parameters(text, factors, "sg13g2_lv_nmos_psp", {"pre_layout": 0, "ng": 1}, "case")


def test_missing_model_fails():
    with pytest.raises(BenchError, match="no .model sg13g2_lv_nmos_psp_rf"):
        check.model_block((MODELS / "sg13g2_moslv_parm.lib").read_text(), "sg13g2_lv_nmos_psp_rf", "case")


@pytest.mark.parametrize("section, reason", [("mos_sf", "no section mos_sf"), ("mos_ff", "has no .ENDL")])
def test_corner_section_missing_or_open_fails(section, reason):
    with pytest.raises(BenchError, match=reason):
        check.corner_factors((MODELS / "cornerMOSlv.lib").read_text(), section, "case")


def test_without_the_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT"):
        check.models_folder()


# OUTPUT DEVICES

@pytest.mark.parametrize("case, reason", [("no_area.spice", "no ad="), ("third_device.spice", "runs from Z to KEEP"),
                                          ("stacked.spice", "runs from Z to STACK"), ("no_pmos.spice", "not an output"),
                                          ("garbled.spice", "unparsed line"), ("multiplied.spice", "m=2"),
                                          ("radio.spice", "RF device"), ("absent.spice", "cannot read")])
def test_bad_output_devices_fail(case, reason):
    with pytest.raises(BenchError, match=reason):
        terms_of(case)


# JUDGEMENT

@pytest.mark.parametrize("found, inside", [(1.399, True), (1.401, False), (0.601, True), (0.599, False)])
def test_agreement_just_either_side_of_the_tolerance(found, inside):
    assert check.agrees(1.0, found) is inside


@pytest.mark.parametrize("pairs", [[(2e-15, "rising"), (3e-15, "falling")], [(3e-15, "falling"), (2e-15, "rising")]])
def test_largest_in_either_order(pairs):
    assert check.largest(pairs) == (3e-15, "falling")


@pytest.mark.parametrize("pairs", [[], [(2e-15, "rising"), (0.0, "falling")], [(float("nan"), "rising")]])
def test_nothing_or_no_charge_fails(pairs):
    with pytest.raises(BenchError):
        check.largest(pairs)


def test_hand_figure_of_zero_fails():
    with pytest.raises(BenchError, match="not above zero"):
        check.difference(0.0, 1e-15)


# NGSPICE

def test_case_driver_agrees(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert check.check(CASES, tmp_path)
    out = capsys.readouterr().out
    assert "A = 1, Z falling" in out
    assert "wiring on Z" in out


def test_without_netlists_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert check.main(["--netlists", str(tmp_path / "none"), "--folder", str(tmp_path / "check")]) == 1


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_is_caught(tmp_path, monkeypatch, factor):
    monkeypatch.chdir(ROOT)
    items = check.hand_terms(CASES / "asdec_linedrv_tri.spice", check.CELL, check.OUTPUT, TYP)
    hand = sum(terms.device for _, terms in items) + check.wiring(CASES / "asdec_linedrv_tri.spice", check.CELL, "Z")
    wrong = factor * hand
    monkeypatch.setattr(check, "measured", lambda netlist, corner, folder: ([(wrong, "case")], (wrong, "case")))
    assert not check.check(CASES, tmp_path)
