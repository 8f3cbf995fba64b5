from pathlib import Path

import numpy as np
import pytest

from asdec.characterise import reference
from asdec.characterise.arcs import arcs
from asdec.characterise.ngspice import CharacteriseError
from asdec.characterise.reference import (bilinear, errors, kit_arc, kit_cell, kit_table, main, median,
                                          read_library)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "reference"
LIMITS = ROOT / "signoff" / "asdec.limits.toml"
# a point this far inside or outside an edge of the case's table
NEAR = 1e-9


@pytest.fixture(scope="module")
def library():
    return read_library(CASES / "kit.lib")


@pytest.fixture(scope="module")
def table(library):
    arc = arcs("sg13g2_inv_1")[0]
    return kit_table(library, kit_arc(kit_cell(library, "sg13g2_inv_1"), arc), "cell_rise")


# KIT CELLS
def test_kit_arcs():
    assert [arc.label for arc in arcs("sg13g2_inv_1")] == ["sg13g2_inv_1 A->Y when 1"]
    assert [arc.label for arc in arcs("sg13g2_nor2_1")] == ["sg13g2_nor2_1 A->Y when !B",
                                                           "sg13g2_nor2_1 B->Y when !A"]
    assert {arc.sense for arc in arcs("sg13g2_nor2_1")} == {"negative_unate"}


# INTERPOLATION
def test_table_read(table):
    index_1, index_2, values = table
    assert list(index_1) == [0.1, 0.2, 0.4]
    assert list(index_2) == [0.001, 0.002, 0.004]
    assert values.shape == (3, 3)


def test_indices_from_template(library):
    arc = arcs("sg13g2_inv_1")[0]
    timing = kit_arc(kit_cell(library, "sg13g2_inv_1"), arc)
    rise, fall = (kit_table(library, timing, kind) for kind in ("cell_rise", "cell_fall"))
    for first, second in zip(rise, fall):
        assert np.array_equal(first, second)


def test_bilinear_between_points(table):
    # the middle of the cell of 5, 9, 8 and 16
    assert bilinear(*table, 0.3, 0.003) == pytest.approx(9.5)


def test_bilinear_at_grid_point(table):
    assert bilinear(*table, 0.2, 0.002) == pytest.approx(5.0)


@pytest.mark.parametrize("slew, load, corner", [
    (0.1 + NEAR, 0.001 + NEAR, 1.0),
    (0.1 + NEAR, 0.004 - NEAR, 4.0),
    (0.4 - NEAR, 0.001 + NEAR, 4.0),
    (0.4 - NEAR, 0.004 - NEAR, 16.0),
])
def test_bilinear_just_inside_corner(table, slew, load, corner):
    assert bilinear(*table, slew, load) == pytest.approx(corner, abs=1e-4)


@pytest.mark.parametrize("slew, load", [
    (0.1 - NEAR, 0.002),
    (0.4 + NEAR, 0.002),
    (0.2, 0.001 - NEAR),
    (0.2, 0.004 + NEAR),
])
def test_point_outside_left_out(table, slew, load):
    assert errors(np.array([[5.0]]), (slew,), (load,), *table) == []
    with pytest.raises(CharacteriseError, match="outside"):
        bilinear(*table, slew, load)


def test_relative_error(table):
    assert errors(np.array([[10.0]]), (0.2,), (0.002,), *table) == [pytest.approx(1.0)]


# MEDIAN
@pytest.mark.parametrize("values, middle", [
    ([0.1, 0.4], 0.25),
    ([0.4, 0.1], 0.25),
    ([0.1, 0.4, 0.2], 0.2),
    ([0.2, 0.4, 0.1], 0.2),
])
def test_median(values, middle):
    assert median(values) == pytest.approx(middle)


def test_median_of_nothing_fails():
    with pytest.raises(CharacteriseError):
        median([])


# FAILURES
def run(tmp_path, kit_lib, netlists):
    return main(["--kit-lib", str(kit_lib), "--limits", str(LIMITS), "--netlists", str(netlists),
                 "--work", str(tmp_path / "work"), "sg13g2_inv_1"])


def test_kit_liberty_without_cell_fails(tmp_path, capsys):
    assert run(tmp_path, CASES / "no_cell.lib", tmp_path) == 1
    assert "sg13g2_inv_1" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert run(tmp_path, CASES / "kit.lib", tmp_path) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_unreadable_liberty_fails(tmp_path, capsys):
    assert run(tmp_path, CASES / "absent.lib", tmp_path) == 1
    assert "cannot read" in capsys.readouterr().err


def test_other_time_unit_fails(tmp_path, capsys):
    assert run(tmp_path, CASES / "picoseconds.lib", tmp_path) == 1
    assert "time_unit" in capsys.readouterr().err


@pytest.mark.parametrize("values", [[0.1, -0.2, 0.05], [0.05, -0.2, 0.1]])
def test_report_line_gives_least_and_greatest_in_either_order(values):
    line = reference.percent(values).split()
    assert line[0] == "3"
    assert (line[3], line[4]) == ("-20.0", "+10.0")


# THE KIT'S GROUP OF AN ARC
def kit_values(name, cell, pin, when=None):
    """The first cell_rise value of the kit group taken for our arc, which tells the groups apart."""
    library = read_library(CASES / name)
    arc = next(arc for arc in arcs(cell) if arc.pin == pin and (when is None or arc.when == when))
    timing = kit_arc(kit_cell(library, cell), arc)
    return kit_table(library, timing, "cell_rise")[2][0, 0]


@pytest.mark.parametrize("name", ["mux.lib", "mux_reversed.lib"])
@pytest.mark.parametrize("when, value", [("!A0 & A1", 1.0), ("A0 & !A1", 3.0)])
def test_select_takes_the_group_of_its_own_condition_in_either_order(name, when, value):
    assert kit_values(name, "sg13g2_mux2_1", "S", when) == value


@pytest.mark.parametrize("when", ["!A0 & A1", "A0 & !A1"])
def test_select_without_a_group_of_its_condition_fails(when):
    with pytest.raises(CharacteriseError, match="none of the kit's 3 groups of S holds"):
        kit_values("mux_no_match.lib", "sg13g2_mux2_1", "S", when)


def test_merged_data_arc_takes_the_group_without_a_condition():
    assert kit_values("mux.lib", "sg13g2_mux2_1", "A0") == 1.0


def test_decoder_arc_takes_the_kit_group_of_every_state():
    library = read_library(CASES / "kit.lib")
    arc = arcs("sg13g2_inv_1")[0]
    assert kit_arc(kit_cell(library, "sg13g2_inv_1"), arc).get("timing_sense") == "negative_unate"


def test_enable_takes_the_kit_enable_group():
    assert kit_values("mux.lib", "sg13g2_ebufn_2", "TE_B", "A") == 6.0
    assert kit_values("mux.lib", "sg13g2_ebufn_2", "A") == 4.0


# A THREE-STATE OUTPUT'S LOAD INDEX
def index_and_pin(name):
    library = read_library(CASES / name)
    group = kit_cell(library, "sg13g2_ebufn_2")
    arc = next(arc for arc in arcs("sg13g2_ebufn_2") if arc.pin == "A")
    _, index_2, _ = kit_table(library, kit_arc(group, arc), "cell_fall")
    return reference.kit_pin(group, "sg13g2_ebufn_2", "Z"), index_2


def test_kit_load_index_counts_the_output_own_capacitance():
    pin, index_2 = index_and_pin("mux.lib")
    shift = reference.own_load(pin, "cell_fall", index_2)
    assert shift == pytest.approx(0.0045)
    assert 0.001 + shift == index_2[0]


def test_kit_load_index_that_starts_elsewhere_fails():
    pin, index_2 = index_and_pin("mux_no_match.lib")
    with pytest.raises(CharacteriseError, match="is not min_capacitance"):
        reference.own_load(pin, "cell_fall", index_2)


def test_output_that_is_not_three_state_keeps_our_loads():
    library = read_library(CASES / "mux.lib")
    pin = reference.kit_pin(kit_cell(library, "sg13g2_mux2_1"), "sg13g2_mux2_1", "X")
    assert reference.own_load(pin, "cell_rise", np.array([0.001, 0.004])) == 0.0
