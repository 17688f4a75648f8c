from types import SimpleNamespace

import pytest

from atlimitarcs import build

ARC = SimpleNamespace(input="A", output="Y")


@pytest.mark.parametrize("ratio, left_out", [(0.879, False), (0.88, False), (0.881, True)])
def test_a_table_past_the_judging_share_leaves_the_cell_out(ratio, left_out):
    worst = {"ratio": ratio, "table": "cell_fall", "slew": 0.75, "load": 0.012}
    reason = build.miss(ARC, worst, 0.88)
    assert bool(reason) == left_out
    if left_out:
        assert reason == ("A->Y cell_fall errs by 0.88 of the arc bound, past the judging share 0.88, "
                          "at slew 0.75 ns, load 0.012 pF")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unconditional_group_takes_the_slowest_state(order):
    states = [{"cell_rise": [[1.0, 4.0], [2.0, 3.0]]}, {"cell_rise": [[2.0, 1.0], [1.0, 5.0]]}]
    by_state = {f"s{k}": states[k] for k in order}
    assert build._slowest(by_state, "cell_rise") == [[2.0, 4.0], [2.0, 5.0]]
