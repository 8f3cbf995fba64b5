from pathlib import Path

import pytest

from asdec.bench import check_swing
from asdec.bench.check_leakage import devices
from asdec.bench.common import BenchError, Setting
from asdec.characterise.decks import Corner, ports

CASES = Path(__file__).resolve().parent / "cases" / "check_swing"
CELL = check_swing.CELL
HAND = 0.6655
VDD = 1.2


def chosen(netlist="demux.spice"):
    found = devices(CASES / netlist, CELL)
    return {output: check_swing.pass_device(found, output) for output in check_swing.SELECTS}


@pytest.mark.parametrize("ratio, inside", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_level_just_either_side_of_the_limit(ratio, inside):
    assert check_swing.agrees(HAND * ratio, HAND) is inside


@pytest.mark.parametrize("hand", [0.0, -0.1])
def test_hand_figure_not_above_zero_fails(hand):
    with pytest.raises(BenchError, match="not above zero"):
        check_swing.difference(0.7, hand)


def test_hand_figure_is_vdd_less_the_threshold():
    level = check_swing.Level("Y1", "X4", 0.78, 0.5345, VDD)
    assert level.hand == pytest.approx(0.6655)


def test_pass_device_of_each_output():
    found = chosen()
    assert (found["Y0"].name, found["Y1"].name) == ("X2", "X4")
    assert found["Y0"].gate == "sn" and found["Y1"].gate == "S"


def test_two_pass_devices_on_one_output_fail():
    found = devices(CASES / "twice.spice", CELL)
    with pytest.raises(BenchError, match="2 sg13_lv_nmos devices join A and Y1"):
        check_swing.pass_device(found, "Y1")


def test_thresholds_read_in_deck_order():
    found = check_swing.thresholds((CASES / "printed.txt").read_text(), chosen())
    assert found == {"Y0": pytest.approx(0.5344982), "Y1": pytest.approx(0.5345011)}


@pytest.mark.parametrize("case, reason", [("printed_short.txt", "not of x2 x4"),
                                          ("printed_garbled.txt", "not a number"),
                                          ("printed_negative.txt", "threshold of x4 is")])
def test_bad_print_fails(case, reason):
    with pytest.raises(BenchError, match=reason):
        check_swing.thresholds((CASES / case).read_text(), chosen())


def test_nothing_printed_fails():
    with pytest.raises(BenchError, match="no device"):
        check_swing.thresholds("", chosen())


def test_deck_forces_each_output_in_turn(tmp_path):
    netlist = CASES / "demux.spice"
    setting = Setting(CELL, Corner("typ", "tt", VDD, 25), tmp_path / "header.spice", netlist, tmp_path)
    text = check_swing.hand_deck(setting, ports(netlist, CELL), chosen(), {"Y0": 0.65, "Y1": 0.64})
    lines = text.splitlines()
    assert "alter vout_y0 dc = 0.78" in lines and "alter vout_y1 dc = 0.768" in lines
    first, second = (k for k, line in enumerate(lines) if line == "op")
    assert "alter vin_s dc = 0" in lines[:first] and "alter vin_s dc = 1.2" in lines[first:second]
    assert lines[first + 1] == "print @n.xcell.x2.nsg13_lv_nmos[vth]"
    assert lines[second + 1] == "print @n.xcell.x4.nsg13_lv_nmos[vth]"


def test_without_netlists_fails(tmp_path, capsys):
    assert check_swing.main(["--netlists", str(tmp_path), "--folder", str(tmp_path / "work")]) == 1
    assert "asdec.bench.check_swing" in capsys.readouterr().err


# JUDGEMENT AGAINST signoff/pending
def levels(y0, y1):
    """Two outputs whose pass devices both have a threshold of 0.5345 V."""
    return [check_swing.Level("Y0", "X2", y0, 0.5345, VDD), check_swing.Level("Y1", "X4", y1, 0.5345, VDD)]


@pytest.mark.parametrize("results", [levels(0.70, 0.777), levels(0.70, 0.777)[::-1]])
def test_judge_takes_the_farther_output_in_either_order(results):
    line, errors = check_swing.judge(results, {CELL: "the level sits +16.8% above, creeping"})
    assert line.split()[1:3] == ["Y1", "+16.8%"]
    assert line.endswith("OPEN (brief:hand:asdec_demux2_pt)")
    assert errors == []


def test_judge_without_a_row_fails_outside_the_limit():
    line, errors = check_swing.judge(levels(0.777, 0.70), {})
    assert line.endswith("OUT")
    assert "lies +16.8% from VDD less its pass device's threshold" in errors[0]


def test_judge_with_a_stale_row_fails():
    _, errors = check_swing.judge(levels(0.777, 0.70), {CELL: "+16.7% above"})
    assert "does not give the measured +16.8%" in errors[0]


def test_judge_with_a_row_inside_the_limit_fails():
    line, errors = check_swing.judge(levels(0.70, 0.70), {CELL: "+5.2%"})
    assert line.endswith("ok")
    assert "must be removed" in errors[0]


def test_judge_inside_the_limit_passes():
    assert check_swing.judge(levels(0.70, 0.69), {}) == (
        f"{CELL}  Y0  +5.2%  limit 10%  ok", [])
