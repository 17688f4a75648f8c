import copy
from pathlib import Path

import pytest

from atlimitarcs import confirm, corners, netlist, recognise
from atlimitarcs.flow import drive
from atlimitarcs.pool import Pool

ROOT = Path(__file__).parents[1]
CORNER = corners.load(ROOT / "signoff" / "atlimitarcs.limits.toml", ["tt_027C_1v80"])[0]


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("confirm")
    return Pool(jobs=2, cache=folder / "cache", run_root=folder / "run")


def own(name):
    return recognise.recognise(netlist.read(ROOT / "cells" / f"{name}.spice"))


def test_nand3_confirms(pool):
    assert drive(pool, confirm.confirm(own("ala_nand3_1"), CORNER)) == 36


def test_wrong_truth_table_names_the_vector(pool):
    cell = copy.deepcopy(own("ala_nand3_1"))
    cell.truth["Y"][7] = "1"
    with pytest.raises(confirm.ConfirmError, match="Y at A=1 B=1 C=1 settles at"):
        drive(pool, confirm.confirm(cell, CORNER))


def test_kit_tristate_buffer_follows_the_pull(pool, kit_spice):
    cell = recognise.recognise(netlist.read(kit_spice, cell="sky130_fd_sc_hd__ebufn_1"))
    assert drive(pool, confirm.confirm(cell, CORNER)) == 12

    driven = copy.deepcopy(cell)
    driven.truth["Z"] = ["0" if value == "Z" else value for value in cell.truth["Z"]]
    with pytest.raises(confirm.ConfirmError, match="TE_B=1"):
        drive(pool, confirm.confirm(driven, CORNER))


def _values(cell, segments, level):
    values = {}
    for number, (_, _, vector) in enumerate(segments):
        expected = cell.truth["Y"][confirm.vector_number(cell, vector)]
        rail = CORNER.vdd if expected == "1" else 0.0
        values.update({f"end_{number}_Y": rail, f"high_{number}_Y": rail, f"low_{number}_Y": rail})
    return values


@pytest.mark.parametrize("share, fails", [(0.099, False), (0.101, True)])
def test_held_output_limit(share, fails):
    cell = own("ala_nand3_1")
    segments = confirm.sequence(cell)
    values = _values(cell, segments, None)
    # A toggles with B=0 C=0: Y is held at 1 and may dip by less than a tenth of VDD
    values["low_1_Y"] = CORNER.vdd * (1 - share)
    if fails:
        with pytest.raises(confirm.ConfirmError, match="leaves its rail"):
            confirm.judge(cell, CORNER, segments, values)
    else:
        confirm.judge(cell, CORNER, segments, values)


def test_missing_measurement_fails():
    cell = own("ala_inv_1")
    segments = confirm.sequence(cell)
    values = _values(cell, segments, None)
    del values["end_2_Y"]
    with pytest.raises(KeyError):
        confirm.judge(cell, CORNER, segments, values)


def test_sense_that_contradicts_the_levels_fails():
    cell = copy.deepcopy(own("ala_inv_1"))
    cell.arcs[0].sense = "positive_unate"
    with pytest.raises(confirm.ConfirmError, match="positive_unate"):
        confirm.check_senses(cell)


@pytest.mark.parametrize("share, fails", [(0.099, False), (0.101, True)])
def test_settled_level_limit(share, fails):
    cell = own("ala_inv_1")
    segments = confirm.sequence(cell)
    values = _values(cell, segments, None)
    # segment 1 holds A=1, so Y settles at 0 V
    values["end_1_Y"] = CORNER.vdd * share
    if fails:
        with pytest.raises(confirm.ConfirmError, match="Y at A=1 settles at"):
            confirm.judge(cell, CORNER, segments, values)
    else:
        confirm.judge(cell, CORNER, segments, values)
