from pathlib import Path

import pytest

from atlimitarcs import corners, liberty, netlist, recognise, tables
from atlimitarcs.flow import drive
from atlimitarcs.pool import Pool

CASES = Path(__file__).parent / "cases" / "capacitance"
LIMITS = Path(__file__).parents[1] / "signoff" / "atlimitarcs.limits.toml"


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("capacitance")
    pool = Pool(jobs=2, cache=folder / "cache", run_root=folder / "run")
    corner = corners.load(LIMITS, ["tt_027C_1v80"])[0]
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    result = {}
    for name in ("inv_plain", "inv_extra"):
        cell = recognise.recognise(netlist.read(CASES / f"{name}.spice"))
        result[name] = drive(pool, tables.input_capacitance(cell, corner, thresholds))["A"]
    return result


def test_added_capacitor_by_hand(measured):
    # a linear 10 fF at the input draws exactly 10 fF times VDD more charge on each edge
    for edge in ("rise", "fall"):
        added = measured["inv_extra"][edge] - measured["inv_plain"][edge]
        assert added == pytest.approx(10e-15, rel=0.01)


def test_gate_capacitance_is_of_the_right_size(measured):
    # gate oxide alone, 0.65 x 0.15 plus 1.0 x 0.15 square micrometres at about 8 fF per square
    # micrometre, gives 2 fF; overlap and Miller charge add to it, a factor of 2 does not fit
    for edge in ("rise", "fall"):
        assert 1.5e-15 < measured["inv_plain"][edge] < 3.5e-15


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_over_side_states_in_both_orders(order):
    states = [("A", 2e-15, 3e-15), ("A", 2.5e-15, 1e-15)]
    result = tables.largest([states[order[0]], states[order[1]]])
    assert result["A"] == {"rise": 2.5e-15, "fall": 3e-15}


def test_wrong_sign_fails():
    cell = recognise.recognise(netlist.read(CASES / "inv_plain.spice"))
    corner = corners.load(LIMITS, ["tt_027C_1v80"])[0]
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    task = tables.input_capacitance(cell, corner, thresholds)
    jobs = task.send(None)
    settled = {"settle_1_Y": 1.8, "settle_2_Y": 0.0}
    with pytest.raises(tables.TablesError, match="wrong sign"):
        task.send([[{"charge_rise": 1e-15, "charge_fall": 1e-15, **settled}] for _ in jobs])


@pytest.mark.parametrize("level, fails", [(1.8 * 0.989, True), (1.8 * 0.991, False)])
def test_unsettled_output_fails(level, fails):
    cell = recognise.recognise(netlist.read(CASES / "inv_plain.spice"))
    corner = corners.load(LIMITS, ["tt_027C_1v80"])[0]
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    task = tables.input_capacitance(cell, corner, thresholds)
    jobs = task.send(None)
    values = {"charge_rise": -2e-15 * 1.8, "charge_fall": 2e-15 * 1.8, "settle_1_Y": 0.0, "settle_2_Y": level}
    if fails:
        with pytest.raises(tables.TablesError, match="did not settle"):
            task.send([[values] for _ in jobs])
    else:
        with pytest.raises(StopIteration) as stop:
            task.send([[values] for _ in jobs])
        assert stop.value.value["A"]["rise"] == pytest.approx(2e-15)


def test_charge_keeps_the_fine_rule_under_any_table_rule(monkeypatch):
    corner = corners.load(LIMITS, ["tt_027C_1v80"])[0]
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    cell = recognise.recognise(netlist.read(CASES / "inv_plain.spice"))
    monkeypatch.setattr(tables.steps, "DEFAULT", "cubic_07")
    point = tables.capacitance_point(cell, "A", corner, thresholds, ["Y"])
    assert "* step rule fine_3_200\noption reltol=0.0001 trtol=0.3 chgtol=1e-16\n" in point.lines
    assert point.finish is None
