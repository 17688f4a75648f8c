import pytest

from atlimitarcs import compare


def test_errors_at_the_kit_points_of_our_index():
    ours = ([0.01, 0.05, 0.1], [0.001, 0.01, 0.1], [[0.011, 0.021, 0.2], [0.9, 0.9, 0.9], [0.05, 0.06, 0.3]])
    kit = ([0.01, 0.1], [0.001, 0.1], [[0.010, 0.25], [0.05, 0.25]])
    found, left_out = compare.errors(ours, kit)
    assert left_out == 0
    assert found == pytest.approx([0.1, 0.2, 0.0, 0.2])


def test_kit_values_near_zero_are_left_out_and_counted():
    ours = ([0.01], [0.001, 0.01], [[0.01, 0.02]])
    kit = ([0.01], [0.001, 0.01], [[0.0019, -0.0021]])
    found, left_out = compare.errors(ours, kit)
    assert (found, left_out) == ([pytest.approx(abs(0.02 + 0.0021) / 0.0021)], 1)


def test_kit_loads_below_our_first_load_are_left_out_and_counted():
    ours = ([0.01], [0.00397, 0.00493], [[0.05, 0.06]])
    kit = ([0.01], [0.00276, 0.00341, 0.00493], [[0.04, 0.045, 0.066]])
    found, left_out = compare.errors(ours, kit)
    assert (found, left_out) == ([pytest.approx(abs(0.06 - 0.066) / 0.066)], 2)


def test_a_kit_point_off_our_index_fails():
    ours = ([0.01, 0.1], [0.001, 0.01], [[0.01, 0.02], [0.03, 0.04]])
    kit = ([0.01, 0.05], [0.001], [[0.01], [0.02]])
    with pytest.raises(compare.CompareError, match="not on our index"):
        compare.errors(ours, kit)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_matching_prefers_the_same_sense_in_both_orders(order):
    entries = [(("X", "S", "combinational", "positive_unate"), "positive"),
               (("X", "S", "combinational", "negative_unate"), "negative")]
    kit_groups = dict(entries[k] for k in order)
    group = {"related_pin": "S", "timing_type": "combinational", "timing_sense": "negative_unate"}
    assert compare.matching(kit_groups, "X", group) == ["negative"]
    both = compare.matching(kit_groups, "X", dict(group, timing_sense="non_unate"))
    assert sorted(both) == ["negative", "positive"]
    assert compare.matching(kit_groups, "Y", group) == []
