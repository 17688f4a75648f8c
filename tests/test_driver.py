import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from atlimitarcs import corners, driver, liberty, netlist, recognise, tables
from atlimitarcs.driver import DriverError, Fit
from atlimitarcs.flow import drive
from atlimitarcs.pool import Pool

ROOT = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "atlimitarcs.limits.toml"
RC_CELL = ROOT / "tests" / "cases" / "measure" / "rc.spice"
RESISTANCE = 10e3
CAPACITANCE = 100e-15
TOP = 100e-15

# the slowest edge of the ideal RC stays inside the step rules' 2 ns
RC_TOP = 30e-15


def corner_and_thresholds():
    corner = corners.load(LIMITS, ["tt_027C_1v80"])[0]
    return corner, tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)


def rc_setup(levels=("0", "1")):
    corner, thresholds = corner_and_thresholds()
    subckt = netlist.read(RC_CELL)
    cell = SimpleNamespace(name="rc", subckt=subckt, outputs=["Y"])
    arc = SimpleNamespace(input="A", output="Y", kind="combinational")
    fixed, includes = tables.fixed_deck(cell, "A", {}, corner, ["Y"], "ideal rc")
    # the 20% to 80% time of R into its own C and the load
    estimate = (math.log(4) * RESISTANCE * CAPACITANCE, math.log(4) * RESISTANCE)
    return tables.Setup(cell, arc, {}, levels, corner, thresholds, fixed, includes, "ideal rc", estimate)


def line(rout, cout, loads):
    return [driver.ELMORE * rout * (cout + load) for load in loads]


def both(label, rise, fall):
    return {label: {"rise": rise, "fall": fall}}


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driver")
    return Pool(jobs=2, cache=folder / "cache", run_root=folder / "run")


@pytest.fixture(scope="module")
def inverter(pool):
    corner, thresholds = corner_and_thresholds()
    cell = recognise.recognise(netlist.read(ROOT / "cells" / "ala_inv_1.spice"))
    group = tables.setups(cell, corner, thresholds)

    # the transition estimates that size each transient's window and step
    header = liberty.read_kit_header()
    drive(pool, tables.load_search(group, float(header["default_max_transition"]) * header["time_scale"]))
    return group


@pytest.fixture(scope="module")
def inverter_fits(pool, inverter):
    return drive(pool, driver.fit_arcs(inverter, TOP))


# fit loads

def test_fit_loads_are_geometric():
    loads = driver.fit_loads(TOP)
    assert len(loads) == 6
    assert loads[0] == pytest.approx(TOP / 20) and loads[-1] == TOP
    ratios = [b / a for a, b in zip(loads, loads[1:])]
    assert ratios == pytest.approx([20 ** 0.2] * 5)


def test_fit_loads_of_a_three_state_output_add_its_pin():
    loads = driver.fit_loads(TOP + 4e-15, 4e-15)
    assert loads == pytest.approx([4e-15 + load for load in driver.fit_loads(TOP)])
    with pytest.raises(DriverError, match="not above"):
        driver.fit_loads(4e-15, 4e-15)


@pytest.mark.parametrize("top", [0.0, -1e-15, math.nan, None])
def test_fit_loads_need_a_positive_top(top):
    with pytest.raises(DriverError):
        driver.fit_loads(top)


# least squares

def test_fit_recovers_a_line():
    loads = driver.fit_loads(TOP)
    result = driver.fit(loads, line(4.2e3, 3.1e-15, loads))
    assert result.rout == pytest.approx(4.2e3, rel=1e-9)
    assert result.cout == pytest.approx(3.1e-15, rel=1e-9)
    assert result.delay(50e-15) == pytest.approx(0.69 * 4.2e3 * 53.1e-15, rel=1e-9)


def test_fit_is_least_squares_by_hand():
    # three points off a line: slope and intercept from the normal equations worked out on paper
    loads = [0.0, 10e-15, 20e-15]
    delays = [10e-12, 50e-12, 70e-12]
    slope = 3e-12 / 1e-15
    intercept = 130e-12 / 3 - slope * 10e-15
    result = driver.fit(loads, delays)
    assert result.rout == pytest.approx(slope / 0.69, rel=1e-9)
    assert result.cout == pytest.approx(intercept / slope, rel=1e-9)


def test_cout_just_below_zero_fails():
    loads = driver.fit_loads(TOP)
    assert driver.fit(loads, line(5e3, 0.01e-15, loads)).cout == pytest.approx(0.01e-15, rel=1e-6)
    with pytest.raises(DriverError, match="Cout .* is negative"):
        driver.fit(loads, line(5e3, -0.01e-15, loads))


def test_falling_delay_fails():
    loads = driver.fit_loads(TOP)
    with pytest.raises(DriverError, match="Rout"):
        driver.fit(loads, list(reversed(line(5e3, 2e-15, loads))))


def test_two_points_are_enough_and_one_is_not():
    assert driver.fit([1e-15, 2e-15], [10e-12, 20e-12]).cout == pytest.approx(0.0, abs=1e-24)
    with pytest.raises(DriverError, match="two points"):
        driver.fit([1e-15], [10e-12])


@pytest.mark.parametrize("loads, delays, message", [
    ([1e-15, 2e-15, 3e-15], [1e-12, 2e-12], "3 loads but 2 delays"),
    ([1e-15, 2e-15], [1e-12, math.nan], "not finite"),
    ([1e-15, math.inf], [1e-12, 2e-12], "not finite"),
    ([1e-15, None], [1e-12, 2e-12], "not a number"),
    ([1e-15, 2e-15], ["1p", 2e-12], "not a number"),
    (None, [1e-12, 2e-12], "needs loads and delays"),
    ([2e-15, 2e-15], [1e-12, 2e-12], "all 2 loads"),
])
def test_missing_or_garbled_fit_input_fails(loads, delays, message):
    with pytest.raises(DriverError, match=message):
        driver.fit(loads, delays)


# time limit

def test_time_limit_closed_form():
    # 0.9 * 10 ns / (0.69 * 5 kohm) = 2.608696 pF, less 3 fF
    assert driver.time_limit(5e3, 3e-15, 10e-9) == pytest.approx(2.605696e-12, rel=1e-6)
    assert driver.time_limit(5e3, 3e-15, 10e-9, eta=0.45) == pytest.approx(1.301348e-12, rel=1e-6)


def test_time_limit_just_past_an_empty_budget():
    rout, cout = 5e3, 3e-15
    period = driver.ELMORE * rout * cout / driver.ETA
    assert driver.time_limit(rout, cout, 1.001 * period) == pytest.approx(0.001 * cout, rel=1e-6)
    with pytest.raises(DriverError, match="no load meets"):
        driver.time_limit(rout, cout, 0.999 * period)


@pytest.mark.parametrize("rout, cout, period", [(-1.0, 1e-15, 1e-9), (1e3, -1e-18, 1e-9), (1e3, 1e-15, 0.0),
                                                (math.nan, 1e-15, 1e-9), (1e3, None, 1e-9)])
def test_time_limit_refuses_bad_inputs(rout, cout, period):
    with pytest.raises(DriverError):
        driver.time_limit(rout, cout, period)


@pytest.mark.parametrize("rise, fall, edge", [(8e3, 4e3, "rise"), (4e3, 8e3, "fall")])
def test_larger_rout_binds(rise, fall, edge):
    fits = both("a", Fit(rise, 2e-15, [], []), Fit(fall, 2e-15, [], []))
    found = driver.output_time_limit(fits, 10e-9)
    assert found["edge"] == edge and found["rout"] == 8e3
    assert found["capacitance"] == pytest.approx(driver.time_limit(8e3, 2e-15, 10e-9))


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_slowest_state_binds(order):
    states = {"fast": both("fast", Fit(3e3, 2e-15, [], []), Fit(2e3, 2e-15, [], [])),
              "slow": both("slow", Fit(3e3, 2e-15, [], []), Fit(6e3, 2e-15, [], []))}
    fits = {**states[order[0]], **states[order[1]]}
    found = driver.output_time_limit(fits, 10e-9)
    assert (found["state"], found["edge"]) == ("slow", "fall")
    assert found["capacitance"] == pytest.approx(0.9 * 10e-9 / (0.69 * 6e3) - 2e-15)


def test_time_limit_without_a_fit_fails():
    with pytest.raises(DriverError, match="no fits"):
        driver.output_time_limit({}, 10e-9)
    with pytest.raises(DriverError, match="no fall fit"):
        driver.output_time_limit({"a": {"rise": Fit(1e3, 1e-15, [], [])}}, 10e-9)


# rounds

@pytest.mark.parametrize("current, settled", [(100.99e-15, True), (101.01e-15, False),
                                              (99.01e-15, True), (98.99e-15, False)])
def test_convergence_at_one_percent(current, settled):
    assert driver.converged(100e-15, current) is settled


@pytest.mark.parametrize("previous", [0.0, -1e-15, math.nan])
def test_convergence_needs_a_positive_top(previous):
    with pytest.raises(DriverError):
        driver.converged(previous, 100e-15)


# figures

def test_ratio_bound_switches_at_40_ps():
    # 5% of 30 ps is under 2 ps, 5% of 50 ps is over
    assert driver.ratio(31e-12, 30e-12) == pytest.approx(0.5)
    assert driver.ratio(49e-12, 50e-12) == pytest.approx(0.4)
    assert driver.ratio(48e-12, 50e-12) == pytest.approx(0.8)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_takes_the_worst_in_either_order(order):
    rows = [{"state": "a", "edge": "rise", "load": 1e-15, "ratio": 0.3},
            {"state": "b", "edge": "fall", "load": 9e-15, "ratio": 0.7}]
    found = driver.summary([rows[k] for k in order])
    assert (found["state"], found["edge"], found["ratio"]) == ("b", "fall", 0.7)
    assert found["range"] == (1e-15, 9e-15) and found["points"] == 2


def test_summary_of_nothing_or_a_garbled_ratio_fails():
    with pytest.raises(DriverError, match="no points"):
        driver.summary([])
    with pytest.raises(DriverError, match="not finite"):
        driver.summary([{"state": "a", "edge": "rise", "load": 1e-15, "ratio": math.nan}])


def test_held_out_loads():
    loads = driver.fit_loads(TOP)
    unseen = driver.held_out_loads(loads)
    assert len(unseen) == 6 and unseen[-1] == pytest.approx(95e-15)
    assert unseen[0] == pytest.approx(math.sqrt(5e-15 * loads[1]))
    assert not set(unseen) & set(loads)


# generators without ngspice

def fabricated(loads, first, second, rail_first=1.8, rail_second=0.0):
    """Results of one job whose first edge follows the first line and second edge the second."""
    return [{"delay_1": a, "slew_1": 2 * a, "delay_2": b, "slew_2": 2 * b,
             "settle_1": rail_first, "settle_2": rail_second}
            for a, b in zip(line(*first, loads), line(*second, loads))]


def test_fit_arcs_keeps_the_edges_apart():
    # levels 1, 0: the input's rising edge makes the output fall, so delay_1 is the fall fit
    setup = rc_setup(("1", "0"))
    loads = driver.fit_loads(RC_TOP)
    task = driver.fit_arcs([setup], RC_TOP)
    jobs = task.send(None)
    assert len(jobs) == 1 and len(jobs[0].points) == 6
    with pytest.raises(StopIteration) as stop:
        task.send([fabricated(loads, (3e3, 1e-15), (7e3, 2e-15), 0.0, 1.8)])
    fits = stop.value.value[setup.label]
    assert (fits["fall"].rout, fits["rise"].rout) == pytest.approx((3e3, 7e3))
    assert (fits["fall"].cout, fits["rise"].cout) == pytest.approx((1e-15, 2e-15))


def test_fit_arcs_refuses_short_results():
    setup = rc_setup()
    loads = driver.fit_loads(RC_TOP)
    task = driver.fit_arcs([setup], RC_TOP)
    task.send(None)
    with pytest.raises(DriverError, match="6 points asked, 5 received"):
        task.send([fabricated(loads, (3e3, 1e-15), (7e3, 2e-15))[:5]])


def test_fit_arcs_names_the_edge_of_a_bad_fit():
    setup = rc_setup()
    loads = driver.fit_loads(RC_TOP)
    task = driver.fit_arcs([setup], RC_TOP)
    task.send(None)
    with pytest.raises(DriverError, match="ideal rc fall: Cout"):
        task.send([fabricated(loads, (3e3, 1e-15), (7e3, -0.5e-15))])


def test_three_state_setups_are_refused():
    setup = rc_setup()
    setup.arc = SimpleNamespace(input="A", output="Y", kind="three_state_enable")
    with pytest.raises(DriverError, match="only combinational"):
        driver.fit_arcs([setup], TOP).send(None)


def test_playback_follows_the_output_edge():
    # an inverting arc's rising output comes from a falling input, so the two sources ramp apart
    setup = rc_setup(("1", "0"))
    job = driver.playback_job(setup, "rise", Fit(5e3, 2e-15, [10e-15], [50e-12]))
    point = job.points[0].lines
    assert "vin_A A 0 pwl(0 1.8 " in job.fixed and "vdrive drive 0 pwl(0 0 " in job.fixed
    assert "rout drive Y 5000" in job.fixed and "cout Y 0 2e-15" in job.fixed
    assert "input_1 when v(A)=0.9 fall=1" in point and "output_1 when v(Y)=0.9 rise=1" in point
    assert "alter @vin_A[pwl] = [ 0 1.8 " in point and "alter @vdrive[pwl] = [ 0 0 " in point


def test_unsettled_playback_fails():
    setup = rc_setup()
    fits = {setup.label: {edge: Fit(5e3, 2e-15, [10e-15], [50e-12]) for edge in driver.EDGES}}
    task = driver.playback([setup], fits)
    jobs = task.send(None)
    assert [job.label for job in jobs] == ["ideal rc playback rise", "ideal rc playback fall"]
    with pytest.raises(DriverError, match="playback fall: output did not settle"):
        task.send([[{"delay_1": 50e-12, "settle_1": 1.8}], [{"delay_1": 50e-12, "settle_1": 0.02}]])


def test_missing_fit_fails_the_checks():
    setup = rc_setup()
    with pytest.raises(DriverError, match="no fit"):
        driver.held_out([setup], {}).send(None)
    with pytest.raises(DriverError, match="no rise fit"):
        driver.playback([setup], {setup.label: {"fall": Fit(1e3, 1e-15, [1e-15], [1e-12])}}).send(None)


# ngspice

def test_ideal_rc_fit(pool):
    # A step into an RC crosses 50% at ln 2 RC, so the slope is ln 2 R and the intercept ln 2 R C. The
    # reference rule runs it: 30 fF of load move the delay by a quarter only, so the flow's step error
    # of about 0.3% of the delay shifts Rout by about 1%, which the fit cannot tell from the line.
    setup = rc_setup()
    fits = drive(pool, driver.fit_arcs([setup], RC_TOP, tables.steps.rule("reference")))[setup.label]
    for edge in driver.EDGES:
        assert fits[edge].rout == pytest.approx(math.log(2) / 0.69 * RESISTANCE, rel=0.01)
        assert fits[edge].cout == pytest.approx(CAPACITANCE, rel=0.01)


def test_playback_matches_the_same_circuit(pool):
    # the ideal RC is a ramp behind R into C, so its playback with Rout = R and Cout = C is a second
    # simulation of the same circuit and the two delays agree far inside the bound
    setup = rc_setup()
    loads = driver.fit_loads(RC_TOP)
    measured = pool.run([tables.job(setup, [(tables.FIRST_SLEW, load) for load in loads])])[0]
    points = [tables.assign(setup, values) for values in measured]
    fits = {setup.label: {edge: Fit(RESISTANCE, CAPACITANCE, loads, [point[f"cell_{edge}"] for point in points])
                          for edge in driver.EDGES}}
    found = drive(pool, driver.playback([setup], fits))
    assert found["points"] == 12
    assert found["ratio"] < 0.05


def test_inverter_fit_against_two_direct_runs(pool, inverter, inverter_fits):
    setup = inverter[0]
    low, high = 8e-15, 90e-15
    measured = pool.run([tables.job(setup, [(tables.FIRST_SLEW, low), (tables.FIRST_SLEW, high)])])[0]
    first, second = (tables.assign(setup, values) for values in measured)
    fits = inverter_fits[setup.label]
    for edge in driver.EDGES:
        slope = (second[f"cell_{edge}"] - first[f"cell_{edge}"]) / (high - low)
        rout = slope / 0.69
        cout = first[f"cell_{edge}"] / slope - low
        assert fits[edge].rout == pytest.approx(rout, rel=0.03)
        assert fits[edge].cout == pytest.approx(cout, rel=0.03)

    # the p device drives the rising edge, so a swap of rise and fall would fail above
    assert fits["rise"].rout > 1.5 * fits["fall"].rout


def test_inverter_held_out_and_playback(pool, inverter, inverter_fits):
    unseen = drive(pool, driver.held_out(inverter, inverter_fits))
    played = drive(pool, driver.playback(inverter, inverter_fits))
    for name, found in (("held-out", unseen), ("playback", played)):
        print(f"{name}: {found['ratio']:.3f} of the bound at {found['state']} {found['edge']}, "
              f"load {found['load'] * 1e15:.3g} fF, over {found['range'][0] * 1e15:.3g} to "
              f"{found['range'][1] * 1e15:.3g} fF, {found['points']} points")
    assert unseen["points"] == 12 and played["points"] == 12
    assert unseen["range"] == pytest.approx((math.sqrt(5e-15 * TOP / 20 ** 0.8), 95e-15))
    assert played["range"] == pytest.approx((5e-15, TOP))
    assert unseen["ratio"] <= 1
    assert played["ratio"] <= 1


def test_planted_cout_fails_the_held_out_check(pool, inverter, inverter_fits):
    planted = {label: {edge: Fit(fit.rout, 2 * fit.cout, fit.loads, fit.delays) for edge, fit in edges.items()}
               for label, edges in inverter_fits.items()}
    found = drive(pool, driver.held_out(inverter, planted))
    assert found["ratio"] > 1
