import math
from types import SimpleNamespace

import pytest

from atlimitarcs import tables
from atlimitarcs.interpolate import bilinear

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
    return [SimpleNamespace(label=label, names=lambda: NAMES) for label in labels]


SLEWS = [0.01e-9, 0.1e-9, 1e-9]
LOADS = [1e-15, 10e-15, 100e-15]


SHARE = 0.88


def test_exact_table_has_no_error():
    worst, slews, loads = tables.judge(_group("a"), _measured("a", SLEWS, LOADS), SLEWS, LOADS, SHARE)
    assert worst["ratio"] == pytest.approx(0.0, abs=1e-9)
    assert not slews and not loads


@pytest.mark.parametrize("share, inserted", [(SHARE / 2 - 0.01, False), (SHARE / 2 + 0.01, True)])
def test_insertion_at_half_the_judging_share(share, inserted):
    key = (tables.midpoints(SLEWS)[1], LOADS[0])
    value = 10e-12 + 0.5 * key[0] + 3e3 * key[1] + 1e12 * key[0] * key[1]
    bound = max(tables.BOUND_FRACTION * value, tables.BOUND_TIME)
    # the bump shifts the measured value, and the bound follows it, so solve for the share
    extra = share * tables.BOUND_FRACTION * value / (1 - share * tables.BOUND_FRACTION)
    assert bound == tables.BOUND_FRACTION * value
    measured = _measured("a", SLEWS, LOADS, (key, "cell_fall", extra))
    worst, slews, loads = tables.judge(_group("a"), measured, SLEWS, LOADS, SHARE)
    assert worst["ratio"] == pytest.approx(share, rel=1e-6)
    assert worst["table"] == "cell_fall"
    assert (key[0] in slews) == inserted
    assert not loads


def test_small_values_use_the_time_bound():
    key = (SLEWS[0], tables.midpoints(LOADS)[0])
    measured = _measured("a", SLEWS, LOADS, (key, "rise_transition", 1.5e-12))
    worst, slews, loads = tables.judge(_group("a"), measured, SLEWS, LOADS, SHARE)
    value = measured["a"][key]["rise_transition"]
    assert value * tables.BOUND_FRACTION < tables.BOUND_TIME
    assert worst["ratio"] == pytest.approx(0.75)
    assert key[1] in loads and not slews


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_state_in_both_orders(order):
    probe = (tables.midpoints(SLEWS)[0], LOADS[2])
    measured = {}
    measured.update(_measured("a", SLEWS, LOADS, (probe, "cell_rise", 5e-12)))
    measured.update(_measured("b", SLEWS, LOADS, (probe, "cell_rise", 10e-12)))
    worst, slews, loads = tables.judge(_group(*order), measured, SLEWS, LOADS, SHARE)
    assert worst["state"] == "b"
    assert probe[0] in slews and not loads


def test_missing_probe_fails():
    measured = _measured("a", SLEWS, LOADS)
    del measured["a"][(SLEWS[2], tables.midpoints(LOADS)[0])]
    with pytest.raises(KeyError):
        tables.judge(_group("a"), measured, SLEWS, LOADS, SHARE)


def test_probed_lines_take_every_other_and_the_last():
    assert tables.probed_lines(2) == [0, 1]
    assert tables.probed_lines(7) == [0, 2, 4, 6]
    assert tables.probed_lines(8) == [0, 2, 4, 6, 7]
    lines = tables.probed_lines(8)
    assert [tables.bracket(lines, interval) for interval in range(7)] == \
        [(0, 2), (0, 2), (2, 4), (2, 4), (4, 6), (4, 6), (6, 7)]


def test_probe_count_of_an_eight_by_eight_index():
    slews, loads = tables.first_slews(1.5e-9), tables.first_loads(100e-15)
    # 7 slew intervals on 5 probed load lines and 7 load intervals on 5 probed slew lines
    assert len(tables.probes(slews, loads)) == 70
    assert len(set(tables.probes(slews, loads))) == 70


def _quadratic(curve_slew, curve_load, slews, loads):
    """Measured points of f = 1 ns + a s^2 + b c^2 at the grid, the probes and the cell centres."""
    grid_slews = sorted(set(slews) | set(tables.midpoints(slews)))
    grid_loads = sorted(set(loads) | set(tables.midpoints(loads)))
    return {"a": {(s, c): {name: 1e-9 + curve_slew * s * s + curve_load * c * c for name in NAMES}
                  for s in grid_slews for c in grid_loads}}


def _centre_ratio(measured, slews, loads):
    table = [[measured["a"][(s, c)]["cell_rise"] for c in loads] for s in slews]
    worst = 0.0
    for s in tables.midpoints(slews):
        for c in tables.midpoints(loads):
            actual = measured["a"][(s, c)]["cell_rise"]
            error = abs(bilinear(slews, loads, table, s, c) - actual)
            worst = max(worst, error / max(tables.BOUND_FRACTION * actual, tables.BOUND_TIME))
    return worst


@pytest.mark.parametrize("share_each, caught", [(0.6, True), (0.4, False)])
def test_a_miss_between_the_probes_is_caught(share_each, caught):
    # equal curvature in both axes: each probe alone sits at share_each of the bound, and the cell
    # centre, which no probe reaches, at twice that
    slews, loads = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0]
    curve = share_each * tables.BOUND_FRACTION * 1e-9 * 4
    measured = _quadratic(curve, curve, slews, loads)
    assert (_centre_ratio(measured, slews, loads) > SHARE) == caught
    worst, _, _ = tables.judge(_group("a"), measured, slews, loads, SHARE)
    assert worst["along_slew"] < SHARE and worst["along_load"] < SHARE
    assert worst["ratio"] >= _centre_ratio(measured, slews, loads) * 0.98
    assert (worst["ratio"] > SHARE) == caught


def test_curvature_of_opposite_signs_is_not_cancelled():
    # the centre's own error cancels, but the edges still miss
    slews, loads = [0.0, 1.0, 2.0], [0.0, 1.0, 2.0]
    curve = 0.6 * tables.BOUND_FRACTION * 1e-9 * 4
    measured = _quadratic(curve, -curve, slews, loads)
    assert _centre_ratio(measured, slews, loads) < 0.05
    worst, _, _ = tables.judge(_group("a"), measured, slews, loads, SHARE)
    assert worst["ratio"] > SHARE


def test_judging_share_needs_a_measured_step_error(monkeypatch):
    monkeypatch.setitem(tables.steps.MEASURED_ERROR, tables.steps.DEFAULT, None)
    with pytest.raises(tables.TablesError, match="no measured error"):
        tables.judging_share()
    monkeypatch.setitem(tables.steps.MEASURED_ERROR, tables.steps.DEFAULT, 0.12)
    assert tables.judging_share() == pytest.approx(0.88)
    monkeypatch.setitem(tables.steps.MEASURED_ERROR, tables.steps.DEFAULT, 0.02)
    assert tables.judging_share() == tables.JUDGING_CAP


# a stand-in for ngspice: each point's figures come from a formula of its slew and load
import re

from atlimitarcs import corners, liberty, netlist

ROOT = __import__("pathlib").Path(__file__).parents[1]
LIMIT = 1.5e-9


def _setup():
    subckt = netlist.read(ROOT / "tests" / "cases" / "measure" / "rc.spice")
    cell = SimpleNamespace(name="rc", subckt=subckt, outputs=["Y"])
    corner = corners.load(ROOT / "signoff" / "atlimitarcs.limits.toml", ["tt_027C_1v80"])[0]
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    arc = SimpleNamespace(input="A", output="Y", kind="combinational")
    fixed, includes = tables.fixed_deck(cell, "A", {}, corner, ["Y"], "stand-in")
    return tables.Setup(cell, arc, {}, ("0", "1"), corner, thresholds, fixed, includes, "stand-in")


def _simulate(task, model):
    counts = []
    try:
        jobs = task.send(None)
        while True:
            counts.append(sum(len(job.points) for job in jobs))
            results = []
            for job in jobs:
                values = []
                for point in job.points:
                    pwl = re.search(r"alter @vin_A\[pwl\] = \[ ([^]]*) \]", point.lines).group(1).split()
                    slew = (float(pwl[4]) - float(pwl[2])) * (0.8 - 0.2)
                    load = float(re.search(r"alter cload_Y = (\S+)", point.lines).group(1))
                    delay, transition = model(slew, load)
                    values.append({"delay_1": delay, "slew_1": transition, "delay_2": delay,
                                   "slew_2": transition, "settle_1": 1.8, "settle_2": 0.0})
                results.append(values)
            jobs = task.send(results)
    except StopIteration as stop:
        return stop.value, counts


def test_load_search_on_a_straight_line():
    found, history = _simulate(tables.load_search([_setup()], LIMIT),
                               lambda slew, load: (1e-11, 5e-12 + 1e4 * load))[0]
    assert found == pytest.approx((LIMIT - 5e-12) / 1e4, rel=1e-9)
    assert len(history["stand-in"]) == 3


def test_load_search_gives_up_after_its_steps():
    # the transition jumps across the limit, so no load lands within the tolerance
    def model(slew, load):
        return 1e-11, (0.9 if load < 100e-15 else 1.1) * LIMIT * load / 100e-15

    with pytest.raises(tables.TablesError, match=f"in {tables.SEARCH_STEPS} steps"):
        _simulate(tables.load_search([_setup()], LIMIT), model)


def test_load_search_refuses_a_falling_transition():
    with pytest.raises(tables.TablesError, match="does not grow"):
        _simulate(tables.load_search([_setup()], LIMIT), lambda slew, load: (1e-11, 1e-9 - 1e4 * load))


def test_bilinear_figures_need_no_refinement():
    result, counts = _simulate(tables.arc_tables([_setup()], SLEWS, LOADS, SHARE),
                               lambda slew, load: (1e-11 + 0.5 * slew + 2e3 * load, 1e-11 + 3e3 * load))
    assert result["rounds"] == 0 and result["slews"] == SLEWS and result["loads"] == LOADS
    # a 3 by 3 grid and 2 probes on each of the 2 probed lines of both axes
    assert counts == [17]
    assert result["transients"] == 17


def test_refinement_stops_at_its_round_limit():
    # strongly curved in load, so every round inserts points
    result, counts = _simulate(tables.arc_tables([_setup()], SLEWS, LOADS, SHARE),
                               lambda slew, load: (1e-11 + 1e-9 * math.sqrt(load / 100e-15), 2e-11))
    assert result["rounds"] <= tables.ROUNDS
    assert len(result["slews"]) <= tables.MAX_POINTS and len(result["loads"]) <= tables.MAX_POINTS
    assert len(counts) == result["rounds"] + 1
    # each round simulates only the points it has not seen
    assert result["transients"] == sum(counts)


def test_point_cap_stops_refinement():
    slews = tables.first_slews(1.5e-9)
    loads = tables.geometric(1e-15, 100e-15, tables.MAX_POINTS)
    kink = (loads[12] + loads[13]) / 2

    def model(slew, load):
        return 1e-11 + 1e-9 * abs(load - kink) / 100e-15, 2e-11

    result, _ = _simulate(tables.arc_tables([_setup()], slews, loads, SHARE), model)
    # the index is full, so the midpoint that misses is reported, not inserted
    assert result["loads"] == loads and result["rounds"] == 0
    assert result["worst"]["ratio"] > 1
    assert result["worst"]["load"] == pytest.approx(kink)


def test_one_point_below_the_cap_is_still_inserted():
    slews = tables.first_slews(1.5e-9)
    loads = tables.geometric(1e-15, 100e-15, tables.MAX_POINTS - 1)
    kink = (loads[12] + loads[13]) / 2

    def model(slew, load):
        return 1e-11 + 1e-9 * abs(load - kink) / 100e-15, 2e-11

    result, _ = _simulate(tables.arc_tables([_setup()], slews, loads, SHARE), model)
    assert len(result["loads"]) == tables.MAX_POINTS and result["rounds"] == 1
    assert result["worst"]["ratio"] < 0.5


def test_thresholds_from_the_kit_header():
    header = liberty.read_kit_header()
    thresholds = tables.Thresholds.from_header(header, 1.6)
    assert (thresholds.delay_input, thresholds.delay_output) == (0.5, 0.5)
    assert (thresholds.slew_lower, thresholds.slew_upper, thresholds.derate) == (0.2, 0.8, 1.0)
    assert thresholds.ramp(0.3e-9) == pytest.approx(0.5e-9)
    # a derate of 0.5: a library slew of 0.3 ns is 0.15 ns between 20% and 80%, a 0.25 ns ramp
    assert tables.Thresholds.from_header(dict(header, slew_derate_from_library=0.5), 1.6).ramp(0.3e-9) \
        == pytest.approx(0.25e-9)
    uneven = dict(header, output_threshold_pct_fall=40.0)
    with pytest.raises(tables.TablesError, match="output_threshold"):
        tables.Thresholds.from_header(uneven, 1.6)
    missing = {key: value for key, value in header.items() if key != "slew_derate_from_library"}
    with pytest.raises(KeyError):
        tables.Thresholds.from_header(missing, 1.6)


def test_each_edge_is_measured_at_its_last_crossings_inside_its_window():
    lines = tables.crossings(2, "S", "X", "fall", "rise", (1e-9, 3e-9), tables.Thresholds(1.8, 0.5, 0.5, 0.2, 0.8, 1.0))
    assert lines[0] == "meas tran input_2 when v(S)=0.9 fall=1 from=1e-09 to=3e-09"
    assert lines[1] == "meas tran output_2 when v(X)=0.9 rise=last from=1e-09 to=3e-09"
    assert lines[2] == "meas tran first_2 when v(X)=0.36 rise=last from=1e-09 to=3e-09"
    assert lines[3] == "meas tran last_2 when v(X)=1.44 rise=last from=1e-09 to=3e-09"
    assert lines[4:] == ["let delay_2 = output_2 - input_2", "let slew_2 = last_2 - first_2"]
    falling = tables.crossings(1, "A", "Y", "rise", "fall", (0.0, 1e-9), tables.Thresholds(1.8, 0.5, 0.5, 0.2, 0.8, 1.0))
    assert "when v(Y)=1.44 fall=last" in falling[2] and "when v(Y)=0.36 fall=last" in falling[3]


def test_load_search_sets_the_delay_estimate_that_widens_the_window():
    setup = _setup()
    _simulate(tables.load_search([setup], LIMIT), lambda slew, load: (0.3e-9 + 2e3 * load, 5e-12 + 1e4 * load))
    assert setup.delay_estimate == (pytest.approx(0.3e-9), pytest.approx(2e3))
    assert setup.delay(10e-15) == pytest.approx(0.32e-9)
    # a cell of several stages keeps its delay on top of its output transition in every window
    _, _, second, _ = tables.window(1e-10, 20e-12, setup.delay(10e-15))
    _, _, plain, _ = tables.window(1e-10, 20e-12)
    assert second - plain == pytest.approx(2 * 0.32e-9)
