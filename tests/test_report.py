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
            rows = report.ROWS_OF.get(cell, {})
            leakage = tuple(f"leakage_{rows.get(state, state)}" for state in report.states_of(cell))
            for name in report.MEASURES + leakage:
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


# MULTIPLEXER AND LINE DRIVER

def test_new_slices_are_paired_with_their_kit_blocks():
    assert report.KIT_EQUIVALENTS["asdec_mux2_tg"] == "kit_mux2"
    assert report.KIT_EQUIVALENTS["asdec_linedrv_tri"] == "kit_ebufn2"
    assert report.PREFIXES["periphery"]["asdec_mux2_tg"] == "mux2"
    assert report.PREFIXES["arrays"]["kit_ebufn2"] == "kit_ebufn2"


def test_mux_leakage_is_the_mean_of_eight_states():
    found = report.figures_of(runs({("asdec_mux2_tg", "leakage_111"): 180.0}), "asdec_mux2_tg", CORNER)
    assert found["111"] == 180.0
    assert found["leakage"] == pytest.approx(110.0)


@pytest.mark.parametrize("enabled, disabled", [(120.0, 40.0), (40.0, 120.0)])
def test_kit_driver_states_read_the_opposite_te_b(enabled, disabled):
    # the kit's row 00 holds TE_B low, the driver's state 01 with OE high
    made = runs({("kit_ebufn2", "leakage_00"): enabled, ("kit_ebufn2", "leakage_01"): disabled})
    found = report.figures_of(made, "kit_ebufn2", CORNER)
    assert (found["01"], found["00"]) == (enabled, disabled)


@pytest.mark.parametrize("ours, kit, listed", [(120.0, 100.0, True), (100.0, 120.0, False)])
def test_driver_behind_its_kit_block_in_either_order(ours, kit, listed):
    found = report.behind(runs({("asdec_linedrv_tri", "delay"): ours, ("kit_ebufn2", "delay"): kit}))
    assert (("asdec_linedrv_tri", "delay") in [(cell, name) for cell, name, _, _ in found]) is listed


@pytest.mark.parametrize("ours, kit, listed", [(100.2, 100.0, True), (100.0, 100.2, False)])
def test_mux_behind_its_kit_block_in_leakage_in_either_order(ours, kit, listed):
    made = runs({("asdec_mux2_tg", "leakage_010"): ours * 8 - 700, ("kit_mux2", "leakage_010"): kit * 8 - 700})
    found = report.behind(made)
    assert (("asdec_mux2_tg", "leakage") in [(cell, name) for cell, name, _, _ in found]) is listed


def test_missing_mux_state_fails():
    made = runs()
    del made["periphery"][1][("mux2_leakage_111", CORNER)]
    with pytest.raises(ReportError, match="mux2_leakage_111"):
        report.figures_of(made, "asdec_mux2_tg", CORNER)


def test_table_puts_each_new_slice_beside_its_kit_block():
    text = report.table(runs({("kit_mux2", "leakage_101"): 50.0}), {})
    lines = text.splitlines()
    mux = next(k for k, line in enumerate(lines) if line.startswith("asdec_mux2_tg "))
    assert lines[mux + 1].startswith("kit_mux2 ")
    assert "leak 111 pA" in lines[mux - 1]
    driver = next(k for k, line in enumerate(lines) if line.startswith("asdec_linedrv_tri "))
    assert lines[driver + 1].startswith("kit_ebufn2 ")
    per_state = next(line for line in lines if line.startswith("asdec_mux2_tg") and " 101 " in line)
    assert " 101 -100.0" in per_state


# DEMULTIPLEXERS

PT, CMOS, KIT_DEMUX = "asdec_demux2_pt", "asdec_demux2_cmos", "kit_demux2"


def test_both_demultiplexers_are_paired_with_the_kit_block():
    assert report.PAIRS[PT] == (CMOS, KIT_DEMUX)
    assert report.KIT_EQUIVALENTS[PT] == KIT_DEMUX
    assert report.KIT_EQUIVALENTS[CMOS] == KIT_DEMUX
    assert report.PREFIXES["periphery"][PT] == "demux2_pt"
    assert report.PREFIXES["arrays"][KIT_DEMUX] == "kit_demux2"
    # the decoders' kit blocks stand for their counterparts only
    assert "asdec_dec2to4_lp" not in report.KIT_EQUIVALENTS


@pytest.mark.parametrize("cell", [PT, CMOS])
@pytest.mark.parametrize("ours, kit, listed", [(100.2, 100.0, True), (100.0, 100.2, False)])
def test_demux_behind_the_kit_block_in_either_order(cell, ours, kit, listed):
    found = report.behind(runs({(cell, "pdp"): ours, (KIT_DEMUX, "pdp"): kit}))
    assert ((cell, "pdp") in [(who, name) for who, name, _, _ in found]) is listed


def test_study_gains_from_table_2():
    found = report.study_gains()
    assert found["delay"] == pytest.approx(82.8, abs=0.05)
    assert found["power"] == pytest.approx(77.2, abs=0.05)
    assert found["area"] == 50.0
    assert found["pdp"] is None


def study_row(text, name):
    return next(line for line in text.splitlines() if line.startswith(name))


@pytest.mark.parametrize("ours, theirs", [(30.0, 120.0), (120.0, 30.0)])
def test_six_against_fourteen_transistors_in_either_order(ours, theirs):
    made = runs({(PT, "delay"): ours, (CMOS, "delay"): theirs, (PT, "leakage_11"): ours, (CMOS, "leakage_11"): theirs})
    lines = report.study_lines(made, CORNER)
    delay = study_row("\n".join(lines), "delay ps").split()
    assert float(delay[4]) == pytest.approx(report.gain(ours, theirs), abs=0.05)
    assert delay[5] == "82.8"
    leak = study_row("\n".join(lines), "leak 11 pA").split()
    assert float(leak[5]) == pytest.approx(report.gain(ours, theirs), abs=0.05)
    assert study_row("\n".join(lines), "pdp fJ").split()[-1] == "-"


def test_missing_demux_state_fails():
    made = runs()
    del made["periphery"][1][("demux2_cmos_leakage_11", CORNER)]
    with pytest.raises(ReportError, match="demux2_cmos_leakage_11"):
        report.study_lines(made, CORNER)


def test_table_puts_both_demultiplexers_beside_the_kit_block():
    text = report.table(runs({(KIT_DEMUX, "leakage_01"): 50.0}), {})
    lines = text.splitlines()
    pt = next(k for k, line in enumerate(lines) if line.startswith(PT + " "))
    assert lines[pt + 1].startswith(CMOS + " ") and lines[pt + 2].startswith(KIT_DEMUX + " ")
    rows = [line for line in lines if line.startswith(PT) and KIT_DEMUX in line and " 01 " in line]
    assert len(rows) == 1 and " 01 -100.0" in rows[0]
    assert any(line.startswith(PT) and line.split()[1] == CMOS for line in lines)
    assert "half way between the output's levels" in text
