import itertools
from pathlib import Path

import pytest

from atlimitarcs import confirm, corners, liberty, netlist, recognise, tables
from atlimitarcs.flow import drive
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


def disable_setups(corner):
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    return [setup for setup in tables.setups(cell(EBUFN), corner, thresholds) if setup.kind == "three_state_disable"]


@pytest.fixture(scope="module")
def disable_points(corner, pool):
    """Disable delay and transition of both edges of the kit's ebufn_1 at SLEWS, by driven level."""
    setups = disable_setups(corner)
    jobs = [Job(setup.fixed, [tables.disable_point(setup, slew * 1e-9, estimate=ESTIMATE) for slew in SLEWS],
                setup.includes, setup.label) for setup in setups]
    return {setup.driven(): [tables.assign(setup, values) for values in measured]
            for setup, measured in zip(setups, pool.run(jobs))}


@pytest.fixture(scope="module")
def charge_points(corner, pool):
    """The same by the charge definition."""
    setups = disable_setups(corner)
    jobs = []
    for setup in setups:
        job = tables.disable_by_charge(setup, SLEWS[0] * 1e-9, estimate=ESTIMATE)
        job.points = [tables.charge_point(setup, slew * 1e-9, estimate=ESTIMATE) for slew in SLEWS]
        jobs.append(job)
    return {setup.driven(): [tables.assign_charge(setup, values) for values in measured]
            for setup, measured in zip(setups, pool.run(jobs))}


def within_bound(first, second):
    return all(abs(second[name] - value) <= max(tables.BOUND_FRACTION * abs(value), tables.BOUND_TIME)
               for name, value in first.items())


@pytest.mark.parametrize("driven", ["0", "1"])
@pytest.mark.parametrize("pair", [(0, 1), (2, 3)], ids=["0.0231-0.0249", "0.100-0.105"])
def test_ebufn_disable_is_continuous_where_other_definitions_jump(disable_points, driven, pair):
    first, second = (disable_points[driven][k] for k in pair)
    assert within_bound(first, second), (first, second)


CHARGE_JUMP = pytest.mark.xfail(strict=True, reason="listed miss of the charge definition: the node between the "
                                                    "output stage's two p devices discharges into Z after the "
                                                    "stage lets go and brings about half of the 1 to Z charge, so "
                                                    "half of the charge moves from 40.2 to 67.2 ps between slews "
                                                    "of 0.100 and 0.105 ns")


@pytest.mark.parametrize("driven, pair", [
    ("0", (0, 1)), ("1", (0, 1)), ("0", (2, 3)), pytest.param("1", (2, 3), marks=CHARGE_JUMP)],
    ids=["0-0.0231-0.0249", "1-0.0231-0.0249", "0-0.100-0.105", "1-0.100-0.105"])
def test_ebufn_charge_delay_across_the_same_pairs(charge_points, driven, pair):
    first, second = (charge_points[driven][k] for k in pair)
    assert within_bound(first, second), (first, second)


def test_a21oi_glitch_is_charge_from_the_inner_node(corner, pool):
    a21oi = cell(A21OI)
    job, segments = confirm.build(a21oi, corner)
    starts = list(itertools.accumulate((segment.length for segment in segments), initial=0.0))
    rising = [number for number, segment in enumerate(segments)
              if segment.pin == "A1" and segment.vector == {"A1": 1, "A2": 0, "B1": 1}]
    extra = []
    for number in rising:
        extra += [f"meas tran inner_before_{number} find v(xcell.a_199_47) at={starts[number] - confirm.EDGE}",
                  f"meas tran inner_after_{number} find v(xcell.a_199_47) at={starts[number] + 5 * confirm.EDGE}",
                  f'echo "inner_before_{number} = $&inner_before_{number}"',
                  f'echo "inner_after_{number} = $&inner_after_{number}"']
    [point] = job.points
    names = [f"inner_{when}_{number}" for number in rising for when in ("before", "after")]
    job.points = [Point(point.lines.replace("destroy all", "\n".join(extra) + "\ndestroy all"),
                        point.names + names, point.where)]
    [[values]] = pool.run([job])

    # the node between A1's and A2's n devices keeps a charge from Y's high state and meets Y when A1 rises;
    # the held Y rises by 0.193 V there, short of the delay threshold
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    excursion = confirm.judge(a21oi, corner, segments, values, thresholds.delay_output)
    [worst] = [number for number in rising if values[f"held_{number}_Y"] == excursion.volts]
    assert values[f"inner_before_{worst}"] == pytest.approx(0.72, abs=0.03)
    assert values[f"inner_after_{worst}"] < 0.05
    assert (excursion.output, excursion.vector, excursion.pin) == ("Y", "A1=1 A2=0 B1=1", "A1")
    assert 0.185 < excursion.volts < 0.200 and 0.10 < excursion.share < 0.11


def reversed_states(a21oi):
    """The arc sequence with the side states of each input in reverse order."""
    vectors = confirm.sequence(a21oi)
    blocks = [vectors[start:start + 3] for start in range(0, len(vectors), 3)]
    reordered = []
    for first in range(0, len(blocks), len(blocks) // len(a21oi.inputs)):
        for block in reversed(blocks[first:first + len(blocks) // len(a21oi.inputs)]):
            reordered += block
    return reordered


def test_a21oi_confirmation_does_not_depend_on_the_vector_order(corner, pool, monkeypatch):
    # the built order toggles A1 at A2=0 B1=0 just before A1=1 A2=0 B1=1, which leaves the inner node
    # charged from Y's high state; with the side states in reverse order A2=1 discharges it first, and the
    # held walk brings the charged node back after A1=1 A2=0 B1=0
    a21oi = cell(A21OI)
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    found = {"built": drive(pool, confirm.confirm(a21oi, corner, thresholds))}
    reordered = reversed_states(a21oi)
    assert reordered != confirm.sequence(a21oi)
    monkeypatch.setattr(confirm, "sequence", lambda cell: [dict(vector) for vector in reordered])
    found["states reversed"] = drive(pool, confirm.confirm(a21oi, corner, thresholds))

    built, reversed_ = found["built"].excursion, found["states reversed"].excursion
    assert (built.vector, built.pin) == (reversed_.vector, reversed_.pin) == ("A1=1 A2=0 B1=1", "A1")
    assert built.volts == pytest.approx(reversed_.volts, abs=0.01 * corner.vdd), found
