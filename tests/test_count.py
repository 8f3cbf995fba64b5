from pathlib import Path

import pytest

from asdec.count import Count, CountError, compare, main, multiplier

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "count"


def run(case, cell, capsys):
    code = main(["--netlists", str(CASES / case), cell])
    out, err = capsys.readouterr()
    return code, out, err


@pytest.mark.parametrize("case, cell, line", [
    ("good", "asdec_dec2to4_lp", "asdec_dec2to4_lp  nmos 9/9  pmos 5/5  ok"),
    ("multiplier", "asdec_postdec_nor2", "asdec_postdec_nor2  nmos 2/2  pmos 2/2  ok"),
    ("column", "asdec_dec4to16_lp", "asdec_dec4to16_lp  total 92/92  ok"),
    ("fingers", "asdec_linedrv_tri", "asdec_linedrv_tri  nmos 6/6  pmos 6/6  ok"),
])
def test_right_count_passes(case, cell, line, capsys):
    code, out, err = run(case, cell, capsys)
    assert (code, out.strip(), err) == (0, line, "")


@pytest.mark.parametrize("case, line", [
    ("nmos_extra", "asdec_dec2to4_lp  nmos 10/9  pmos 5/5  MISMATCH"),
    ("pmos_short", "asdec_dec2to4_lp  nmos 9/9  pmos 4/5  MISMATCH"),
    ("swapped", "asdec_dec2to4_lp  nmos 5/9  pmos 9/5  MISMATCH"),
])
def test_wrong_count_fails(case, line, capsys):
    code, out, err = run(case, "asdec_dec2to4_lp", capsys)
    assert (code, out.strip()) == (1, line)
    assert "differ" in err


@pytest.mark.parametrize("case, cell, reason", [
    ("missing", "asdec_dec2to4_lp", "cannot read"),
    ("unparsed", "asdec_dec2to4_lp", "unparsed line: AN VDD 0.52f"),
    ("truncated", "asdec_dec2to4_lp", "X8 does not give four nodes"),
    ("wrong_name", "asdec_dec2to4_lp", "no .subckt asdec_dec2to4_lp"),
    ("empty", "asdec_dec2to4_lp", "holds no devices"),
    ("other_model", "asdec_postdec_nor2", "sg13_hv_pmos"),
    ("fractional_m", "asdec_postdec_nor2", "m=1.5"),
    ("good", "asdec_dec3to8", "not a cell"),
    ("no_length", "asdec_linedrv_tri", "X0 gives no length l"),
])
def test_bad_input_fails(case, cell, reason, capsys):
    code, out, err = run(case, cell, capsys)
    assert (code, out) == (1, "")
    assert reason in err


# A finger at another length, or on another gate, is a device of its own
def test_fingers_apart_count_as_devices(capsys):
    code, out, _ = run("fingers_apart", "asdec_linedrv_tri", capsys)
    assert (code, out.strip()) == (1, "asdec_linedrv_tri  nmos 7/6  pmos 7/6  MISMATCH")


@pytest.mark.parametrize("value, devices", [("1", 1), ("2.0", 2), ("2e0", 2)])
def test_multiplier(value, devices):
    assert multiplier(value, "here") == devices


@pytest.mark.parametrize("value", ["1.5", "0.999", "0", "-1", "two"])
def test_bad_multiplier_fails(value):
    with pytest.raises(CountError):
        multiplier(value, "here")


@pytest.mark.parametrize("nmos, pmos", [(51, 42), (50, 41)])
def test_column_total_off_by_one_fails(nmos, pmos):
    assert not compare("asdec_dec4to16_lp", Count(nmos, pmos))[0]


def test_schematics_meet_plan(capsys):
    assert main(["--netlists", str(ROOT / "schematic"),
                 "asdec_dec2to4_cmos", "asdec_dec2to4_lp"]) == 0
