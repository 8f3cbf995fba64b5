from pathlib import Path

import pytest

from asdec import report
from asdec.report import ReportError

CASES = Path(__file__).resolve().parent / "cases" / "report"
CORNER = report.JUDGED
CELLS = list(report.PREFIXES["asdec"]) + list(report.PREFIXES["arrays"])


def runs(changes=None):
    """Both runs with every cell at 100 in every figure, but for the changes given."""
    changes = changes or {}
    made = {}
    for run, prefixes in report.PREFIXES.items():
        figures, values = {}, {}
        for cell, short in prefixes.items():
            figures[f"{cell}.area_um2"] = changes.get((cell, "area"), 100.0)
            for name in report.MEASURES + tuple(f"leakage_{state}" for state in report.STATES):
                values[(f"{short}_{name}", CORNER)] = changes.get((cell, name), 100.0)
        made[run] = (figures, values)
    return made


def test_gain_is_percent_less():
    assert report.gain(90.0, 100.0) == pytest.approx(10.0)
    assert report.gain(110.0, 100.0) == pytest.approx(-10.0)


@pytest.mark.parametrize("delay, missed", [(126.6, False), (126.8, True)])
def test_a_cost_just_either_side_of_the_papers(delay, missed):
    # the paper gives 2-4LP 26.7% more delay than the 20T
    found = report.misses(runs({("asdec_dec2to4_lp", "delay"): delay}))
    assert (("asdec_dec2to4_lp", "delay") in [(cell, name) for cell, name, _, _ in found]) is missed


@pytest.mark.parametrize("power, missed", [(91.7, False), (91.9, True)])
def test_a_gain_just_either_side_of_the_papers(power, missed):
    found = report.misses(runs({("asdec_dec2to4_hp", "power"): power}))
    assert (("asdec_dec2to4_hp", "power") in [(cell, name) for cell, name, _, _ in found]) is missed


@pytest.mark.parametrize("ours, theirs", [(90.0, 100.0), (100.0, 90.0)])
def test_counterpart_is_the_one_compared(ours, theirs):
    made = runs({("asdec_dec2to4_lpi", "pdp"): ours, ("asdec_dec2to4_cmos_inv", "pdp"): theirs})
    found = {(cell, name): gain for cell, name, gain, _ in report.misses(made)}
    assert found[("asdec_dec2to4_lpi", "pdp")] == pytest.approx(report.gain(ours, theirs))


def test_table_names_the_pending_state():
    text = report.table(runs(), {report.miss_key("asdec_dec2to4_lp", "power"): ""})
    assert "brief:paper:asdec_dec2to4_lp.power: 0.0% against the paper's 9.3%, in signoff/pending" in text
    assert "brief:paper:asdec_dec2to4_hp.power: 0.0% against the paper's 8.2%, NOT in signoff/pending" in text


@pytest.mark.parametrize("figures", [{}, {"a.asdec_dec2to4_lp.area_um2": 1, "b.asdec_dec2to4_lp.area_um2": 2}])
def test_area_found_once_or_fails(figures):
    with pytest.raises(ReportError):
        report.area(figures, "asdec_dec2to4_lp")


def test_missing_row_fails():
    made = runs()
    del made["arrays"][1][("nor_delay", CORNER)]
    with pytest.raises(ReportError):
        report.misses(made) and report.table(made, {})


def test_missing_run_fails(tmp_path):
    with pytest.raises(ReportError):
        report.read_run(tmp_path)


def test_garbled_values_fail():
    with pytest.raises(ReportError):
        report.read_run(CASES / "garbled")


# KIT-CELL EQUIVALENTS

@pytest.mark.parametrize("power, listed", [(100.09, False), (100.11, True), (99.0, False)])
def test_behind_the_kit_cell_just_either_side_of_the_bar(power, listed):
    found = report.behind(runs({("asdec_postdec_nor2", "power"): power}))
    assert (("asdec_postdec_nor2", "power") in [(cell, name) for cell, name, _, _ in found]) is listed


@pytest.mark.parametrize("ours, kit, listed", [(12.6, 9.1, True), (9.1, 12.6, False)])
def test_behind_in_area_in_either_order(ours, kit, listed):
    found = report.behind(runs({("asdec_postdec_nand2", "area"): ours, ("kit_nand2", "area"): kit}))
    assert (("asdec_postdec_nand2", "area") in [(cell, name) for cell, name, _, _ in found]) is listed


def test_only_slices_with_a_kit_equivalent_of_their_own_are_judged():
    found = report.behind(runs({("asdec_dec2to4_lp", "delay"): 150.0}))
    assert found == []


# COLUMNS

@pytest.mark.parametrize("power, missed", [(92.5, False), (92.7, True)])
def test_column_gain_just_either_side_of_the_papers(power, missed):
    # the paper gives 4-16LP 7.4% less power than the 104T column
    found = report.misses(runs({("asdec_dec4to16_lp", "power"): power}))
    assert (("asdec_dec4to16_lp", "power") in [(cell, name) for cell, name, _, _ in found]) is missed


def test_columns_have_no_leakage_figures():
    made = runs()
    for column in report.NO_LEAKAGE:
        assert report.figures_of(made, column, CORNER)["leakage"] is None
    assert "asdec_dec4to16_hp" in report.table(made, {})
