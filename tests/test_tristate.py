import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from atlimitarcs import build, corners, liberty, netlist, pool as pool_module, recognise, tables
from atlimitarcs.flow import drive
from atlimitarcs.pool import Job, Pool

ROOT = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "atlimitarcs.limits.toml"
CASES = Path(__file__).parent / "cases" / "capacitance"
KIT_EBUFN = ("sky130_fd_sc_hd__ebufn_1", ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__ebufn_1.extracted.spice",
             ROOT / "signoff" / "kitref.limits.toml", "tt_025C_1v80")
OWN_EBUFN = ("ala_ebufn_1", ROOT / "cells" / "ala_ebufn_1.spice", LIMITS, "tt_027C_1v80")


def ebufn_setups(corner_name="tt_027C_1v80", path=ROOT / "cells" / "ala_ebufn_1.spice", limits=LIMITS, name=None):
    corner = corners.load(limits, [corner_name])[0]
    cell = recognise.recognise(netlist.read(path, cell=name))
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    return {(setup.kind, setup.state.get("A")): setup for setup in tables.setups(cell, corner, thresholds)}


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tristate")
    return Pool(jobs=2, cache=folder / "cache", run_root=folder / "run")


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


def disable_values(before, after, total):
    return {"delay_1": 30e-12, "slew_1": 10e-12, "current_before": before, "current_after": after,
            "charge_total": total}


@pytest.mark.parametrize("before, fails", [(1.01e-6, False), (0.99e-6, True), (-1e-4, True)])
def test_disable_needs_a_driving_current_of_the_right_sign(before, fails):
    setup = ebufn_setups()[("three_state_disable", 1)]
    if fails:
        with pytest.raises(tables.TablesError, match="drives"):
            tables.assign(setup, disable_values(before, 0.0, 1e-14))
    else:
        assert tables.assign(setup, disable_values(before, 0.0, 1e-14)) == {"cell_fall": 30e-12,
                                                                            "fall_transition": 10e-12}


@pytest.mark.parametrize("after, fails", [(0.099e-4, False), (0.101e-4, True), (-0.101e-4, True)])
def test_disable_needs_the_stage_off_at_the_end(after, fails):
    setup = ebufn_setups()[("three_state_disable", 0)]
    values = disable_values(-1e-4, after, -1e-14)
    if fails:
        with pytest.raises(tables.TablesError, match="still drives"):
            tables.assign(setup, values)
    else:
        assert tables.assign(setup, values)["cell_rise"] == 30e-12


# 1e-4 A over MIN_CHARGE_TIME is 1e-16 C
@pytest.mark.parametrize("driven, total, fails", [
    (1, 1.01e-16, False), (1, 0.99e-16, True), (1, -1e-14, True),
    (0, -1.01e-16, False), (0, -0.99e-16, True), (0, 1e-14, True)])
def test_disable_needs_a_charge_of_the_driven_sign(driven, total, fails):
    setup = ebufn_setups()[("three_state_disable", driven)]
    before = 1e-4 if driven else -1e-4
    values = disable_values(before, 0.0, total)
    if fails:
        with pytest.raises(tables.TablesError, match="delivers"):
            tables.assign(setup, values)
    else:
        assert tables.assign(setup, values)[setup.names()[0]] == 30e-12


def tran_stop(lines):
    [tran] = [line for line in lines.splitlines() if line.startswith("tran ")]
    return float(tran.split()[2])


def test_disable_lines_read_the_charge_at_the_header_levels():
    setup = ebufn_setups()[("three_state_disable", 1)]
    setup.estimate = (20e-12, 2e3)
    point = tables.point(setup, 0.1e-9, 1e-15)
    lines = point.lines.splitlines()
    for level, fraction in (("charge_delay", "0.5"), ("charge_lower", "0.2"), ("charge_upper", "0.8")):
        assert f"let {level} = charge_total * {fraction}" in lines
    assert "let charge = integ(i(vhold_Z))" in lines and "meas tran charge_start find charge at=$&input_1" in lines
    assert "meas tran output_1 when delivered=$&charge_delay cross=last from=5e-11" in lines
    assert "let slew_1 = last_1 - first_1" in lines
    assert "meas tran last_1 when delivered=$&charge_upper cross=last from=5e-11" in lines

    # straight-line crossings under the charge rule, with no cubic samples
    assert f"* step rule {tables.CHARGE_RULE}" in lines
    assert point.finish is None and "_samples" not in point.lines

    # the window runs at least DISABLE_WINDOW past the input edge, and a test can double it
    ramp = setup.thresholds.ramp(0.1e-9)
    assert tran_stop(point.lines) == pytest.approx(0.05e-9 + ramp + tables.DISABLE_WINDOW)
    doubled = tables.disable_point(setup, 0.1e-9, window=2 * tables.DISABLE_WINDOW)
    assert tran_stop(doubled.lines) == pytest.approx(0.05e-9 + ramp + 2 * tables.DISABLE_WINDOW)

    # a slow output's settling time, when longer, sets the window instead
    slow = tables.disable_point(setup, 0.1e-9, estimate=0.3e-9)
    settling = tables.settling(0.3e-9, setup.delay(tables.FIRST_LOAD))
    assert settling > tables.DISABLE_WINDOW
    assert tran_stop(slow.lines) == pytest.approx(0.05e-9 + ramp + settling)


def test_disable_refuses_cubic_crossings():
    setup = ebufn_setups()[("three_state_disable", 0)]
    with pytest.raises(tables.TablesError, match="straight line"):
        tables.point(setup, 0.1e-9, 1e-15, rule=tables.steps.rule("cubic_07"))


def echoed(values, tail=""):
    return "@@point 0\n" + "".join(f"{name} = {value}\n" for name, value in values.items()) + tail


@pytest.mark.parametrize("damage", ["none", "garbled", "missing", "meas failed"])
def test_disable_point_with_a_bad_measurement_fails(damage):
    setup = ebufn_setups()[("three_state_disable", 1)]
    job = Job(setup.fixed, [tables.point(setup, 0.1e-9, 1e-15)], [], setup.label)
    values = {"delay_1": "3.1e-11", "slew_1": "9.0e-11", "current_before": "1.1e-04",
              "current_after": "2e-10", "charge_total": "1.3e-15"}
    tail = ""
    if damage == "garbled":
        values["charge_total"] = "1.3e-15e"
    elif damage == "missing":
        del values["charge_total"]
    elif damage == "meas failed":
        tail = "meas tran output_1 when delivered=6.5e-16 cross=last from=5e-11 failed!\n"
    if damage == "none":
        results, _ = pool_module.check(job, [0], 0, echoed(values), "")
        assert results[0]["charge_total"] == 1.3e-15
    else:
        with pytest.raises(pool_module.SimulationError, match="charge_total|failed"):
            pool_module.check(job, [0], 0, echoed(values, tail), "")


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
# the largest ratio of the pulled output's delay to the charge delay, 2.74 on 0 to Z at SLEW and LOAD
PULL_FACTOR = 3.0
WINDOW_SLEWS = (0.01e-9, 0.0742e-9, 0.2021e-9, 0.5506e-9, 1.5e-9)


@pytest.mark.parametrize("driven", ["0", "1"])
def test_disable_charge_of_an_exponential_stage(pool, driven):
    # a stage whose current falls as exp(-t / tau) from the input's 50% crossing delivers half of its charge
    # at tau ln 2 and runs from 20% to 80% of it in tau ln 4
    setup = ebufn_setups()[("three_state_disable", int(driven))]
    setup.estimate = (20e-12, 0.0)
    tau, current = 30e-12, 1e-4
    crossing = 0.05e-9 + setup.thresholds.ramp(SLEW) / 2
    nodes = "0 Z" if driven == "1" else "Z 0"
    fixed = "\n".join([
        "* exponential stage into a held output",
        "vin_TE_B TE_B 0 pwl(0 0 1e-9 0)",
        "vhold_Z Z 0 0.9",
        f"bstage {nodes} i = {current} * (time < {crossing} ? 1 : exp(-(time - {crossing}) / {tau}))",
        ""])
    [[values]] = pool.run([Job(fixed, [tables.disable_point(setup, SLEW)], [], "exponential stage")])
    assert values["charge_total"] == pytest.approx(current * tau * (1 if driven == "1" else -1), rel=0.01)
    measured = tables.assign(setup, values)
    delay, transition = setup.names()
    assert measured[delay] == pytest.approx(tau * math.log(2), abs=0.3e-12)
    assert measured[transition] == pytest.approx(tau * math.log(4), abs=0.3e-12)


@pytest.fixture(scope="module")
def held_and_pulled(pool):
    """Charge delay and pulled-output delay of both edges of ala_ebufn_1 at SLEW and LOAD, by table name.

    The pulled output carries LOAD and is pulled to the opposite rail through R = 3 VDD / I, I being the
    current that the stage drives into the held output, and departs by a tenth of VDD from its driven level.
    """
    held, pulled = {}, {}
    fine = tables.steps.rule(tables.CHARGE_RULE)
    for driven in (0, 1):
        setup = ebufn_setups()[("three_state_disable", driven)]
        setup.estimate = (20e-12, 2e3)
        values = pool.run([tables.job(setup, [(SLEW, LOAD)])])[0][0]
        name = setup.names()[0]
        held[name] = tables.assign(setup, values)[name]
        resistance = 3 * setup.corner.vdd / abs(values["current_before"])
        pulled[name] = pool.run([tables.disable_by_pull(setup, SLEW, LOAD, resistance, fine)])[0][0]["delay_1"]
    return held, pulled


def test_disable_delay_against_a_pull_resistor(held_and_pulled):
    held, pulled = held_and_pulled
    for name in ("cell_rise", "cell_fall"):
        assert 1 / PULL_FACTOR < pulled[name] / held[name] < PULL_FACTOR, (name, held, pulled)


@pytest.mark.xfail(strict=True, reason="listed miss: at 0.1 ns the charge definition puts ala_ebufn_1's 1 to Z "
                                       "(40 ps) after its 0 to Z (20 ps), the pulled output puts it before "
                                       "(32 against 54 ps), so on 0 to Z a swap of the two edges lies nearer "
                                       "the pull")
def test_pull_check_tells_a_swapped_edge(held_and_pulled):
    held, pulled = held_and_pulled
    for name, other in (("cell_rise", "cell_fall"), ("cell_fall", "cell_rise")):
        ratio = pulled[name] / held[name]
        swapped = pulled[name] / held[other]
        assert abs(math.log(ratio)) < abs(math.log(swapped)), (name, held, pulled)


WINDOW_MISS = pytest.mark.xfail(strict=True, reason="listed miss: on the 1 to Z edge, a doubled window moves "
                                                   "the disable transition by 0.17 (own) and 0.34 (kit) of the "
                                                   "bound, and the kit's delay by 0.17")


@pytest.mark.parametrize("cell, driven", [
    (OWN_EBUFN, 0), pytest.param(OWN_EBUFN, 1, marks=WINDOW_MISS),
    (KIT_EBUFN, 0), pytest.param(KIT_EBUFN, 1, marks=WINDOW_MISS)], ids=["own-0", "own-1", "kit-0", "kit-1"])
def test_doubled_window_moves_no_disable_point(pool, cell, driven):
    name, path, limits, corner = cell
    setup = ebufn_setups(corner, path, limits, name)[("three_state_disable", driven)]
    setup.estimate = (20e-12, 2e3)
    jobs = [Job(setup.fixed, [tables.disable_point(setup, slew, window=window) for slew in WINDOW_SLEWS],
                setup.includes, setup.label)
            for window in (tables.DISABLE_WINDOW, 2 * tables.DISABLE_WINDOW)]
    single, doubled = pool.run(jobs)
    moves = []
    for slew, first, second in zip(WINDOW_SLEWS, single, doubled):
        first, second = tables.assign(setup, first), tables.assign(setup, second)
        for table, value in first.items():
            bound = max(tables.BOUND_FRACTION * abs(value), tables.BOUND_TIME)
            moves.append((abs(second[table] - value) / bound, table, slew))
    assert max(moves)[0] <= 0.1, sorted(moves)[-3:]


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
