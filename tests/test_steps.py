import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from atlimitarcs import corners, decks, liberty, netlist, steps, tables
from atlimitarcs.pool import Pool

CASES = Path(__file__).parent / "cases" / "measure"
LIMITS = Path(__file__).parents[1] / "signoff" / "atlimitarcs.limits.toml"
BOUNDED = [rule for rule in steps.RULES.values() if rule.kind == "bounded"]


def _middle(low, high):
    return math.sqrt(low * high)


# limits of every rule

@pytest.mark.parametrize("rule", steps.RULES.values(), ids=lambda rule: rule.name)
def test_ramp_limits(rule):
    transition = _middle(rule.smallest_transition, rule.largest_transition)
    for ramp in (rule.shortest_ramp, rule.shortest_ramp * 1.001, rule.longest_ramp * 0.999, rule.longest_ramp):
        assert rule.maximum_step(ramp, transition) > 0
    for ramp in (rule.shortest_ramp * 0.999, rule.longest_ramp * 1.001):
        with pytest.raises(steps.StepError, match="input ramp"):
            rule.maximum_step(ramp, transition)
        with pytest.raises(steps.StepError, match="input ramp"):
            rule.lines(ramp, transition, 10e-9)


@pytest.mark.parametrize("rule", steps.RULES.values(), ids=lambda rule: rule.name)
def test_transition_limits(rule):
    ramp = _middle(rule.shortest_ramp, rule.longest_ramp)
    for transition in (rule.smallest_transition, rule.smallest_transition * 1.001,
                       rule.largest_transition * 0.999, rule.largest_transition):
        assert rule.maximum_step(ramp, transition) > 0
    for transition in (rule.smallest_transition * 0.999, rule.largest_transition * 1.001):
        with pytest.raises(steps.StepError, match="expected transition"):
            rule.maximum_step(ramp, transition)


@pytest.mark.parametrize("rule", steps.RULES.values(), ids=lambda rule: rule.name)
def test_missing_input_fails(rule):
    ramp = _middle(rule.shortest_ramp, rule.longest_ramp)
    transition = _middle(rule.smallest_transition, rule.largest_transition)
    with pytest.raises(steps.StepError):
        rule.maximum_step(math.nan, transition)
    with pytest.raises(steps.StepError):
        rule.maximum_step(ramp, math.nan)
    with pytest.raises(TypeError):
        rule.maximum_step(None, transition)


@pytest.mark.parametrize("name", ["fine_2_200", "fine_3_200", "finer_3_200", "cubic_07", "cubic_10", "cubic_15"])
def test_fine_rule_limits(name):
    rule = steps.rule(name)
    for ramp in (10e-12, 9e-9):
        assert rule.maximum_step(ramp, 100e-12) > 0
    for ramp in (9.99e-12, 9.01e-9):
        with pytest.raises(steps.StepError, match="input ramp"):
            rule.maximum_step(ramp, 100e-12)
    for transition in (5e-12, 8e-9):
        assert rule.maximum_step(1e-9, transition) > 0
    for transition in (4.99e-12, 8.01e-9):
        with pytest.raises(steps.StepError, match="expected transition"):
            rule.maximum_step(1e-9, transition)


def test_fine_rule_step_and_tolerances():
    rule = steps.rule("fine_3_200")
    assert rule.maximum_step(9e-9, 5e-12) == pytest.approx(45e-12)
    assert rule.maximum_step(10e-12, 8e-9) == pytest.approx(8e-9 / 3)
    assert rule.lines(1e-9, 300e-12, 8e-9)[1] == "option reltol=0.0001 trtol=0.3 chgtol=1e-16"
    assert steps.rule("finer_3_200").lines(1e-9, 300e-12, 8e-9)[1] == "option reltol=0.0001 trtol=0.2 chgtol=1e-16"


def test_cubic_rule_step_and_tolerances():
    rule = steps.rule("cubic_10")
    assert rule.crossing == "cubic"
    assert rule.maximum_step(9e-9, 5e-12) == pytest.approx(1.8e-9)
    assert rule.maximum_step(10e-12, 8e-9) == pytest.approx(8e-9)
    assert rule.maximum_step(1e-9, 300e-12) == pytest.approx(300e-12)
    assert rule.maximum_step(2e-9, 300e-12) == pytest.approx(400e-12)
    assert rule.lines(1e-9, 300e-12, 8e-9)[1] == "option reltol=0.0001 trtol=1 chgtol=1e-16"
    assert steps.rule("cubic_07").lines(1e-9, 300e-12, 8e-9)[1] == "option reltol=0.0001 trtol=0.7 chgtol=1e-16"
    assert steps.rule("fine_3_200").crossing == "linear"


def test_unknown_crossing_fails():
    with pytest.raises(steps.StepError, match="crossing 'quadratic' is not one of linear, cubic"):
        steps.StepRule("odd", "bounded", divisions=1, crossing="quadratic")


def test_flow_inputs_lie_inside_the_default():
    # first slew, kit limit, transition floor of Setup.transition and the load search's last guess
    rule = steps.rule()
    for ramp in (0.01e-9 / 0.6, 1.5e-9 / 0.6):
        for transition in (5e-12, 1.2 * 1.5e-9):
            assert rule.maximum_step(ramp, transition) > 0


# step and lines

def test_fixed_step():
    rule = steps.RULES["fixed"]
    assert rule.maximum_step(1e-9, 100e-12) == pytest.approx(4e-12)
    assert rule.maximum_step(1e-9, 4e-12) == pytest.approx(0.2e-12)


@pytest.mark.parametrize("rule", BOUNDED, ids=lambda rule: rule.name)
def test_bounded_step_takes_the_larger_share(rule):
    # ramp share larger, then transition share larger
    slow = (rule.longest_ramp, rule.smallest_transition)
    fast = (rule.shortest_ramp, rule.largest_transition)
    assert rule.maximum_step(*slow) == pytest.approx(rule.longest_ramp / rule.ramp_divisions)
    assert rule.maximum_step(*fast) == pytest.approx(rule.largest_transition / rule.divisions)


def test_edge_rule_in_both_orders():
    rule = steps.StepRule("edge", "bounded", divisions=40, ramp_divisions=150)
    assert rule.maximum_step(2.5e-9, 16e-12) == pytest.approx(2.5e-9 / 150)
    assert rule.maximum_step(16.7e-12, 1.5e-9) == pytest.approx(1.5e-9 / 40)


def test_constant_step():
    assert steps.RULES["reference"].maximum_step(2.5e-9, 1.5e-9) == 0.05e-12


def test_unknown_kind_and_name_fail():
    with pytest.raises(steps.StepError, match="unknown kind"):
        steps.StepRule("odd", "adaptive", divisions=10).maximum_step(1e-10, 1e-10)
    with pytest.raises(steps.StepError, match="no step rule"):
        steps.rule("no_such_rule")


@pytest.mark.parametrize("rule", BOUNDED, ids=lambda rule: rule.name)
def test_bounded_lines_give_tmax(rule):
    ramp, transition, stop = 1e-9, 200e-12, 8e-9
    step = decks.number(rule.maximum_step(ramp, transition))
    lines = rule.lines(ramp, transition, stop)
    assert lines[-1] == f"tran {step} {decks.number(stop)} 0 {step}"


def test_fixed_lines_have_no_tmax():
    lines = steps.RULES["fixed"].lines(1e-9, 100e-12, 8e-9)
    assert lines[-1] == "tran 4e-12 8e-09"


@pytest.mark.parametrize("rule", steps.RULES.values(), ids=lambda rule: rule.name)
def test_every_rule_sets_its_tolerances(rule):
    ramp = _middle(rule.shortest_ramp, rule.longest_ramp)
    transition = _middle(rule.smallest_transition, rule.largest_transition)
    [option] = [line for line in rule.lines(ramp, transition, 10e-9) if line.startswith("option")]
    assert f"reltol={decks.number(rule.reltol)}" in option
    assert f"trtol={decks.number(rule.trtol)}" in option
    assert f"chgtol={decks.number(rule.chgtol)}" in option


# defaults

def test_default_is_a_known_rule_with_its_measured_error():
    assert steps.DEFAULT in steps.RULES
    assert "fixed" in steps.RULES and "reference" in steps.RULES
    error = steps.MEASURED_ERROR[steps.DEFAULT]
    assert 0 <= error <= 0.1


def test_fixed_rule_is_todays():
    rule = steps.RULES["fixed"]
    assert (rule.kind, rule.divisions, rule.floor, rule.reltol) == ("fixed", 25, 0.2e-12, 1e-3)


# cache key

def _setup():
    subckt = netlist.read(CASES / "rc.spice")
    cell = SimpleNamespace(name="rc", subckt=subckt, outputs=["Y"])
    corner = corners.load(LIMITS, ["tt_027C_1v80"])[0]
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    arc = SimpleNamespace(input="A", output="Y", kind="combinational")
    fixed, includes = tables.fixed_deck(cell, "A", {}, corner, ["Y"], "ideal rc")
    return tables.Setup(cell, arc, {}, ("0", "1"), corner, thresholds, fixed, includes, "ideal rc")


def test_cache_key_follows_the_rule(tmp_path):
    setup = _setup()
    pool = Pool(jobs=1, cache=tmp_path / "cache", run_root=tmp_path / "run")
    keys = {}
    for name in ("fixed", steps.DEFAULT, "tight_12", "tight_6_50", "tight_8_400", "fine_3_200", "finer_3_200"):
        job = tables.job(setup, [(0.1e-9, 5e-15)], estimate=0.2e-9, rule=steps.rule(name))
        keys[name] = pool.key(job, job.points[0])
    again = tables.job(setup, [(0.1e-9, 5e-15)], estimate=0.2e-9, rule=steps.rule("fixed"))
    assert pool.key(again, again.points[0]) == keys["fixed"]
    assert len({keys["fixed"], keys["tight_12"], keys["tight_6_50"]}) == 3
    assert len({keys["tight_8_400"], keys["fine_3_200"], keys["finer_3_200"]}) == 3
    if steps.DEFAULT != "fixed":
        assert keys[steps.DEFAULT] != keys["fixed"]


def test_cache_key_follows_a_tolerance(tmp_path):
    setup = _setup()
    pool = Pool(jobs=1, cache=tmp_path / "cache", run_root=tmp_path / "run")
    first = steps.StepRule("a", "bounded", divisions=12, ramp_divisions=12, trtol=0.07)
    second = steps.StepRule("a", "bounded", divisions=12, ramp_divisions=12, trtol=0.05)
    jobs = [tables.job(setup, [(0.1e-9, 5e-15)], estimate=0.2e-9, rule=rule) for rule in (first, second)]
    assert pool.key(jobs[0], jobs[0].points[0]) != pool.key(jobs[1], jobs[1].points[0])
