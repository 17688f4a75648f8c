import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from atlimitarcs import corners, liberty, netlist, tables
from atlimitarcs.pool import Pool

CASES = Path(__file__).parent / "cases" / "measure"
LIMITS = Path(__file__).parents[1] / "signoff" / "atlimitarcs.limits.toml"
RC = 10e3 * 100e-15


def rc_setup(levels=("0", "1")):
    subckt = netlist.read(CASES / "rc.spice")
    cell = SimpleNamespace(name="rc", subckt=subckt, outputs=["Y"])
    corner = corners.load(LIMITS, ["tt_027C_1v80"])[0]
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    arc = SimpleNamespace(input="A", output="Y", kind="combinational")
    fixed, includes = tables.fixed_deck(cell, "A", {}, corner, ["Y"], "ideal rc")
    return tables.Setup(cell, arc, {}, levels, corner, thresholds, fixed, includes, "ideal rc",
                        estimate=(1.386 * RC, 0.0))


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("measure")
    return Pool(jobs=2, cache=folder / "cache", run_root=folder / "run")


@pytest.mark.parametrize("name", ["fine_3_200", "cubic_07", "cubic_10", "cubic_15"])
def test_ideal_rc_by_hand(pool, name):
    setup = rc_setup()
    point = tables.point(setup, 0.01e-9, 1e-21, rule=tables.steps.rule(name))
    sampled = "let output_1_time = time[index_output_1 - 2, index_output_1 + 1] - output_1" in point.lines
    assert sampled == name.startswith("cubic")
    # no load beyond the subcircuit's own 100 fF
    values = pool.run([tables.Job(setup.fixed, [point], setup.includes, name)])[0][0]
    result = tables.assign(setup, values)
    # a step through RC crosses 50% at ln 2 RC and goes from 20% to 80% in ln 4 RC; the 16.7 ps ramp
    # shifts both crossings by half its length, which the 50% input point already absorbs
    assert result["cell_rise"] == pytest.approx(math.log(2) * RC, rel=0.005)
    assert result["cell_fall"] == pytest.approx(math.log(2) * RC, rel=0.005)
    assert result["rise_transition"] == pytest.approx(math.log(4) * RC, rel=0.005)
    assert result["fall_transition"] == pytest.approx(math.log(4) * RC, rel=0.005)


def test_edges_follow_the_levels():
    rising, falling = rc_setup(("0", "1")), rc_setup(("1", "0"))
    assert rising.edges() == ("rise", "fall")
    assert falling.edges() == ("fall", "rise")
    values = {"delay_1": 1.0, "slew_1": 2.0, "delay_2": 3.0, "slew_2": 4.0, "settle_1": 0.0, "settle_2": 1.8}
    assert tables.assign(falling, values) == {"cell_fall": 1.0, "fall_transition": 2.0,
                                              "cell_rise": 3.0, "rise_transition": 4.0}


def test_unsettled_output_fails():
    setup = rc_setup(("0", "1"))
    values = {"delay_1": 1.0, "slew_1": 2.0, "delay_2": 3.0, "slew_2": 4.0, "settle_1": 1.6, "settle_2": 0.0}
    with pytest.raises(tables.TablesError, match="did not settle"):
        tables.assign(setup, values)
    values["settle_1"] = 1.8 * 0.989
    with pytest.raises(tables.TablesError, match="did not settle"):
        tables.assign(setup, values)
    values["settle_1"] = 1.8 * 0.991
    tables.assign(setup, values)


def test_derate_divides_a_measured_slew():
    setup = rc_setup(("0", "1"))
    setup.thresholds.derate = 0.5
    values = {"delay_1": 1.0, "slew_1": 2.0, "delay_2": 3.0, "slew_2": 4.0, "settle_1": 1.8, "settle_2": 0.0}
    result = tables.assign(setup, values)
    assert (result["rise_transition"], result["fall_transition"]) == (4.0, 8.0)


def test_levels_that_are_no_arc_fail():
    with pytest.raises(tables.TablesError, match="not a combinational arc"):
        rc_setup(("1", "1")).edges()


def test_reference_step_agrees(pool):
    # a second simulation under the study's reference rule moves no figure by more than a tenth of the bound
    setup = rc_setup()
    coarse = tables.assign(setup, pool.run([tables.job(setup, [(0.1e-9, 1e-21)])])[0][0])
    reference = tables.steps.rule("reference")
    point = tables.point(setup, 0.1e-9, 1e-21, rule=reference)
    assert "tran 5e-14 " in point.lines and point.lines != tables.point(setup, 0.1e-9, 1e-21).lines
    fine = tables.assign(setup, pool.run([tables.Job(setup.fixed, [point], setup.includes, "fine")])[0][0])
    for name in coarse:
        bound = max(tables.BOUND_FRACTION * abs(fine[name]), tables.BOUND_TIME)
        assert abs(fine[name] - coarse[name]) < 0.1 * bound


def test_settled_level_is_read_at_the_end_under_every_rule():
    # a rule with a long step must not move the settling check earlier into the output's edge
    setup = rc_setup()
    ramp, start, second, stop = tables.window(setup.thresholds.ramp(1e-9), setup.transition(1e-21),
                                              setup.delay(1e-21))
    for name in ("fixed", "fine_3_200", "cubic_07"):
        lines = tables.point(setup, 1e-9, 1e-21, rule=tables.steps.rule(name)).lines
        assert f"meas tran settle_2 find v(Y) at={tables.decks.number(stop - 1e-12)}" in lines
        assert f"meas tran settle_1 find v(Y) at={tables.decks.number(second)}" in lines
