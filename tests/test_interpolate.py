import pytest

from atlimitarcs.interpolate import InterpolationError, bilinear

SLEWS = [0.01, 0.1, 0.5]
LOADS = [0.001, 0.004, 0.02]
# corners of every cell differ, and the table is not bilinear as a whole
TABLE = [[1.0, 2.0, 7.0],
         [3.0, 5.0, 11.0],
         [4.0, 9.0, 20.0]]


def test_on_grid():
    assert bilinear(SLEWS, LOADS, TABLE, 0.1, 0.004) == pytest.approx(5.0)
    assert bilinear(SLEWS, LOADS, TABLE, 0.5, 0.001) == pytest.approx(4.0)


def test_off_grid_both_axes_last_interval():
    # hand value: u = (0.3 - 0.1) / 0.4 = 0.5, v = (0.012 - 0.004) / 0.016 = 0.5
    # 0.25 * (5 + 9 + 11 + 20) = 11.25
    assert bilinear(SLEWS, LOADS, TABLE, 0.3, 0.012) == pytest.approx(11.25)


def test_off_grid_first_interval_unequal_weights():
    # u = (0.028 - 0.01) / 0.09 = 0.2, v = (0.0025 - 0.001) / 0.003 = 0.5
    # 0.8 * 0.5 * 1 + 0.2 * 0.5 * 3 + 0.8 * 0.5 * 2 + 0.2 * 0.5 * 5 = 2.0
    assert bilinear(SLEWS, LOADS, TABLE, 0.028, 0.0025) == pytest.approx(2.0)


def test_axes_not_swapped():
    # slew in the last interval, load in the first: u = 0.5, v = 0.5
    # 0.25 * (3 + 4 + 5 + 9) = 5.25; with the axes swapped it would read 0.25 * (2 + 7 + 5 + 11)
    assert bilinear(SLEWS, LOADS, TABLE, 0.3, 0.0025) == pytest.approx(5.25)


def test_extrapolates_from_edge_interval():
    # beyond the last load: v = (0.036 - 0.004) / 0.016 = 2 on the last row
    assert bilinear(SLEWS, LOADS, TABLE, 0.5, 0.036) == pytest.approx(9.0 + 2 * 11.0)


def test_garbled_tables_fail():
    with pytest.raises(InterpolationError):
        bilinear(SLEWS, LOADS, TABLE[:2], 0.1, 0.004)
    with pytest.raises(InterpolationError):
        bilinear([0.1, 0.01, 0.5], LOADS, TABLE, 0.1, 0.004)
    with pytest.raises(InterpolationError):
        bilinear([0.1], [0.004], [[1.0]], 0.1, 0.004)
