import math

import pytest

from atlimitarcs.crossing import CrossingError, Refinement, cubic_root, sample_names, shift

TAU = 100e-12


def charging(time):
    return 1.0 - math.exp(-time / TAU)


def samples(function, times, level, crossing):
    return [at - crossing for at in times], [function(at) - level for at in times]


def linear(times, levels):
    return times[1] + (0.0 - levels[1]) * (times[2] - times[1]) / (levels[2] - levels[1])


def test_exact_cubic_root():
    # the cubic through four points of a cubic is that cubic, so its root comes back exactly
    def cubic(x):
        return (x - 3e-12) * (x + 40e-12) * (x - 50e-12) * 1e30

    times = [-20e-12, -1e-12, 10e-12, 30e-12]
    assert cubic_root(times, [cubic(x) for x in times]) == pytest.approx(3e-12, abs=1e-20)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_rc_edge_by_hand_in_both_senses(sign):
    # 0.5 of a charging RC lies at ln 2 tau = 69.3 ps; between time points at 60 and 120 ps meas's straight
    # line puts it at 71.8 ps, and the cubic through 0, 60, 120 and 180 ps at 69.2 ps
    exact = math.log(2) * TAU
    times = [0.0, 60e-12, 120e-12, 180e-12]
    function = charging if sign > 0 else (lambda at: 1.0 - charging(at))
    absolute = [function(at) - 0.5 for at in times]
    straight = linear(times, absolute)
    assert straight - exact == pytest.approx(2.5e-12, abs=0.1e-12)
    offsets, levels = samples(function, times, 0.5, straight)
    assert straight + cubic_root(offsets, levels) == pytest.approx(exact, abs=0.2e-12)


def test_root_is_taken_from_the_interval_of_offset_0():
    # a level crossed in the first interval as well: the interval that holds meas's crossing is taken
    times = [-30e-12, -10e-12, 10e-12, 30e-12]
    assert -10e-12 < cubic_root(times, [0.2, -0.1, 0.1, 0.3]) < 10e-12
    assert -10e-12 < cubic_root(times, [-0.3, -0.1, 0.1, -0.2]) < 10e-12


def test_crossing_on_a_time_point_takes_the_interval_before_or_after():
    # meas's crossing rounded onto the second point, whose level already lies past the level
    assert -10e-12 <= cubic_root([-20e-12, -1e-21, 10e-12, 20e-12], [-0.3, 8.7e-7, 0.1, 0.3]) <= 0.0
    assert 0.0 <= cubic_root([-20e-12, -10e-12, 1e-21, 20e-12], [-0.3, -0.1, -8.7e-7, 0.3]) <= 20e-12


def test_crossing_just_outside_its_interval_fails():
    # a sign change in an interval of about 10 ps lets offset 0 lie up to 0.01 ps past its end
    rising_early = [-0.3, 0.1, 0.2, 0.3]
    assert cubic_root([-10e-12, -0.0099e-12, 10e-12, 20e-12], rising_early) < 0.0
    with pytest.raises(CrossingError, match="outside the interval"):
        cubic_root([-10e-12, -0.0101e-12, 10e-12, 20e-12], rising_early)
    rising_late = [-0.3, -0.2, -0.1, 0.3]
    assert cubic_root([-20e-12, -10e-12, 0.0099e-12, 10e-12], rising_late) > 0.0
    with pytest.raises(CrossingError, match="outside the interval"):
        cubic_root([-20e-12, -10e-12, 0.0101e-12, 10e-12], rising_late)
    assert cubic_root([-20e-12, 0.0, 10e-12, 20e-12], [-0.3, 0.0, 0.1, 0.3]) == 0.0


def test_levels_of_one_sign_fail():
    with pytest.raises(CrossingError, match="no crossing"):
        cubic_root([-20e-12, -10e-12, 10e-12, 20e-12], [0.3, 0.1, 0.1, 0.3])
    with pytest.raises(CrossingError, match="no crossing"):
        cubic_root([-20e-12, -10e-12, 10e-12, 20e-12], [-0.3, -0.1, -0.1, -0.3])


def test_times_that_do_not_rise_fail():
    with pytest.raises(CrossingError, match="do not rise"):
        cubic_root([-20e-12, -10e-12, -10e-12, 20e-12], [-0.3, -0.1, 0.1, 0.3])
    with pytest.raises(CrossingError, match="do not rise"):
        cubic_root([-10e-12, -20e-12, 10e-12, 20e-12], [-0.3, -0.1, 0.1, 0.3])


def test_wrong_count_fails():
    with pytest.raises(CrossingError, match="not 4"):
        cubic_root([-10e-12, 10e-12, 20e-12], [-0.1, 0.1, 0.3])


def values_for(name, times, levels):
    values = {}
    for number, (at, level) in enumerate(zip(times, levels)):
        values[f"{name}_samples_{number}"] = at
        values[f"{name}_samples_{number + 4}"] = level
    return values


def test_refinement_adds_later_and_subtracts_earlier_shifts():
    # three crossings shifted by +3, +1 and -2 ps: the delay moves by +3 and the slew by -2 - 1 = -3 ps
    values = {"delay_1": 100e-12, "slew_1": 50e-12}
    for name, root in (("output_1", 3e-12), ("first_1", 1e-12), ("last_1", -2e-12)):
        times = [-20e-12, -10e-12, 10e-12, 20e-12]
        values.update(values_for(name, times, [(at - root) * 1e10 for at in times]))
    refine = Refinement((("delay_1", (("output_1", 1),)), ("slew_1", (("last_1", 1), ("first_1", -1)))))
    result = refine(values)
    assert result["delay_1"] == pytest.approx(103e-12, abs=1e-18)
    assert result["slew_1"] == pytest.approx(47e-12, abs=1e-18)
    assert values["delay_1"] == 100e-12
    assert refine.names() == sample_names("first_1") + sample_names("last_1") + sample_names("output_1")


def test_missing_sample_fails():
    values = values_for("output_1", [-20e-12, -10e-12, 10e-12, 20e-12], [-0.2, -0.1, 0.1, 0.2])
    del values["output_1_samples_7"]
    with pytest.raises(CrossingError, match="output_1: no sample output_1_samples_7"):
        shift(values, "output_1")
