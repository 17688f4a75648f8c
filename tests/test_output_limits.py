import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from atlimitarcs import build, corners, driver, liberty, limits, netlist, recognise, tables
from atlimitarcs.flow import drive
from atlimitarcs.pool import Pool

ROOT = Path(__file__).parents[1]
BUDGET = limits.Budget(1e-9, 1e3, 0.3e-6)


def stand_in(monkeypatch, rout_of_top, current_load=math.inf):
    """Fits whose Rout follows the fit range's top, and every other step answered without ngspice."""
    tops = []

    def fit_arcs(group, top, rule=None):
        tops.append(top)
        rout = rout_of_top(top, len(tops))
        return {"s": {"rise": driver.Fit(rout, 0.0, [top], [0.0]), "fall": driver.Fit(rout / 2, 0.0, [top], [0.0])}}
        yield

    def current_limit(group, loads, limit, period, time_limit):
        return limits.CurrentLimit(current_load, "s", 1e-4, current_load == math.inf, 0, (0, 0), [])
        yield

    def summary(*args, **kwargs):
        return {"ratio": 0.1, "state": "s", "edge": "rise", "load": 1e-15, "range": (1e-15, 2e-15), "points": 1}
        yield

    def confirm_time(group, budget, load):
        return {"excess": 0.0}, 1e-9
        yield

    monkeypatch.setattr(driver, "fit_arcs", fit_arcs)
    monkeypatch.setattr(driver, "held_out", summary)
    monkeypatch.setattr(driver, "playback", summary)
    monkeypatch.setattr(limits, "current_limit", current_limit)
    def rms_at(group, load, period):
        return limits.Settled(BUDGET.current, 2, "s", 0.0, 1.8, [])
        yield

    monkeypatch.setattr(limits, "confirm_time", confirm_time)
    monkeypatch.setattr(limits, "rms_at", rms_at)
    return tops


GROUP = [SimpleNamespace(kind="combinational", label="s", pin_capacitance=0.0)]


def run_limits(top):
    task = limits.output_limits(GROUP, top, BUDGET)
    try:
        task.send(None)
    except StopIteration as stop:
        return stop.value
    raise AssertionError("the stand-ins never yield")


def test_a_steady_fit_converges_in_its_second_round(monkeypatch):
    tops = stand_in(monkeypatch, lambda top, count: 10e3)
    result = run_limits(50e-15)
    expected = 0.9 * 1e-9 / (0.69 * 10e3)
    assert result["max_capacitance"] == pytest.approx(expected)
    assert result["binding"] == "time" and len(result["rounds"]) == 2
    assert tops == [50e-15, pytest.approx(expected)]


@pytest.mark.parametrize("moves, converges", [(0.0099, True), (0.0101, False)])
def test_the_fourth_round_is_the_last(monkeypatch, moves, converges):
    # Rout steps down by 10% a round until the fourth, which moves max_capacitance by 'moves'
    def rout(top, count):
        return 10e3 * 0.9 ** min(count, 3) / (1 + moves) ** (count >= 4)

    stand_in(monkeypatch, rout)
    if converges:
        assert len(run_limits(50e-15)["rounds"]) == 4
    else:
        with pytest.raises(limits.LimitsError, match="after 4 rounds"):
            run_limits(50e-15)


def test_the_current_limit_binds_when_smaller(monkeypatch):
    stand_in(monkeypatch, lambda top, count: 10e3, current_load=40e-15)
    result = run_limits(40e-15)
    assert result["binding"] == "current" and result["max_capacitance"] == 40e-15


def test_no_combinational_arc_fails():
    with pytest.raises(limits.LimitsError, match="no combinational arc"):
        run_limits_group([SimpleNamespace(kind="three_state_enable", label="e")])


def run_limits_group(group):
    task = limits.output_limits(group, 50e-15, BUDGET)
    task.send(None)


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("output_limits")
    pool = Pool(jobs=4, cache=folder / "cache", run_root=folder / "run")
    corner = corners.load(corners.LIMITS, ["tt_027C_1v80"])[0]
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    cell = recognise.recognise(netlist.read(ROOT / "cells" / "ala_inv_1.spice"))
    setups = tables.setups(cell, corner, thresholds)
    top, _ = drive(pool, tables.load_search(setups, 1.5e-9))
    return pool, setups, drive(pool, limits.output_limits(setups, top, BUDGET))


def test_inverter_time_limit_against_its_closed_form(inverter):
    _, _, result = inverter
    timing = result["time"]
    assert result["binding"] == "time"
    assert result["max_capacitance"] == pytest.approx(0.9 * BUDGET.period / (0.69 * timing["rout"]) - timing["cout"])
    # the inverter's rise is the slower edge, so its Rout sets the limit
    assert timing["edge"] == "rise"


@pytest.mark.parametrize("share, above", [(0.98, False), (1.02, True)])
def test_loads_just_below_and_above_the_time_limit(inverter, share, above):
    pool, setups, result = inverter
    confirmed, _ = drive(pool, limits.confirm_time(setups, BUDGET, share * result["max_capacitance"]))
    assert (confirmed["excess"] > 0) == above
    assert abs(confirmed["excess"]) < 5


def test_inverter_limit_confirmed_by_a_direct_run(inverter):
    _, _, result = inverter
    assert abs(result["confirmed"]["excess"]) < 1
    assert result["unseen"]["ratio"] < 1 and result["playback"]["ratio"] < 1
