import pytest

from asdec.template import band, row_vdd, row_vss, track_x, width_ok


@pytest.mark.parametrize("k, x", [(1, 0.72), (4, 2.16)])
def test_track_x(k, x):
    assert track_x(k) == pytest.approx(x)


def test_track_in_left_margin_refused():
    with pytest.raises(ValueError):
        track_x(0)


# Row 2 keeps VSS at the bottom, row 3 is mirrored
@pytest.mark.parametrize("row, vss, vdd", [(2, 7.56, 11.34), (3, 15.12, 11.34)])
def test_row_rails(row, vss, vdd):
    assert (row_vss(row), row_vdd(row)) == (pytest.approx(vss), pytest.approx(vdd))


@pytest.mark.parametrize("row, offset, y", [
    (2, 0.56, 8.12),
    (2, 3.20, 10.76),
    (3, 0.56, 14.56),
    (3, 3.20, 11.92),
])
def test_band_counts_from_vss_towards_vdd(row, offset, y):
    assert band(row, offset) == pytest.approx(y)


@pytest.mark.parametrize("width, ok", [(5.76, True), (5.28, True), (5.761, False), (5.759, False)])
def test_width_on_grid(width, ok):
    assert width_ok(width) is ok
