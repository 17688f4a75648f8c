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
    # a disable deck holds Z at VDD/2 through rhold and pulls it to the opposite rail through rpull
    for driven, opposite in ((0, "1.8"), (1, "0")):
        fixed = setups[("three_state_disable", driven)].fixed
        assert "rhold_Z Z hold_Z 1e+12\nvhold_Z hold_Z 0 0.9\n" in fixed
        assert f"rpull_Z Z pull_rail_Z 1e+12\nv_pull_rail_Z pull_rail_Z 0 {opposite}\n" in fixed
        assert "cload_Z Z 0 'load'" in fixed


def test_disable_point_ignores_the_load():
    setup = ebufn_setups()[("three_state_disable", 1)]
    setup.estimate = (20e-12, 0.0)
    assert tables.point(setup, 0.1e-9, 1e-15).lines == tables.point(setup, 0.1e-9, 50e-15).lines


def disable_values(current=1e-4, before=1.6, after=0.0):
    return {"delay_1": 30e-12, "slew_1": 10e-12, "current_before": current, "pull_resistance": 5.4e4,
            "level_before": before, "level_after": after}


def driven_values(driven, current=1e-4, before=0.1 * 1.8, after=0.9 * 1.8):
    """Values of a point of the given driven level, from distances to its driven rail."""
    if driven:
        return disable_values(current, 1.8 - before, 1.8 - after)
    return disable_values(-current, before, after)


@pytest.mark.parametrize("driven", [0, 1])
@pytest.mark.parametrize("current, fails", [(1.01e-6, False), (0.99e-6, True), (-1e-4, True)])
def test_disable_needs_a_driving_current_of_the_right_sign(driven, current, fails):
    setup = ebufn_setups()[("three_state_disable", driven)]
    values = driven_values(driven, current)
    if fails:
        with pytest.raises(tables.TablesError, match="drives"):
            tables.assign(setup, values)
    else:
        delay, transition = setup.names()
        assert tables.assign(setup, values) == {delay: 30e-12, transition: 10e-12}


@pytest.mark.parametrize("driven", [0, 1])
@pytest.mark.parametrize("share, fails", [(0.199, False), (0.201, True)])
def test_disable_needs_the_pulled_output_near_its_driven_rail(driven, share, fails):
    # a pull that moves the output by more than a fifth of VDD outweighs the stage
    setup = ebufn_setups()[("three_state_disable", driven)]
    values = driven_values(driven, before=share * 1.8, after=0.95 * 1.8)
    if fails:
        with pytest.raises(tables.TablesError, match="stands at"):
            tables.assign(setup, values)
    else:
        assert tables.assign(setup, values)[setup.names()[0]] == 30e-12


@pytest.mark.parametrize("driven", [0, 1])
@pytest.mark.parametrize("departed, fails", [(0.101, False), (0.099, True), (-0.05, True)])
def test_disable_needs_the_output_past_the_threshold_at_the_end(driven, departed, fails):
    setup = ebufn_setups()[("three_state_disable", driven)]
    values = driven_values(driven, before=0.15 * 1.8, after=(0.15 + departed) * 1.8)
    if fails:
        with pytest.raises(tables.TablesError, match="did not let go"):
            tables.assign(setup, values)
    else:
        assert tables.assign(setup, values)[setup.names()[1]] == 10e-12


def tran_stop(lines):
    [tran] = [line for line in lines.splitlines() if line.startswith("tran ")]
    return float(tran.split()[2])


@pytest.mark.parametrize("driven, sign, edge", [(1, "-", "fall"), (0, "+", "rise")])
def test_disable_lines_read_the_departures_of_the_pulled_output(driven, sign, edge):
    setup = ebufn_setups()[("three_state_disable", driven)]
    setup.estimate = (20e-12, 2e3)
    setup.pin_capacitance = 4e-15
    point = tables.point(setup, 0.1e-9, 10e-15)
    lines = point.lines.splitlines()

    # 0.5 fF outside the pin, whatever the load and the pin capacitance
    assert "alter cload_Z = 5e-16" in lines

    # the op holds Z at VDD/2 and sizes the pull from its current, and the transient runs with rhold open
    order = ["alter rpull_Z = 1e+12", "alter rhold_Z = 0.001", "op", "let current_before = i(vhold_Z)",
             "let pull_resistance = 5.4 / abs(current_before)", "alter rhold_Z = 1e+12",
             "alter rpull_Z = $&pull_resistance"]
    assert [lines.index(line) for line in order] == sorted(lines.index(line) for line in order)
    [tran] = [number for number, line in enumerate(lines) if line.startswith("tran ")]
    assert lines.index("alter rpull_Z = $&pull_resistance") < tran
    [option] = [number for number, line in enumerate(lines) if line.startswith("option ")]
    assert option < lines.index("op")

    # 10% of VDD for the delay, 2% and 8% for the transition, each the first crossing after the edge starts
    for name, volts in (("output_1", "0.18"), ("first_1", "0.036"), ("last_1", "0.144")):
        assert f"let {name}_departed = level_before {sign} {volts}" in lines
        assert f"meas tran {name} when v(Z)=$&{name}_departed {edge}=1 from=5e-11" in lines
    assert "meas tran level_before find v(Z) at=5e-11" in lines
    assert "let delay_1 = output_1 - input_1" in lines and "let slew_1 = last_1 - first_1" in lines

    # cubic crossings under the tables' rule
    assert f"* step rule {tables.steps.DEFAULT}" in lines
    assert point.finish is not None and "output_1_samples" in point.lines

    # the window runs at least DISABLE_WINDOW past the input edge, and a test can double it
    ramp = setup.thresholds.ramp(0.1e-9)
    assert tran_stop(point.lines) == pytest.approx(0.05e-9 + ramp + tables.DISABLE_WINDOW)
    assert f"meas tran level_after find v(Z) at={tran_stop(point.lines) - 1e-12:.10g}" in lines
    doubled = tables.disable_point(setup, 0.1e-9, window=2 * tables.DISABLE_WINDOW)
    assert tran_stop(doubled.lines) == pytest.approx(0.05e-9 + ramp + 2 * tables.DISABLE_WINDOW)

    # a slow output's settling time, when longer, sets the window instead
    slow = tables.disable_point(setup, 0.1e-9, estimate=0.3e-9)
    settling = tables.settling(0.3e-9, setup.delay(tables.FIRST_LOAD))
    assert settling > tables.DISABLE_WINDOW
    assert tran_stop(slow.lines) == pytest.approx(0.05e-9 + ramp + settling)


def echoed(values, tail=""):
    return "@@point 0\n" + "".join(f"{name} = {value}\n" for name, value in values.items()) + tail


@pytest.mark.parametrize("damage", ["none", "garbled", "missing", "meas failed"])
def test_disable_point_with_a_bad_measurement_fails(damage):
    # the straight-line rule keeps the echoed names to those below, without the cubic's samples
    setup = ebufn_setups()[("three_state_disable", 1)]
    job = Job(setup.fixed, [tables.disable_point(setup, 0.1e-9, rule=tables.steps.rule(tables.CHARGE_RULE))], [],
              setup.label)
    values = {"delay_1": "3.2e-11", "slew_1": "2.8e-11", "level_before": "1.65", "level_after": "0.004",
              "current_before": "1.1e-04", "pull_resistance": "4.9e+04"}
    tail = ""
    if damage == "garbled":
        values["current_before"] = "1.1e-04e"
    elif damage == "missing":
        del values["current_before"]
    elif damage == "meas failed":
        tail = "meas tran output_1 when v(Z)=1.47 fall=1 from=5e-11 failed!\n"
    if damage == "none":
        results, _ = pool_module.check(job, [0], 0, echoed(values), "")
        assert tables.assign(setup, results[0]) == {"cell_fall": 3.2e-11, "fall_transition": 2.8e-11}
    else:
        with pytest.raises(pool_module.SimulationError, match="current_before|failed"):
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


SLEW = 0.1e-9
# the largest ratio of the tables' disable delay to the charge delay of ala_ebufn_1 at SLEW, either way round,
# 2.74 on 0 to Z (doc/measurement.rst)
CHARGE_FACTOR = 3.0
WINDOW_SLEWS = (0.01e-9, 0.0742e-9, 0.2021e-9, 0.5506e-9, 1.5e-9)


def stage_deck(setup, stage, extra=()):
    """The setup's deck with the cell replaced by behavioural lines."""
    lines = [line for line in setup.fixed.splitlines() if not line.startswith("xcell ")]
    return "\n".join(lines + list(stage) + list(extra) + [""])


@pytest.mark.parametrize("driven", [0, 1])
def test_disable_departures_of_a_switched_resistor(pool, driven):
    # a stage of 10 kohm to the driven rail drives 90 uA into Z held at 0.9 V, so the pull is 60 kohm and Z
    # stands 1/7 of VDD from the rail; switched off at the input's 50% crossing, Z leaves that level with the
    # time constant of 60 kohm and 5 fF, and departs by d at -tau ln(1 - d / (6/7 VDD))
    setup = ebufn_setups()[("three_state_disable", driven)]
    setup.estimate = (100e-12, 0.0)
    vdd, stage, capacitance = 1.8, 10e3, 5e-15
    crossing = 0.05e-9 + setup.thresholds.ramp(SLEW) / 2
    current = f"(1.8 - v(Z)) / {stage}" if driven else f"v(Z) / {stage}"
    fixed = stage_deck(setup, [
        f"v_off off 0 pwl(0 0 {crossing} 0 {crossing + 1e-15} 1)",
        f"b_stage {'0 Z' if driven else 'Z 0'} i = {current} * (1 - v(off))",
        f"c_stage Z 0 {capacitance - tables.FIRST_LOAD}"])
    [[values]] = pool.run([Job(fixed, [tables.disable_point(setup, SLEW)], setup.includes, "switched resistor")])
    assert values["pull_resistance"] == pytest.approx(6 * stage, rel=1e-4)
    standing = 6 / 7 * vdd
    assert abs(values["level_before"] - (standing if driven else vdd - standing)) < 1e-4

    tau = 6 * stage * capacitance
    departed = {share: -tau * math.log(1 - share * vdd / standing) for share in (0.02, 0.08, 0.1)}
    delay, transition = setup.names()
    measured = tables.assign(setup, values)
    assert measured[delay] == pytest.approx(departed[0.1], abs=0.05e-12)
    assert measured[transition] == pytest.approx(departed[0.08] - departed[0.02], abs=0.05e-12)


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
    [[values]] = pool.run([Job(fixed, [tables.charge_point(setup, SLEW)], [], "exponential stage")])
    assert values["charge_total"] == pytest.approx(current * tau * (1 if driven == "1" else -1), rel=0.01)
    measured = tables.assign_charge(setup, values)
    delay, transition = setup.names()
    assert measured[delay] == pytest.approx(tau * math.log(2), abs=0.3e-12)
    assert measured[transition] == pytest.approx(tau * math.log(4), abs=0.3e-12)


def charge_values(before, after, total):
    return {"delay_1": 30e-12, "slew_1": 10e-12, "current_before": before, "current_after": after,
            "charge_total": total}


@pytest.mark.parametrize("before, after, total, match", [
    (1.01e-6, 0.0, 1e-14, None), (0.99e-6, 0.0, 1e-14, "drives"), (-1e-4, 0.0, 1e-14, "drives"),
    (1e-4, 0.099e-4, 1e-14, None), (1e-4, 0.101e-4, 1e-14, "still drives"), (1e-4, -0.101e-4, 1e-14, "still drives"),
    # 1e-4 A over MIN_CHARGE_TIME is 1e-16 C
    (1e-4, 0.0, 1.01e-16, None), (1e-4, 0.0, 0.99e-16, "delivers"), (1e-4, 0.0, -1e-14, "delivers")])
def test_charge_checks_of_the_other_definition(before, after, total, match):
    setup = ebufn_setups()[("three_state_disable", 1)]
    values = charge_values(before, after, total)
    if match:
        with pytest.raises(tables.TablesError, match=match):
            tables.assign_charge(setup, values)
    else:
        assert tables.assign_charge(setup, values) == {"cell_fall": 30e-12, "fall_transition": 10e-12}


def test_charge_point_refuses_cubic_crossings():
    setup = ebufn_setups()[("three_state_disable", 0)]
    with pytest.raises(tables.TablesError, match="straight line"):
        tables.charge_point(setup, SLEW, rule=tables.steps.rule("cubic_07"))
    job = tables.disable_by_charge(setup, SLEW)
    assert "vhold_Z Z 0 0.9\n" in job.fixed and "rpull" not in job.fixed and "cload_Z" not in job.fixed


@pytest.fixture(scope="module")
def charge_and_tables(pool):
    """Charge delay and the tables' disable delay of both edges of ala_ebufn_1 at SLEW, by table name."""
    charge, pulled = {}, {}
    for driven in (0, 1):
        setup = ebufn_setups()[("three_state_disable", driven)]
        setup.estimate = (20e-12, 2e3)
        name = setup.names()[0]
        [[held]] = pool.run([tables.disable_by_charge(setup, SLEW)])
        charge[name] = tables.assign_charge(setup, held)[name]
        [[values]] = pool.run([tables.job(setup, [(SLEW, None)])])
        pulled[name] = tables.assign(setup, values)[name]
    return charge, pulled


def test_disable_delay_against_the_charge(charge_and_tables):
    charge, pulled = charge_and_tables
    for name in ("cell_rise", "cell_fall"):
        assert 1 / CHARGE_FACTOR < pulled[name] / charge[name] < CHARGE_FACTOR, (name, charge, pulled)


@pytest.mark.xfail(strict=True, reason="listed miss: at 0.1 ns the charge definition puts ala_ebufn_1's 1 to Z "
                                       "(40.30 ps) after its 0 to Z (19.74 ps), the pulled output puts it before "
                                       "(32.34 against 54.04 ps), so on 0 to Z the swapped charge delay lies "
                                       "nearer (ratio 1.34 against 2.74)")
def test_charge_check_tells_a_swapped_edge(charge_and_tables):
    charge, pulled = charge_and_tables
    for name, other in (("cell_rise", "cell_fall"), ("cell_fall", "cell_rise")):
        ratio = pulled[name] / charge[name]
        swapped = pulled[name] / charge[other]
        assert abs(math.log(ratio)) < abs(math.log(swapped)), (name, charge, pulled)


CHARGE_WINDOW_MISS = pytest.mark.xfail(strict=True, reason="listed miss of the charge definition: on the 1 to Z "
                                                          "edge a doubled window moves its transition by 0.17 "
                                                          "(own, at 0.01 ns) and 0.34 (kit, at 0.2021 ns) of "
                                                          "the bound")


def window_moves(pool, setup, definition):
    """Moves of every table of a setup at WINDOW_SLEWS with the window doubled, over the bound."""
    if definition == "tables":
        fixed, point, assign = setup.fixed, tables.disable_point, tables.assign
    else:
        fixed, point, assign = tables.disable_by_charge(setup, SLEW).fixed, tables.charge_point, tables.assign_charge
    jobs = [Job(fixed, [point(setup, slew, window=window) for slew in WINDOW_SLEWS], setup.includes, setup.label)
            for window in (tables.DISABLE_WINDOW, 2 * tables.DISABLE_WINDOW)]
    single, doubled = pool.run(jobs)
    moves = []
    for slew, first, second in zip(WINDOW_SLEWS, single, doubled):
        first, second = assign(setup, first), assign(setup, second)
        for table, value in first.items():
            bound = max(tables.BOUND_FRACTION * abs(value), tables.BOUND_TIME)
            moves.append((abs(second[table] - value) / bound, table, slew))
    return moves


@pytest.mark.parametrize("definition, cell, driven", [
    ("tables", OWN_EBUFN, 0), ("tables", OWN_EBUFN, 1), ("tables", KIT_EBUFN, 0), ("tables", KIT_EBUFN, 1),
    ("charge", OWN_EBUFN, 0), pytest.param("charge", OWN_EBUFN, 1, marks=CHARGE_WINDOW_MISS),
    ("charge", KIT_EBUFN, 0), pytest.param("charge", KIT_EBUFN, 1, marks=CHARGE_WINDOW_MISS)],
    ids=["own-0", "own-1", "kit-0", "kit-1", "charge-own-0", "charge-own-1", "charge-kit-0", "charge-kit-1"])
def test_doubled_window_moves_no_disable_point(pool, definition, cell, driven):
    name, path, limits, corner = cell
    setup = ebufn_setups(corner, path, limits, name)[("three_state_disable", driven)]
    setup.estimate = (20e-12, 2e3)
    moves = window_moves(pool, setup, definition)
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


def test_a_given_index_keeps_the_loads_above_the_pin():
    kit = [2.76e-15, 3.41e-15, 4.93e-15, 8.42e-15]
    assert tables.loads_above_pin(kit, 0.0) == kit
    assert tables.loads_above_pin(kit, 2.26e-15) == pytest.approx(kit)
    assert tables.loads_above_pin(kit, 3.47e-15) == pytest.approx([3.97e-15, 4.93e-15, 8.42e-15])
    assert tables.loads_above_pin(kit, 4.43e-15) == pytest.approx([4.93e-15, 8.42e-15])
    assert tables.loads_above_pin(kit, 9e-15) == pytest.approx([9.5e-15])
