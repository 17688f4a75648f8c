import math
from types import SimpleNamespace

import pytest

from atlimitarcs import tables

NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def test_first_slews_dense_at_large_slews():
    slews = tables.first_slews(1.5e-9)
    assert len(slews) == 8
    assert slews[0] == pytest.approx(0.01e-9) and slews[-1] == pytest.approx(1.5e-9)
    ratios = [b / a for a, b in zip(slews, slews[1:])]
    # six geometric points with the last two intervals halved
    assert ratios[:3] == pytest.approx([ratios[0]] * 3)
    assert ratios[3:] == pytest.approx([math.sqrt(ratios[0])] * 4)


def test_first_loads_dense_at_small_loads():
    loads = tables.first_loads(100e-15)
    assert len(loads) == 8
    assert loads[0] == pytest.approx(0.5e-15) and loads[-1] == pytest.approx(100e-15)
    ratios = [b / a for a, b in zip(loads, loads[1:])]
    assert ratios[:4] == pytest.approx([ratios[-1] ** 0.5] * 4)
    assert ratios[4:] == pytest.approx([ratios[-1]] * 3)


def _measured(label, slews, loads, bump=None):
    grid_slews = sorted(set(slews) | set(tables.midpoints(slews)))
    grid_loads = sorted(set(loads) | set(tables.midpoints(loads)))
    points = {}
    for s in grid_slews:
        for c in grid_loads:
            # bilinear in the index values, so interpolation is exact without the bump
            value = 10e-12 + 0.5 * s + 3e3 * c + 1e12 * s * c
            points[(s, c)] = {name: value for name in NAMES}
    if bump:
        key, name, extra = bump
        points[key][name] += extra
    return {label: points}


def _group(*labels):
    return [SimpleNamespace(label=label) for label in labels]


SLEWS = [0.01e-9, 0.1e-9, 1e-9]
LOADS = [1e-15, 10e-15, 100e-15]


def test_exact_table_has_no_error():
    worst, slews, loads = tables.judge(_group("a"), _measured("a", SLEWS, LOADS), SLEWS, LOADS)
    assert worst["ratio"] == pytest.approx(0.0, abs=1e-9)
    assert not slews and not loads


@pytest.mark.parametrize("share, inserted", [(0.49, False), (0.51, True)])
def test_insertion_at_half_the_bound(share, inserted):
    key = (tables.midpoints(SLEWS)[1], LOADS[0])
    value = 10e-12 + 0.5 * key[0] + 3e3 * key[1] + 1e12 * key[0] * key[1]
    bound = max(tables.BOUND_FRACTION * value, tables.BOUND_TIME)
    # the bump shifts the measured value, and the bound follows it, so solve for the share
    extra = share * tables.BOUND_FRACTION * value / (1 - share * tables.BOUND_FRACTION)
    assert bound == tables.BOUND_FRACTION * value
    measured = _measured("a", SLEWS, LOADS, (key, "cell_fall", extra))
    worst, slews, loads = tables.judge(_group("a"), measured, SLEWS, LOADS)
    assert worst["ratio"] == pytest.approx(share, rel=1e-6)
    assert worst["table"] == "cell_fall"
    assert (key[0] in slews) == inserted
    assert not loads


def test_small_values_use_the_time_bound():
    key = (SLEWS[0], tables.midpoints(LOADS)[0])
    measured = _measured("a", SLEWS, LOADS, (key, "rise_transition", 1.5e-12))
    worst, slews, loads = tables.judge(_group("a"), measured, SLEWS, LOADS)
    value = measured["a"][key]["rise_transition"]
    assert value * tables.BOUND_FRACTION < tables.BOUND_TIME
    assert worst["ratio"] == pytest.approx(0.75)
    assert key[1] in loads and not slews


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_state_in_both_orders(order):
    mid = (tables.midpoints(SLEWS)[0], tables.midpoints(LOADS)[1])
    measured = {}
    measured.update(_measured("a", SLEWS, LOADS, (mid, "cell_rise", 3e-12)))
    measured.update(_measured("b", SLEWS, LOADS, (mid, "cell_rise", 6e-12)))
    worst, slews, loads = tables.judge(_group(*order), measured, SLEWS, LOADS)
    assert worst["state"] == "b"
    assert mid[0] in slews and mid[1] in loads


def test_missing_point_fails():
    measured = _measured("a", SLEWS, LOADS)
    del measured["a"][(SLEWS[1], tables.midpoints(LOADS)[0])]
    with pytest.raises(KeyError):
        tables.judge(_group("a"), measured, SLEWS, LOADS)
