import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from atlimitarcs import build, corners, liberty, netlist, recognise, tables
from atlimitarcs.flow import drive
from atlimitarcs.pool import Pool

ROOT = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "atlimitarcs.limits.toml"
CASES = Path(__file__).parent / "cases" / "capacitance"


def ebufn_setups(corner_name="tt_027C_1v80", path=ROOT / "cells" / "ala_ebufn_1.spice"):
    corner = corners.load(LIMITS, [corner_name])[0]
    cell = recognise.recognise(netlist.read(path))
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    return {(setup.kind, setup.state.get("A")): setup for setup in tables.setups(cell, corner, thresholds)}


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tristate")
    return Pool(jobs=4, cache=folder / "cache", run_root=folder / "run")


def test_each_state_fills_the_tables_of_its_edge():
    setups = ebufn_setups()
    # enabled to 1 is Z to 1, a rise; disabled from 1 is 1 to Z, a fall
    assert setups[("three_state_enable", 1)].names() == ("cell_rise", "rise_transition")
    assert setups[("three_state_enable", 0)].names() == ("cell_fall", "fall_transition")
    assert setups[("three_state_disable", 1)].names() == ("cell_fall", "fall_transition")
    assert setups[("three_state_disable", 0)].names() == ("cell_rise", "rise_transition")
    # TE_B is active low: an enable edge starts from 1, a disable edge from 0
    assert setups[("three_state_enable", 1)].start() == 1
    assert setups[("three_state_disable", 1)].start() == 0
    assert "v_pull_rail_Z pull_rail_Z 0 0\n" in setups[("three_state_enable", 1)].fixed
    assert "v_pull_rail_Z pull_rail_Z 0 1.8\n" in setups[("three_state_enable", 0)].fixed
    assert "vhold_Z Z 0 0.9" in setups[("three_state_disable", 0)].fixed
    assert "cload_Z" not in setups[("three_state_disable", 0)].fixed


def test_disable_point_ignores_the_load():
    setup = ebufn_setups()[("three_state_disable", 1)]
    setup.estimate = (20e-12, 0.0)
    assert tables.point(setup, 0.1e-9, 1e-15).lines == tables.point(setup, 0.1e-9, 50e-15).lines


def disable_values(before, after):
    return {"delay_1": 30e-12, "slew_1": 10e-12, "current_before": before, "current_after": after}


@pytest.mark.parametrize("before, fails", [(1.01e-6, False), (0.99e-6, True), (-1e-4, True)])
def test_disable_needs_a_driving_current_of_the_right_sign(before, fails):
    setup = ebufn_setups()[("three_state_disable", 1)]
    if fails:
        with pytest.raises(tables.TablesError, match="drives"):
            tables.assign(setup, disable_values(before, 0.0))
    else:
        assert tables.assign(setup, disable_values(before, 0.0)) == {"cell_fall": 30e-12,
                                                                     "fall_transition": 10e-12}


@pytest.mark.parametrize("after, fails", [(0.099e-4, False), (0.101e-4, True), (-0.101e-4, True)])
def test_disable_needs_the_stage_off_at_the_end(after, fails):
    setup = ebufn_setups()[("three_state_disable", 0)]
    values = disable_values(-1e-4, after)
    if fails:
        with pytest.raises(tables.TablesError, match="still drives"):
            tables.assign(setup, values)
    else:
        assert tables.assign(setup, values)["cell_rise"] == 30e-12


@pytest.mark.parametrize("released, fails", [(1.8 * 0.011, True), (1.8 * 0.009, False)])
def test_enable_needs_the_output_at_the_opposite_rail(released, fails):
    setup = ebufn_setups()[("three_state_enable", 1)]
    values = {"delay_1": 50e-12, "slew_1": 30e-12, "settle_1": 1.8, "released": released}
    if fails:
        with pytest.raises(tables.TablesError, match="opposite rail"):
            tables.assign(setup, values)
    else:
        assert tables.assign(setup, values)["cell_rise"] == 50e-12


@pytest.mark.parametrize("level, fails", [(1.8 * 0.989, True), (1.8 * 0.991, False)])
def test_enable_needs_the_driven_level(level, fails):
    setup = ebufn_setups()[("three_state_enable", 1)]
    values = {"delay_1": 50e-12, "slew_1": 30e-12, "settle_1": level, "released": 0.0}
    if fails:
        with pytest.raises(tables.TablesError, match="did not settle"):
            tables.assign(setup, values)
    else:
        assert tables.assign(setup, values) == {"cell_rise": 50e-12, "rise_transition": 30e-12}


SLEW, LOAD = 0.1e-9, 0.5e-15


def test_disable_delay_against_a_pull_resistor(pool):
    # the second definition: the output pulled to the opposite rail through R = 3 VDD / I, I being the
    # current that the stage drives into the held output, departs by a tenth of VDD from its driven level
    held, pulled = {}, {}
    for driven in (0, 1):
        setup = ebufn_setups()[("three_state_disable", driven)]
        setup.estimate = (20e-12, 2e3)
        values = pool.run([tables.job(setup, [(SLEW, LOAD)])])[0][0]
        name = setup.names()[0]
        held[name] = tables.assign(setup, values)[name]
        resistance = 3 * setup.corner.vdd / abs(values["current_before"])
        pulled[name] = pool.run([tables.disable_by_pull(setup, SLEW, LOAD, resistance)])[0][0]["delay_1"]

    # 0 to Z and 1 to Z differ by more than a factor of 2 here, so a swapped edge cannot hide
    assert held["cell_rise"] > 2 * held["cell_fall"]
    for name, other in (("cell_rise", "cell_fall"), ("cell_fall", "cell_rise")):
        ratio = pulled[name] / held[name]
        swapped = pulled[name] / held[other]
        assert 1 / 1.6 < ratio < 1.6, (name, held, pulled)
        assert abs(math.log(ratio)) < abs(math.log(swapped)), (name, held, pulled)


@pytest.mark.parametrize("driven", [0, 1])
def test_cubic_disable_agrees_with_the_straight_line_at_a_short_step(pool, driven):
    # under fine_3_200 the current's crossings lie between close time points, so the cubic rule's disable
    # delay and slew at the same point agree with them within a tenth of the bound
    setup = ebufn_setups()[("three_state_disable", driven)]
    setup.estimate = (20e-12, 2e3)
    point = tables.point(setup, SLEW, LOAD, rule=tables.steps.rule("cubic_07"))
    assert "meas tran output_1 when i(vhold_Z)=$&current_off cross=last" in point.lines
    assert "let current_off_level" not in point.lines and "- current_lower" in point.lines
    cubic = tables.assign(setup, pool.run([tables.Job(setup.fixed, [point], setup.includes, "cubic")])[0][0])
    fine = tables.steps.rule("fine_3_200")
    straight = tables.assign(setup, pool.run([tables.job(setup, [(SLEW, LOAD)], rule=fine)])[0][0])
    for name, value in straight.items():
        bound = max(tables.BOUND_FRACTION * abs(value), tables.BOUND_TIME)
        assert abs(cubic[name] - value) < 0.1 * bound, (name, cubic, straight)


def test_z_capacitance_of_an_added_capacitor(pool):
    corner = corners.load(LIMITS, ["tt_027C_1v80"])[0]
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    measured = {}
    for path in (ROOT / "cells" / "ala_ebufn_1.spice", CASES / "ebufn_extra.spice"):
        cell = recognise.recognise(netlist.read(path))
        measured[path.stem] = drive(pool, tables.input_capacitance(cell, corner, thresholds))["Z"]

    # a linear 10 fF at Z draws exactly 10 fF times VDD more charge on each edge while the driver is off
    for edge in ("rise", "fall"):
        added = measured["ebufn_extra"][edge] - measured["ala_ebufn_1"][edge]
        assert added == pytest.approx(10e-15, rel=0.01)

        # the drains of the 1 um n and 2 um p devices on Z, about 1 fF each with their overlap, and the
        # gates' coupling: a few femtofarads, where a factor of 2 would not fit
        assert 2e-15 < measured["ala_ebufn_1"][edge] < 6e-15


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_state_groups_only_where_states_share_a_table(order):
    rise = {"cell_rise": [[1.0]], "rise_transition": [[1.0]]}
    fall = {"cell_fall": [[2.0]], "fall_transition": [[2.0]]}
    both = {**rise, **fall}
    pairs = [(rise, fall), (both, dict(both))]
    for first, second in pairs:
        states = [first, second]
        by_state = {f"s{k}": states[k] for k in order}
        assert build.state_groups(by_state) == (first is not rise)
    assert build._slowest({"a": rise, "b": fall}, "cell_fall") == [[2.0]]


def test_searched_arcs_prefer_combinational_ones():
    group = [SimpleNamespace(kind=kind, label="x", arc=SimpleNamespace(output="Z"))
             for kind in ("three_state_disable", "three_state_enable", "combinational")]
    assert [setup.kind for setup in build.searched_setups(group)] == ["combinational"]
    assert [setup.kind for setup in build.searched_setups(group[:2])] == ["three_state_enable"]
    with pytest.raises(build.BuildError, match="no arc drives"):
        build.searched_setups(group[:1])


def test_a_three_state_load_places_the_index_less_the_pin():
    setups = ebufn_setups()
    for setup in setups.values():
        setup.estimate = (20e-12, 0.0)
        setup.pin_capacitance = 4e-15
    data = setups[("combinational", None)]
    enable = setups[("three_state_enable", 1)]
    assert "alter cload_Z = 6e-15" in tables.point(data, 0.1e-9, 10e-15).lines
    assert "alter cload_Z = 6e-15" in tables.point(enable, 0.1e-9, 10e-15).lines
    assert "alter cload_Z = 0\n" in tables.point(data, 0.1e-9, 4e-15).lines + "\n"
    with pytest.raises(tables.TablesError, match="below the output's own 4 fF"):
        tables.point(data, 0.1e-9, 3.99e-15)


def test_a_three_state_index_starts_half_a_femtofarad_above_the_pin():
    plain = tables.first_loads(60e-15)
    owned = tables.first_loads(64e-15, 4e-15)
    assert owned[0] == pytest.approx(4.5e-15) and owned[-1] == pytest.approx(64e-15)
    assert owned == pytest.approx([4e-15 + load for load in plain])
    with pytest.raises(tables.TablesError, match="not above"):
        tables.first_loads(4.5e-15, 4e-15)
