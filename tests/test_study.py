import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from atlimitarcs import corners, liberty, netlist, steps, study, tables

CASES = Path(__file__).parent / "cases" / "measure"
LIMITS = Path(__file__).parents[1] / "signoff" / "atlimitarcs.limits.toml"
NAMES = study.DELAYS + study.SLEWS
LOW = (0.01e-9, 0.5e-15)
HIGH = (1.5e-9, 100e-15)


def _values(**tables_):
    return {name: tables_.get(name, 500e-12) for name in NAMES}


def _reference():
    return {("a", LOW): _values(), ("a", HIGH): _values()}


# worst error

@pytest.mark.parametrize("order", [(LOW, HIGH), (HIGH, LOW)])
def test_worst_in_both_orders(order):
    reference = {("a", key): _values() for key in order}
    values = {("a", LOW): _values(cell_rise=510e-12), ("a", HIGH): _values(cell_rise=505e-12)}
    worst = study.worst(values, reference, study.DELAYS)
    assert (worst["slew"], worst["load"]) == LOW
    assert worst["error"] == pytest.approx(10e-12)
    assert worst["share"] == pytest.approx(10e-12 / 25e-12)
    assert worst["table"] == "cell_rise"


@pytest.mark.parametrize("order", [study.DELAYS, study.DELAYS[::-1]])
def test_worst_table_in_both_orders(order):
    reference = {("a", LOW): _values()}
    values = {("a", LOW): _values(cell_rise=501e-12, cell_fall=503e-12)}
    assert study.worst(values, reference, order)["table"] == "cell_fall"


def test_small_values_use_the_time_bound():
    reference = {("a", LOW): _values(cell_fall=10e-12)}
    values = {("a", LOW): _values(cell_fall=10.5e-12)}
    assert study.worst(values, reference, study.DELAYS)["share"] == pytest.approx(0.25)


def test_share_is_of_the_reference_value():
    reference = {("a", LOW): _values(rise_transition=-100e-12)}
    values = {("a", LOW): _values(rise_transition=-95e-12)}
    assert study.worst(values, reference, study.SLEWS)["share"] == pytest.approx(1.0)


def test_missing_measurement_fails():
    values = _reference()
    del values[("a", HIGH)]
    with pytest.raises(study.StudyError, match="no cell_rise"):
        study.worst(values, _reference(), study.DELAYS)
    values = _reference()
    del values[("a", LOW)]["fall_transition"]
    with pytest.raises(study.StudyError, match="no fall_transition"):
        study.worst(values, _reference(), study.SLEWS)


@pytest.mark.parametrize("garbled", [math.nan, math.inf, None, "12p"])
def test_garbled_measurement_fails(garbled):
    values = _reference()
    values[("a", HIGH)]["cell_fall"] = garbled
    with pytest.raises(study.StudyError):
        study.worst(values, _reference(), study.DELAYS)
    with pytest.raises(study.StudyError):
        study.worst(_reference(), values, study.DELAYS)


def test_nothing_to_compare_fails():
    with pytest.raises(study.StudyError, match="no points"):
        study.worst({}, {}, study.DELAYS)


# choice

def _line(rule, seconds, delay, slew=0.0):
    return {"rule": rule, "seconds": seconds, "failure": None, "delay": {"share": delay}, "slew": {"share": slew}}


@pytest.mark.parametrize("reverse", [False, True])
def test_cheapest_rule_that_misses_is_passed_over(reverse):
    summary = [_line("cheap", 10.0, 0.1001), _line("middle", 20.0, 0.0999), _line("dear", 30.0, 0.01)]
    if reverse:
        summary.reverse()
    assert study.choose(summary) == "middle"


@pytest.mark.parametrize("reverse", [False, True])
def test_slew_error_counts_as_well(reverse):
    summary = [_line("cheap", 10.0, 0.01, slew=0.1001), _line("dear", 30.0, 0.01, slew=0.0999)]
    if reverse:
        summary.reverse()
    assert study.choose(summary) == "dear"


def test_a_tenth_exactly_passes():
    assert study.choose([_line("a", 10.0, study.PASS_SHARE)]) == "a"


def test_failed_rule_is_never_chosen():
    summary = [{"rule": "broken", "failure": "timestep too small"}, _line("slow", 50.0, 0.05)]
    assert study.choose(summary) == "slow"
    assert study.choose(summary[:1]) is None


def test_no_rule_within_a_tenth():
    assert study.choose([_line("a", 10.0, 0.2), _line("b", 20.0, 0.11)]) is None


@pytest.mark.parametrize("moved, chosen", [(0.0099, "fast"), (0.0101, None)])
def test_reference_that_still_moves_allows_no_choice(moved, chosen):
    outcome = {"settled": {"share": moved},
               "summary": [_line("reference", 900.0, 0.0), _line("fast", 10.0, 0.05)]}
    assert study.decide(outcome) == chosen


def test_reference_is_not_a_candidate():
    outcome = {"settled": {"share": 0.0}, "summary": [_line("reference", 1.0, 0.0), _line("b", 20.0, 0.2)]}
    assert study.decide(outcome) is None


# table range

def test_grid_holds_forty_points_and_the_four_corners():
    arc = study.Arc("x", [], tables.geometric(tables.FIRST_SLEW, 1.5e-9, study.SLEW_POINTS),
                    tables.geometric(tables.FIRST_LOAD, 140e-15, study.LOAD_POINTS))
    keys = arc.keys()
    assert len(keys) >= 40 and len(set(keys)) == len(keys)
    assert set(arc.corners()) == {(0.01e-9, 0.5e-15), (0.01e-9, 140e-15), (1.5e-9, 0.5e-15), (1.5e-9, 140e-15)}
    assert set(arc.corners()) <= set(keys)


def test_halved_rule_has_half_the_step():
    reference = steps.rule("reference")
    finer = study.halved(reference)
    assert finer.maximum_step(1e-9, 1e-9) == reference.maximum_step(1e-9, 1e-9) / 2
    assert finer.reltol == reference.reltol and finer.name != reference.name


# one ngspice run of each rule on the ideal rc

def _arc():
    subckt = netlist.read(CASES / "rc.spice")
    cell = SimpleNamespace(name="rc", subckt=subckt, outputs=["Y"])
    corner = corners.load(LIMITS, ["tt_027C_1v80"])[0]
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    arc = SimpleNamespace(input="A", output="Y", kind="combinational")
    fixed, includes = tables.fixed_deck(cell, "A", {}, corner, ["Y"], "ideal rc")
    setup = tables.Setup(cell, arc, {}, ("0", "1"), corner, thresholds, fixed, includes, "ideal rc",
                         estimate=(1.386e-9, 0.0))
    return study.Arc("ideal rc", [setup], [0.01e-9, 1e-9], [1e-21, 10e-15])


def test_measure_runs_each_rule_on_its_own_cache(tmp_path):
    arc = _arc()
    today, seconds, transients = study.measure([arc], steps.rule("fixed"), 2, tmp_path / "fixed")
    assert transients == 4 and seconds > 0
    assert len(list((tmp_path / "fixed" / "cache").glob("*/*.json"))) == 4
    chosen, _, transients = study.measure([arc], steps.rule(), 2, tmp_path / "default")
    assert transients == 4
    assert set(chosen) == set(today)

    # the ideal rc after a short ramp: 50% at ln 2 RC
    for (label, key), values in chosen.items():
        if key[0] == 0.01e-9:
            assert values["cell_rise"] == pytest.approx(math.log(2) * 1e-9 * (1 + key[1] / 100e-15), rel=0.01)
    assert study.worst(chosen, today, NAMES)["share"] < 0.1


def test_report_names_the_choice_and_a_failed_rule():
    where = {"error": 1e-12, "table": "cell_fall", "label": "a", "slew": 1.5e-9, "load": 0.5e-15}
    summary = [_line("reference", 900.0, 0.0), _line("fixed", 30.0, 0.12), _line("fast", 10.0, 0.05),
               {"rule": "broken", "failure": "timestep too small"}]
    for line in summary:
        if "delay" in line:
            line["delay"].update(where)
            line["slew"].update(where)
    settled = dict(where, share=0.001, seconds=100.0)
    outcome = {"arcs": [], "points": 0, "summary": summary, "settled": settled, "floor": 5.0}
    text = study.report(outcome, study.decide(outcome), "atlimitarcs study", "today")
    assert "broken           failed: timestep too small" in text
    assert "chosen: fast" in text
    assert "rule fixed over rule fast in ngspice seconds: 3.00" in text
