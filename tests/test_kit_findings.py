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
