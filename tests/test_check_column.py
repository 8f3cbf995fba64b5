from pathlib import Path

import pytest

from asdec.bench import check_column
from asdec.bench.common import BenchError

CASES = Path(__file__).resolve().parent / "cases" / "check_column"
FEMTO = 1e-15
COLUMN = "asdec_dec4to16_lp"


def test_wiring_of_every_line():
    found = check_column.line_wiring(CASES / "column.spice", COLUMN)
    assert {name: round(value / FEMTO, 6) for name, value in found.items()} == {
        "ab0": 1, "ab1": 5, "ab2": 3, "ab3": 4, "cd0": 5, "cd1": 6, "cd2": 7, "cd3": 8}


@pytest.mark.parametrize("case, reason", [("garbled.spice", "not a number"), ("no_ab3.spice", "no capacitance on line ab3"),
                                          ("absent.spice", "cannot read")])
def test_bad_netlist_fails(case, reason):
    with pytest.raises(BenchError, match=reason):
        check_column.line_wiring(CASES / case, COLUMN)


@pytest.mark.parametrize("pins, line", [({"A": 10 * FEMTO, "B": 1 * FEMTO}, "ab1"),
                                        ({"A": 1 * FEMTO, "B": 10 * FEMTO}, "cd3")])
def test_heaviest_line_with_the_pins_it_feeds(pins, line):
    wiring = check_column.line_wiring(CASES / "column.spice", COLUMN)
    found, load = check_column.line_load(wiring, pins)
    assert found == line
    assert load == pytest.approx(wiring[line] + 4 * pins[check_column.LINES[line]])


def test_column_delay_read_at_typ():
    assert check_column.column_delay(CASES / "values.csv", "col_lp") == pytest.approx(364.2e-12)


@pytest.mark.parametrize("prefix, reason", [("col_cmos", "0 rows"), ("col_hp", "not a number")])
def test_column_delay_missing_or_garbled_fails(prefix, reason):
    with pytest.raises(BenchError, match=reason):
        check_column.column_delay(CASES / "values.csv", prefix)


def test_difference_sign():
    assert check_column.difference(100e-12, 90e-12) == pytest.approx(-10)
    assert check_column.difference(90e-12, 100e-12) == pytest.approx(100 / 9)


@pytest.mark.parametrize("value, ok", [(15.0, True), (-15.0, True), (14.99, True), (15.01, False), (-15.01, False)])
def test_tolerance_just_either_side(value, ok):
    _, errors = check_column.judge("asdec_dec4to16_lp", value, {})
    assert (errors == []) is ok


def test_listed_miss_needs_its_figure():
    rows = {"asdec_dec4to16_cmos": "the sum lies -21.0% from the column's delay"}
    assert check_column.judge("asdec_dec4to16_cmos", -21.0, rows)[1] == []
    assert check_column.judge("asdec_dec4to16_cmos", -22.0, rows)[1]


def test_row_of_a_column_within_the_tolerance_must_go():
    _, errors = check_column.judge("asdec_dec4to16_lp", 2.0, {"asdec_dec4to16_lp": "+2.0%"})
    assert "must be removed" in errors[0]
