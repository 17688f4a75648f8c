from pathlib import Path

import pytest

from atlimitarcs import confirm, corners, liberty, netlist, recognise, tables
from atlimitarcs.pool import Job, Point, Pool

ROOT = Path(__file__).parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
CORNER = "tt_025C_1v80"
EBUFN = "sky130_fd_sc_hd__ebufn_1"
A21OI = "sky130_fd_sc_hd__a21oi_1"

# slews in ns where the held current's last crossing jumped by 19 ps, and where the charge delay jumps
SLEWS = (0.0231, 0.0249, 0.100, 0.105)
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
def disable_points(corner, pool):
    """Disable delay and transition of both edges of the kit's ebufn_1 at SLEWS, by driven level."""
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    setups = [setup for setup in tables.setups(cell(EBUFN), corner, thresholds)
              if setup.kind == "three_state_disable"]
    jobs = [Job(setup.fixed, [tables.disable_point(setup, slew * 1e-9, estimate=ESTIMATE) for slew in SLEWS],
                setup.includes, setup.label) for setup in setups]
    return {setup.driven(): [tables.assign(setup, values) for values in measured]
            for setup, measured in zip(setups, pool.run(jobs))}


def within_bound(first, second):
    return all(abs(second[name] - value) <= max(tables.BOUND_FRACTION * abs(value), tables.BOUND_TIME)
               for name, value in first.items())


@pytest.mark.parametrize("driven", ["0", "1"])
def test_ebufn_disable_holds_across_the_current_crossing_jump(disable_points, driven):
    # the held current's last crossing of a tenth moved by 19 ps here on the 1 to Z edge
    at_0231, at_0249 = disable_points[driven][:2]
    assert within_bound(at_0231, at_0249), (at_0231, at_0249)


@pytest.mark.parametrize("driven", ["0", pytest.param("1", marks=pytest.mark.xfail(
    strict=True, reason="listed miss: the node between the output stage's two p devices discharges into Z "
                        "after the stage lets go and brings about half of the 1 to Z charge, so half of the "
                        "charge moves from about 40 to 67 ps between slews of 0.100 and 0.105 ns"))])
def test_ebufn_disable_charge_delay_is_continuous_near_0_1_ns(disable_points, driven):
    at_100, at_105 = disable_points[driven][2:]
    assert within_bound(at_100, at_105), (at_100, at_105)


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
