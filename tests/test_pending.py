import re
from pathlib import Path

import pytest

from atlimitarcs.pending import PendingError, rows

PENDING = Path(__file__).parents[1] / "signoff" / "pending"
# accuracy gates of the sign-off: signoff's own arcs and reference checks and the project's spec rows
ACCURACY = re.compile(r":(arcs|reference)\b|\b(fit_unseen|playback|limits_confirmed|paths|kit_median"
                      r"|three_state_tables|wire_unseen)", re.IGNORECASE)


def accuracy_rows(text):
    """Rows that hold an accuracy figure. A gate that is not built yet may stand on the list, and so may an
    item of signoff's that signoff itself cannot judge ('tool:'), whose own stand-in check gates CI."""
    return [(number, key) for number, key, reason in rows(text)
            if ACCURACY.search(f"{key} {reason}") and not reason.startswith(("not built yet:", "tool:"))]


def test_pending_names_no_accuracy_figure():
    assert accuracy_rows(PENDING.read_text()) == []


def test_tool_rows_say_what_was_seen():
    for number, key, reason in rows(PENDING.read_text()):
        if reason.startswith("tool:"):
            assert len(reason) > len("tool:") + 20, f"line {number}"


@pytest.mark.parametrize("row", [
    "atlimitarcs:arcs:ala_inv_1/tt_027C_1v80   3% over",
    "atlimitarcs:spec:playback   1.4 times the bound",
    "plan:fit   fit_unseen 1.2",
    "kitref:reference:tt_027C_1v80   median 12%",
    "plan:adder   paths 14% off ngspice",
])
def test_accuracy_rows_are_found(row):
    assert accuracy_rows(row + "\n") == [(1, row.split()[0])]


def test_a_tool_row_names_its_stand_in():
    for number, key, reason in rows(PENDING.read_text()):
        if reason.startswith("tool:") and ":arcs:" in key:
            assert "three_state_tables" in reason, f"line {number}"


def test_a_gate_not_built_yet_may_stand():
    assert accuracy_rows("plan:paths   not built yet: the timed paths of the adder against ngspice\n") == []
    assert accuracy_rows("plan:paths   the timed paths miss by 14%, not built yet\n") == [(1, "plan:paths")]


def test_ordinary_rows_pass():
    text = "atlimitarcs:liberty:ss_027C_1v60/present   not built yet\nplan:cell:ala_mux2_1   not built yet\n"
    assert accuracy_rows(text) == []


def test_garbled_rows_fail():
    with pytest.raises(PendingError, match="no reason"):
        rows("plan:cell:ala_mux2_1\n")
    with pytest.raises(PendingError, match="key"):
        rows("mux not built yet\n")
