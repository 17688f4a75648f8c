from pathlib import Path

import pytest

from atlimitarcs import confirm, corners, liberty, netlist, recognise, tables
from atlimitarcs.pool import Job, Point, Pool

ROOT = Path(__file__).parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
CORNER = "tt_025C_1v80"
EBUFN = "sky130_fd_sc_hd__ebufn_1"
A21OI = "sky130_fd_sc_hd__a21oi_1"

# slews in ns around the two jumps of the disable delay of the kit's ebufn_1 (1 to Z)
SLEWS = (0.0155, 0.0192, 0.0231, 0.0249, 0.0297)
ESTIMATE = 30e-12


@pytest.fixture(scope="module")
def corner():
    return corners.load(ROOT / "signoff" / "kitref.limits.toml", [CORNER])[0]


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_findings")
    return Pool(jobs=2, cache=folder / "cache", run_root=folder / "run")


def cell(name):
    return recognise.recognise(netlist.read(FIXTURES / f"{name}.extracted.spice", cell=name))


@pytest.fixture(scope="module")
def disable_delays(corner, pool):
    """Last crossing (the library's definition) and first crossing of a tenth of the held current, in ps."""
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    [setup] = [setup for setup in tables.setups(cell(EBUFN), corner, thresholds)
               if setup.kind == "three_state_disable" and setup.driven() == "1"]
    points = []
    for slew in SLEWS:
        point = tables.disable_point(setup, slew * 1e-9, estimate=ESTIMATE)
        first = (f"meas tran delay_first trig v(TE_B) val={corner.vdd / 2} rise=1 "
                 f"targ i(vhold_Z) val=$&current_off cross=1\n"
                 'echo "delay_first = $&delay_first"\n')
        points.append(Point(point.lines.replace("destroy all", first + "destroy all"),
                            point.names + ["delay_first"], point.where))
    [values] = pool.run([Job(setup.fixed, points, setup.includes, setup.label)])
    return ([value["delay_1"] * 1e12 for value in values], [value["delay_first"] * 1e12 for value in values])


def test_ebufn_disable_jumps_under_either_crossing(disable_delays):
    last, first = disable_delays

    # the held current falls to about 6% and a later pulse takes it back to about a tenth
    assert last[2] - last[3] > 15 and abs(last[3] - last[4]) < 3 and abs(last[0] - last[2]) < 3
    assert first[0] - first[1] > 15 and abs(first[1] - first[3]) < 3
    assert last[2] == pytest.approx(45.4, abs=1) and last[3] == pytest.approx(26.2, abs=1)


def test_a21oi_glitch_is_charge_from_the_inner_node(corner, pool):
    a21oi = cell(A21OI)
    job, segments = confirm.build(a21oi, corner)
    rising = next(number for number, (pin, state, vector) in enumerate(segments)
                  if pin == "A1" and state == {"A2": 0, "B1": 1} and vector["A1"] == 1)
    start = rising * confirm.SEGMENT
    extra = (f"meas tran inner_before find v(xcell.a_199_47) at={start - confirm.EDGE}\n"
             f"meas tran inner_after find v(xcell.a_199_47) at={start + 5 * confirm.EDGE}\n"
             'echo "inner_before = $&inner_before"\necho "inner_after = $&inner_after"\n')
    [point] = job.points
    job.points = [Point(point.lines.replace("destroy all", extra + "destroy all"),
                        point.names + ["inner_before", "inner_after"], point.where)]
    [[values]] = pool.run([job])

    # the node between A1's and A2's n devices keeps a charge from Y's high state and meets Y when A1 rises
    assert values["inner_before"] == pytest.approx(0.72, abs=0.03) and values["inner_after"] < 0.05
    assert values[f"high_{rising}_Y"] > confirm.TOLERANCE * corner.vdd
    with pytest.raises(confirm.ConfirmError, match=r"Y at A1=1 A2=0 B1=1 leaves its rail"):
        confirm.judge(a21oi, corner, segments, values)


@pytest.mark.xfail(strict=True, reason="listed miss: the confirmation's glitch check depends on the order of its "
                                       "vectors, which sets the charge that the a21oi_1 inner node holds")
def test_a21oi_glitch_does_not_depend_on_the_vector_order(corner, pool, monkeypatch):
    # the built order toggles A1 at A2=0 B1=0 just before A1=1 A2=0 B1=1, which leaves the inner node
    # charged from Y's high state; with the side states in reverse order A2=1 discharges it first
    a21oi = cell(A21OI)
    found = {}
    for order in ("built", "states reversed"):
        if order == "states reversed":
            segments = confirm.sequence(a21oi)
            blocks = [segments[start:start + 3] for start in range(0, len(segments), 3)]
            pins = [block[0][0] for block in blocks]
            reordered = []
            for pin in dict.fromkeys(pins):
                reordered += [segment for block in reversed([b for b in blocks if b[0][0] == pin]) for segment in block]
            monkeypatch.setattr(confirm, "sequence", lambda cell, segments=reordered: list(segments))
        job, built = confirm.build(a21oi, corner)
        [[values]] = pool.run([job])
        for number, (pin, state, vector) in enumerate(built):
            if pin == "A1" and state == {"A2": 0, "B1": 1} and vector["A1"] == 1:
                found[order] = values[f"high_{number}_Y"]
    assert found["built"] == pytest.approx(found["states reversed"], abs=0.01 * corner.vdd), found
