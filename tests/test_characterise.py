import io
import math
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from asdec.characterise.measure import charge, crossing, delay, last_crossing, slew, worst
from asdec.characterise.ngspice import CharacteriseError, read_wrdata, run
from asdec.characterise.pool import pool_width, run_all

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
R = 10e3
C = 10e-15
RC = R * C
VDD = 1.2


# NGSPICE

@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc") / "run"
    run((CASES / "rc.sp").read_text(), folder)
    return read_wrdata(folder / "rc.txt", ["in", "out", "i(vin)"])


def test_rc_delay(rc):
    measured = delay(rc["time"], rc["in"], rc["out"], VDD, True, True)
    assert measured == pytest.approx(RC * math.log(2), rel=0.02)


def test_rc_slew(rc):
    measured = slew(rc["time"], rc["out"], VDD, True)
    assert measured == pytest.approx(RC * math.log(4), rel=0.02)


def test_rc_charge(rc):
    # The source delivers C x VDD by the end of ten time constants
    delivered = -charge(rc["time"], rc["i(vin)"], 0.0, 10 * RC)
    assert delivered == pytest.approx(C * VDD, rel=0.01)


def test_missing_include_fails(tmp_path):
    folder = tmp_path / "run"
    with pytest.raises(CharacteriseError, match="asdec_absent.spice") as failure:
        run((CASES / "missing_include.sp").read_text(), folder)
    assert str(folder) in str(failure.value)


def test_step_limit_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="step limit"):
        run((CASES / "rc.sp").read_text(), tmp_path / "run", steps=100)


@pytest.mark.parametrize("root", [None, "empty"])
def test_missing_kit_fails(root, tmp_path, monkeypatch):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    folder = tmp_path / "run"
    with pytest.raises(CharacteriseError, match="PDK_ROOT|spiceinit") as failure:
        run((CASES / "rc.sp").read_text(), folder)
    assert str(folder) in str(failure.value)


@pytest.mark.parametrize("case, reason", [
    ("empty.txt", "no data"),
    ("garbled.txt", "not a number"),
    ("columns.txt", "3 columns"),
    ("falling.txt", "does not rise"),
    ("absent.txt", "cannot read"),
])
def test_bad_wrdata_fails(case, reason):
    with pytest.raises(CharacteriseError, match=reason):
        read_wrdata(CASES / case, ["in", "out"])


# MEASURES

T = np.array([0.0, 1.0, 2.0, 3.0])
V = np.array([0.0, 0.4, 1.0, 0.2])


@pytest.mark.parametrize("rising, edge", [(True, 1.0), (False, 0.2)])
def test_crossing_just_past_the_edge_fails(rising, edge):
    past = 1e-9 if rising else -1e-9
    assert crossing(T, V, edge - past, rising) == pytest.approx(2.0 if rising else 3.0, abs=1e-6)
    with pytest.raises(CharacteriseError):
        crossing(T, V, edge + past, rising)


def test_crossing_after():
    assert crossing(T, V, 0.5, False) == pytest.approx(2.625)
    with pytest.raises(CharacteriseError):
        crossing(T, V, 0.5, True, after=1.5)


# a current that falls, comes back above a tenth and falls for good
CURRENT_T = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
CURRENT = np.array([1.0, 0.05, 0.3, 0.2, 0.0, 0.0])


def test_last_crossing_passes_over_an_early_dip():
    assert last_crossing(CURRENT_T, CURRENT, 0.1, 0.0, 5.0) == pytest.approx(3.5)


def test_last_crossing_within_its_window():
    assert last_crossing(CURRENT_T, CURRENT, 0.1, 0.0, 1.5) == pytest.approx(1 - 0.05 / 0.95, abs=1e-12)


@pytest.mark.parametrize("end, fails", [(1e-9, False), (-1e-9, True)])
def test_last_crossing_of_a_current_that_ends_just_off_the_level(end, fails):
    values = np.array([1.0, 0.1 - end])
    if fails:
        with pytest.raises(CharacteriseError, match="still at or above"):
            last_crossing(np.array([0.0, 1.0]), values, 0.1, 0.0, 1.0)
    else:
        assert last_crossing(np.array([0.0, 1.0]), values, 0.1, 0.0, 1.0) == pytest.approx(1.0)


def test_last_crossing_of_a_current_never_above_fails():
    with pytest.raises(CharacteriseError, match="never at or above"):
        last_crossing(CURRENT_T, CURRENT, 2.0, 0.0, 5.0)


def test_last_crossing_of_an_empty_window_fails():
    with pytest.raises(CharacteriseError, match="no samples"):
        last_crossing(CURRENT_T, CURRENT, 0.1, 5.5, 6.0)


def test_charge_interpolates_at_both_ends():
    # The integral of t from 0.5 to 2.5 is exact under the trapezoid rule
    assert charge(T, T, 0.5, 2.5) == pytest.approx(3.0)


@pytest.mark.parametrize("start, end", [(2.0, 1.0), (1.0, 1.0)])
def test_reversed_charge_window_fails(start, end):
    with pytest.raises(CharacteriseError, match="empty or reversed"):
        charge(T, V, start, end)


@pytest.mark.parametrize("values", [
    [(1.0e-11, "B=0"), (1.2e-11, "B=1")],
    [(1.2e-11, "B=1"), (1.0e-11, "B=0")],
])
def test_worst_keeps_greater(values):
    assert worst(values) == (1.2e-11, "B=1")


def test_worst_keeps_first_of_equals():
    assert worst([(1.0, "first"), (1.0, "second")]) == (1.0, "first")


# POOL

def test_run_all_reports_failure_and_runs_others():
    ran = []
    lock = threading.Lock()

    def job(label, fails=False):
        def call():
            with lock:
                ran.append(label)
            if fails:
                raise CharacteriseError("no crossing")
            return label
        return call

    jobs = [("A0", job("A0")), ("B1", job("B1", fails=True)), ("D2", job("D2"))]
    out = io.StringIO()
    with pytest.raises(CharacteriseError, match="1 of 3 jobs failed") as failure:
        run_all(jobs, workers=2, out=out)
    assert "B1: no crossing" in str(failure.value)
    assert sorted(ran) == ["A0", "B1", "D2"]
    lines = out.getvalue().splitlines()
    assert lines[0] == "3 jobs, 2 at once"
    assert len(lines[1:]) == 3


def test_run_all_keeps_job_order():
    # Later jobs finish first
    jobs = [(f"job{k}", lambda k=k: time.sleep(0.05 * (3 - k)) or k) for k in range(4)]
    out = io.StringIO()
    assert run_all(jobs, workers=4, out=out) == [0, 1, 2, 3]
    header, *rest = out.getvalue().splitlines()
    assert header == "4 jobs, 4 at once"
    lines = [line.split() for line in rest]
    assert [count for count, _ in lines] == ["1/4", "2/4", "3/4", "4/4"]
    assert sorted(label for _, label in lines) == ["job0", "job1", "job2", "job3"]


def test_width_is_the_affinity(monkeypatch):
    monkeypatch.setattr("os.sched_getaffinity", lambda pid: {0, 3, 5})
    monkeypatch.setattr("os.getloadavg", lambda: (7.0, 7.0, 7.0))
    assert pool_width(10) == 3


def test_width_is_the_count_given(monkeypatch):
    monkeypatch.setattr("os.sched_getaffinity", lambda pid: {0, 1})
    assert pool_width(10, 5) == 5
    assert pool_width(10, 1) == 1


@pytest.mark.parametrize("given", [0, -1])
def test_width_of_none_or_less_is_refused(given):
    with pytest.raises(CharacteriseError, match="1 job or more"):
        pool_width(10, given)
    with pytest.raises(CharacteriseError, match="1 job or more"):
        run_all([("job", lambda: 1)], workers=given, out=io.StringIO())


def test_width_never_above_the_jobs(monkeypatch):
    monkeypatch.setattr("os.sched_getaffinity", lambda pid: set(range(8)))
    assert pool_width(3) == 3
    assert pool_width(3, 4) == 3
    assert pool_width(4, 3) == 3


def test_two_jobs_run_side_by_side(monkeypatch):
    # Each job waits for the other at the barrier, so one at a time would break it
    monkeypatch.setattr("os.sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr("os.getloadavg", lambda: (1.9, 1.9, 1.9))
    barrier = threading.Barrier(2, timeout=30)
    jobs = [(f"job{k}", lambda k=k: barrier.wait() is not None and k) for k in range(2)]
    assert run_all(jobs, out=io.StringIO()) == [0, 1]
