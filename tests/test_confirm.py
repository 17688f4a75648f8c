import copy
import math
from pathlib import Path

import pytest

from atlimitarcs import confirm, corners, liberty, netlist, recognise, tables
from atlimitarcs.flow import drive
from atlimitarcs.pool import Pool

ROOT = Path(__file__).parents[1]
CORNER = corners.load(ROOT / "signoff" / "atlimitarcs.limits.toml", ["tt_027C_1v80"])[0]
THRESHOLDS = tables.Thresholds.from_header(liberty.read_kit_header(), CORNER.vdd)
THRESHOLD = THRESHOLDS.delay_output


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("confirm")
    return Pool(jobs=2, cache=folder / "cache", run_root=folder / "run")


def own(name):
    return recognise.recognise(netlist.read(ROOT / "cells" / f"{name}.spice"))


def case(name):
    return recognise.recognise(netlist.read(ROOT / "tests" / "cases" / f"{name}.spice"))


def test_nand3_confirms(pool):
    confirmed = drive(pool, confirm.confirm(own("ala_nand3_1"), CORNER, THRESHOLDS))
    assert confirmed.segments == 284

    # 14.8% of VDD at A=1 B=1 C=0 when A rises after A=1 B=1 C=1 left both series nodes at 0
    excursion = confirmed.excursion
    assert 0.13 < excursion.share < 0.17
    assert (excursion.output, excursion.vector, excursion.pin) == ("Y", "A=1 B=1 C=0", "A")
    assert confirmed.held_line().startswith("held outputs within 14.")


def test_wrong_truth_table_names_the_vector(pool):
    cell = copy.deepcopy(own("ala_nand3_1"))
    cell.truth["Y"][7] = "1"
    with pytest.raises(confirm.ConfirmError, match="Y at A=1 B=1 C=1 settles at"):
        drive(pool, confirm.confirm(cell, CORNER, THRESHOLDS))


def test_kit_tristate_buffer_follows_the_pull(pool, kit_spice):
    cell = recognise.recognise(netlist.read(kit_spice, cell="sky130_fd_sc_hd__ebufn_1"))
    confirmed = drive(pool, confirm.confirm(cell, CORNER, THRESHOLDS))
    assert confirmed.segments == 12 and confirmed.excursion is None
    assert confirmed.held_line() == "no output is held while an input switches"

    driven = copy.deepcopy(cell)
    driven.truth["Z"] = ["0" if value == "Z" else value for value in cell.truth["Z"]]
    with pytest.raises(confirm.ConfirmError, match="TE_B=1"):
        drive(pool, confirm.confirm(driven, CORNER, THRESHOLDS))


def test_charge_shared_with_a_discharged_node_crosses_the_threshold(pool):
    cell = case("nand2_shared_node")
    job, segments = confirm.build(cell, CORNER)
    [[values]] = pool.run([job])

    def lowest(before):
        return min(values[f"held_{number}_Y"] for number, segment in enumerate(segments)
                   if segment.pin == "A" and segment.vector == {"A": 1, "B": 0}
                   and segment.before == before)

    # B=1 leaves the 5 fF node at 0, A=1 B=0 leaves it charged from Y
    assert lowest({"A": 0, "B": 1}) < CORNER.vdd / 2 < lowest({"A": 1, "B": 0})
    with pytest.raises(confirm.ConfirmError, match=r"Y at A=1 B=0 reaches 0\.\d+ V, across the delay threshold "
                                                   r"0\.900 V, as A switches from A=0 B=0 after A=0 B=1"):
        confirm.judge(cell, CORNER, segments, values, THRESHOLD)


@pytest.mark.parametrize("name", ["ala_nand3_1", "ala_a21oi_1", "ala_mux2_1"])
def test_every_held_toggle_runs_after_every_vector(name):
    cell = own(name)
    segments = confirm.plan(cell)
    covered = {(confirm.vector_number(cell, segment.before), confirm.vector_number(cell, segment.previous),
                confirm.vector_number(cell, segment.vector)) for segment in segments if segment.held}
    vectors = range(1 << len(cell.inputs))
    assert {(before, first, second) for first, second in confirm.held_toggles(cell) for before in vectors} <= covered


def test_a_cell_without_held_outputs_has_no_walk():
    cell = own("ala_inv_1")
    assert confirm.held_toggles(cell) == []
    assert [segment.vector for segment in confirm.plan(cell)] == confirm.sequence(cell)


def _values(cell, segments):
    """Every measurement of a deck at the rail that the truth table gives."""
    values = {}
    for number, segment in enumerate(segments):
        for output in cell.outputs:
            expected = cell.truth[output][confirm.vector_number(cell, segment.vector)]
            rail = CORNER.vdd if expected == "1" else 0.0
            values[f"end_{number}_{output}"] = rail
            if output in segment.held:
                values[f"held_{number}_{output}"] = rail
                values[f"outward_{number}_{output}"] = rail
    return values


def _held(cell, segments, vector, pin):
    return [number for number, segment in enumerate(segments)
            if segment.held and segment.pin == pin and confirm.vector_name(cell, segment.vector) == vector]


@pytest.mark.parametrize("name, vector, pin, rail", [("ala_nand3_1", "A=1 B=0 C=0", "A", 1.0),
                                                     ("ala_a21oi_1", "A1=1 A2=0 B1=1", "A1", 0.0)])
@pytest.mark.parametrize("share, fails", [(0.499, False), (0.501, True)])
def test_held_output_threshold(name, vector, pin, rail, share, fails):
    cell = own(name)
    segments = confirm.plan(cell)
    values = _values(cell, segments)
    number = _held(cell, segments, vector, pin)[0]
    values[f"held_{number}_Y"] = CORNER.vdd * abs(rail - share)
    if fails:
        with pytest.raises(confirm.ConfirmError, match=f"Y at {vector} reaches .* as {pin} switches from .* after "):
            confirm.judge(cell, CORNER, segments, values, THRESHOLD)
    else:
        excursion = confirm.judge(cell, CORNER, segments, values, THRESHOLD)
        assert excursion.share == pytest.approx(share)
        assert (excursion.vector, excursion.pin) == (vector, pin)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_excursion_is_the_largest(order):
    cell = own("ala_nand3_1")
    segments = confirm.plan(cell)
    values = _values(cell, segments)
    chosen = [_held(cell, segments, "A=1 B=0 C=0", "A")[0], _held(cell, segments, "A=1 B=1 C=0", "A")[-1]]
    for number, share in zip([chosen[k] for k in order], (0.12, 0.31)):
        values[f"held_{number}_Y"] = CORNER.vdd * (1 - share)
    excursion = confirm.judge(cell, CORNER, segments, values, THRESHOLD)
    worst = segments[chosen[order[1]]]
    assert excursion.share == pytest.approx(0.31)
    assert excursion.vector == confirm.vector_name(cell, worst.vector)
    assert excursion.before == confirm.vector_name(cell, worst.before)


def test_rail_levels_give_no_excursion_past_zero():
    cell = own("ala_a21oi_1")
    segments = confirm.plan(cell)
    excursion = confirm.judge(cell, CORNER, segments, _values(cell, segments), THRESHOLD)
    assert excursion.volts == 0.0


def test_a_bump_away_from_the_threshold_is_an_excursion_too():
    cell = own("ala_nand3_1")
    segments = confirm.plan(cell)
    values = _values(cell, segments)
    inward, outward = _held(cell, segments, "A=1 B=0 C=0", "A")[0], _held(cell, segments, "A=1 B=1 C=0", "A")[-1]
    values[f"held_{inward}_Y"] = CORNER.vdd * 0.9
    values[f"outward_{outward}_Y"] = CORNER.vdd * 1.12
    excursion = confirm.judge(cell, CORNER, segments, values, THRESHOLD)
    assert excursion.share == pytest.approx(0.12)
    assert excursion.vector == "A=1 B=1 C=0"


def test_a_deck_past_the_segment_limit_is_refused(monkeypatch):
    cell = own("ala_nand3_1")
    count = len(confirm.plan(cell))
    monkeypatch.setattr(confirm, "MAX_SEGMENTS", count)
    assert len(confirm.plan(cell)) == count
    monkeypatch.setattr(confirm, "MAX_SEGMENTS", count - 1)
    with pytest.raises(confirm.ConfirmError, match=f"needs {count} vectors, more than the limit of {count - 1}"):
        confirm.plan(cell)


@pytest.mark.parametrize("prefix", ["held", "outward", "end"])
@pytest.mark.parametrize("value", [None, math.nan])
def test_missing_or_garbled_measurement_fails(prefix, value):
    cell = own("ala_nand3_1")
    segments = confirm.plan(cell)
    values = _values(cell, segments)
    name = f"{prefix}_{_held(cell, segments, 'A=1 B=0 C=0', 'A')[0]}_Y"
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(confirm.ConfirmError, match=f"measurement {name} is"):
        confirm.judge(cell, CORNER, segments, values, THRESHOLD)


def test_sense_that_contradicts_the_levels_fails():
    cell = copy.deepcopy(own("ala_inv_1"))
    cell.arcs[0].sense = "positive_unate"
    with pytest.raises(confirm.ConfirmError, match="positive_unate"):
        confirm.check_senses(cell)


@pytest.mark.parametrize("share, fails", [(0.099, False), (0.101, True)])
def test_settled_level_limit(share, fails):
    cell = own("ala_inv_1")
    segments = confirm.plan(cell)
    values = _values(cell, segments)
    # segment 1 holds A=1, so Y settles at 0 V
    values["end_1_Y"] = CORNER.vdd * share
    if fails:
        with pytest.raises(confirm.ConfirmError, match="Y at A=1 settles at"):
            confirm.judge(cell, CORNER, segments, values, THRESHOLD)
    else:
        confirm.judge(cell, CORNER, segments, values, THRESHOLD)


def test_pull_check_needs_its_middle_level():
    cell = own("ala_ebufn_1")
    segments = confirm.plan(cell)
    values = {}
    for number, segment in enumerate(segments):
        expected = cell.truth["Z"][confirm.vector_number(cell, segment.vector)]
        if expected == "Z":
            values[f"middle_{number}_Z"] = confirm.PULL_LOW * CORNER.vdd
            values[f"end_{number}_Z"] = confirm.PULL_HIGH * CORNER.vdd
        else:
            values[f"end_{number}_Z"] = CORNER.vdd if expected == "1" else 0.0
    assert confirm.judge(cell, CORNER, segments, values, THRESHOLD) is None
    first = next(name for name in values if name.startswith("middle_"))
    del values[first]
    with pytest.raises(confirm.ConfirmError, match=f"measurement {first} is missing"):
        confirm.judge(cell, CORNER, segments, values, THRESHOLD)


def test_only_vectors_with_a_z_output_take_the_long_segment():
    cell = own("ala_ebufn_1")
    lengths = {(confirm.vector_name(cell, segment.vector), segment.length) for segment in confirm.plan(cell)}
    assert lengths == {("A=0 TE_B=0", confirm.SEGMENT), ("A=1 TE_B=0", confirm.SEGMENT),
                       ("A=0 TE_B=1", confirm.FLOAT_SEGMENT), ("A=1 TE_B=1", confirm.FLOAT_SEGMENT)}
