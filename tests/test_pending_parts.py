import pytest

from atlimitarcs import pending

BUILT = {("kit_ebufn", "tt"), ("kit_a21oi", "tt"), ("kit_inv", "tt")}
DISABLE = "TE_B->Z/three_state_disable"


def listed(*keys):
    return pending.rows("".join(f"{key}   reason\n" for key in keys))


def test_left_out_parts_with_their_rows_pass():
    rows = listed("kitref:liberty:kit_a21oi/tt/present", f"arc:kitref:kit_ebufn/tt/{DISABLE}",
                  "plan:paths")
    assert pending.problems(rows, "kitref", BUILT, [("kit_a21oi", "tt")], [("kit_ebufn", "tt", DISABLE)]) == []


def test_a_left_out_arc_without_a_row_fails():
    found = pending.problems(listed("plan:paths"), "kitref", BUILT, [], [("kit_ebufn", "tt", DISABLE)])
    assert found == [f"arc:kitref:kit_ebufn/tt/{DISABLE} is left out but has no row"]


def test_a_left_out_cell_without_a_row_fails():
    found = pending.problems(listed(), "kitref", BUILT, [("kit_a21oi", "tt")], [])
    assert found == ["kitref:liberty:kit_a21oi/tt/present is left out but has no row"]


def test_a_corner_row_covers_its_parts():
    rows = listed("kitref:liberty:tt/present")
    assert pending.problems(rows, "kitref", BUILT, [("kit_a21oi", "tt")], [("kit_ebufn", "tt", DISABLE)]) == []


def test_a_row_of_a_part_that_was_built_whole_fails():
    rows = listed(f"arc:kitref:kit_ebufn/tt/{DISABLE}", "kitref:liberty:kit_inv/tt/present")
    found = pending.problems(rows, "kitref", BUILT, [], [])
    assert found == [f"row 1 arc:kitref:kit_ebufn/tt/{DISABLE}: nothing of it was left out in this run",
                     "row 2 kitref:liberty:kit_inv/tt/present: nothing of it was left out in this run"]


def test_rows_of_other_libraries_and_unbuilt_corners_are_not_judged():
    rows = listed(f"arc:atlimitarcs:kit_ebufn/tt/{DISABLE}", f"arc:kitref:kit_ebufn/ss/{DISABLE}",
                  "kitref:liberty:ss/present")
    assert pending.problems(rows, "kitref", BUILT, [], []) == []


def test_garbled_or_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="no reason"):
        pending.rows("arc:kitref:kit_ebufn/tt/A->Z/combinational\n")
    with pytest.raises(pending.PendingError, match="key"):
        pending.rows("ebufn disable left out\n")
    with pytest.raises(pending.PendingError, match="missing"):
        pending.read(tmp_path / "missing")
