import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from atlimitarcs import corners, limits, liberty, netlist, pool, recognise, tables
from atlimitarcs.pool import Job, Point, Pool

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff" / "atlimitarcs.limits.toml"
CORNER = "tt_027C_1v80"


def _thresholds(corner):
    return tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)


def _rc_setup(path, label, estimate=(1e-9, 0.0)):
    subckt = netlist.read(path)
    cell = SimpleNamespace(name=subckt.name, subckt=subckt, outputs=["Y"])
    corner = corners.load(LIMITS, [CORNER])[0]
    arc = SimpleNamespace(input="A", output="Y", kind="combinational")
    return tables.Setup(cell, arc, {}, ("0", "1"), corner, _thresholds(corner), "", [], label, estimate=estimate)


def _inv_setup():
    cell = recognise.recognise(netlist.read(ROOT / "cells" / "ala_inv_1.spice"))
    corner = corners.load(LIMITS, [CORNER])[0]
    (setup,) = tables.setups(cell, corner, _thresholds(corner))
    return setup


@pytest.fixture(scope="module")
def rms_pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("limits")
    return Pool(jobs=2, cache=folder / "cache", run_root=folder / "run")


# ideal RC drivers

def test_bare_resistor_against_the_hand_value(rms_pool):
    # 10 kohm into 100 fF is an RC of 1 ns, settled to e^-10 within the 10 ns period
    setup = _rc_setup(CASES / "limits_rms" / "rc_bare.spice", "bare rc", estimate=(math.log(4) * 1e-9, 0.0))
    load, period, resistance = 100e-15, 10e-9, 10e3
    values = rms_pool.run([limits.rms_job(setup, [load], period)])[0][0]
    settled = limits.settle(values, setup.label)
    hand = limits.hand_rms(1.8, load, resistance, resistance, period)
    assert hand == pytest.approx(1.8 * math.sqrt(load * 2 / resistance / (4 * period)))
    assert settled.current == pytest.approx(hand, rel=0.01)
    assert settled.pairs == 2
    for wrong in (hand * math.sqrt(2), hand / math.sqrt(2)):
        assert settled.current != pytest.approx(wrong, rel=0.01)


def test_capacitance_inside_the_cell_is_not_sensed(rms_pool):
    # rc.spice holds 100 fF behind its pin, which charges through the same 10 kohm but outside the
    # sensed branch, so the load takes half of each edge's charge and the hand value falls by sqrt(2)
    setup = _rc_setup(CASES / "measure" / "rc.spice", "ideal rc", estimate=(math.log(4) * 2e-9, 0.0))
    load, inside, period, resistance = 100e-15, 100e-15, 20e-9, 10e3
    values = rms_pool.run([limits.rms_job(setup, [load], period)])[0][0]
    settled = limits.settle(values, setup.label)
    hand = limits.hand_rms(1.8, load, resistance, resistance, period) * math.sqrt(load / (load + inside))
    assert settled.current == pytest.approx(hand, rel=0.01)
    assert settled.current != pytest.approx(hand * math.sqrt(2), rel=0.01)


# ala_inv_1

def _waveform(setup, load, period, folder):
    """A second run of the same transient that writes the sensed current and the output instead of measuring."""
    job = limits.rms_job(setup, [load], period)
    kept = [line for line in job.points[0].lines.splitlines() if not line.startswith(("meas", "echo", "destroy"))]
    kept.append(f"wrdata wave.txt i(vsense_{setup.arc.output}) v({setup.arc.output})")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(pool.kit_spiceinit())
    text = pool.render(Job(job.fixed, [Point("\n".join(kept), [])], [], "waveform"), [0])
    returncode, _, stderr, _ = pool.run_deck(folder, text)
    assert returncode == 0, stderr[-2000:]
    rows = [[float(field) for field in line.split()] for line in (folder / "wave.txt").read_text().splitlines()]
    assert rows, "ngspice wrote no waveform"
    return [(row[0], row[1], row[3]) for row in rows]


def _window(samples, begin, end):
    """Trapezoidal integrals of i and i^2 over [begin, end], and the output at both ends."""
    inside = [row for row in samples if begin <= row[0] <= end]
    charge = square = 0.0
    for (t0, i0, _), (t1, i1, _) in zip(inside, inside[1:]):
        charge += (i0 + i1) / 2 * (t1 - t0)
        square += (i0 * i0 + i1 * i1) / 2 * (t1 - t0)
    assert inside[0][0] == pytest.approx(begin, abs=1e-15) and inside[-1][0] == pytest.approx(end, abs=1e-15)
    return charge, square, inside[0][2], inside[-1][2]


def test_inverter_rms_current_and_its_settling(rms_pool, tmp_path):
    setup = _inv_setup()
    period, heavy = 1e-9, 90e-15
    seconds, decks = rms_pool.stats["ngspice_seconds"], rms_pool.stats["decks"]
    (heavy_values,) = rms_pool.run([limits.rms_job(setup, [heavy], period, [0.9e-9])])[0]
    seconds, decks = rms_pool.stats["ngspice_seconds"] - seconds, rms_pool.stats["decks"] - decks
    settled = limits.settle(heavy_values, setup.label)
    print(f"ala_inv_1 {CORNER}: {settled.current * 1e6:.3f} uA at {heavy * 1e15:g} fF, T {period * 1e9:g} ns, "
          f"settled after {settled.pairs} pairs, pairs {[round(value * 1e6, 3) for value in settled.by_pair]} uA, "
          f"output {settled.low:.3f} to {settled.high:.3f} V; ngspice {seconds:.2f} s in {decks} deck")

    # measured here: 158.98 uA in the first pair, settled at 135.16 uA after four pairs
    assert settled.pairs == 4
    assert settled.current == pytest.approx(135.16e-6, rel=0.01)
    assert settled.by_pair[0] > 1.1 * settled.current

    # second run: the same pair from the written waveform, and each period's charge against the load's swing
    samples = _waveform(setup, heavy, period, tmp_path / "wave")
    begin = limits.START + 2 * (settled.pairs - 1) * period
    first = _window(samples, begin, begin + period)
    second = _window(samples, begin + period, begin + 2 * period)
    rms = math.sqrt((first[1] + second[1]) / (2 * period))
    assert rms == pytest.approx(settled.current, rel=1e-3)
    # the input rises in the first period of a pair, so the inverter's output falls there
    for charge, _, start, end in (first, second):
        assert charge == pytest.approx(heavy * (end - start), rel=0.01)
    assert first[0] < 0 < second[0]


def test_inverter_at_a_light_load_against_the_hand_value(rms_pool):
    # Rout of each edge from the delays at 0.01 ns and four loads, by the same least squares as equation (3)
    setup = _inv_setup()
    period, light = 1e-9, 10e-15
    fit_loads = [5e-15, 10e-15, 20e-15, 40e-15]
    delays, rms = rms_pool.run([tables.job(setup, [(tables.FIRST_SLEW, load) for load in fit_loads], estimate=0.3e-9),
                                limits.rms_job(setup, [light], period, [0.1e-9])])
    measured = [tables.assign(setup, values) for values in delays]

    def rout(name):
        mean_load = sum(fit_loads) / len(fit_loads)
        mean_delay = sum(point[name] for point in measured) / len(measured)
        slope = (sum((load - mean_load) * (point[name] - mean_delay) for load, point in zip(fit_loads, measured))
                 / sum((load - mean_load) ** 2 for load in fit_loads))
        return slope / 0.69

    rise, fall = rout("cell_rise"), rout("cell_fall")
    settled = limits.settle(rms[0], setup.label)
    hand = limits.hand_rms(1.8, light, rise, fall, period)
    print(f"ala_inv_1 {CORNER}: Rout rise {rise / 1e3:.3f} kohm, fall {fall / 1e3:.3f} kohm; {settled.current * 1e6:.3f} uA "
          f"at {light * 1e15:g} fF against {hand * 1e6:.3f} uA by hand, ratio {settled.current / hand:.4f}, "
          f"{settled.pairs} pairs")

    # measured here: 52.94 uA against 49.89 uA, 6.1% above; a transistor drives a flatter current than an RC
    assert rise > fall
    assert settled.current == pytest.approx(hand, rel=0.1)
    assert settled.current != pytest.approx(hand * math.sqrt(2), rel=0.1)


# settling

def _values(by_pair, low=0.0, high=1.8):
    values = {f"rms_{k}": value for k, value in enumerate(by_pair, start=1)}
    values.update(low=low, high=high)
    return values


@pytest.mark.parametrize("sign", [1, -1])
def test_pairs_just_inside_the_share_settle(sign):
    first = 100e-6
    second = first * (1 + sign * 0.999 * limits.SETTLE_SHARE)
    settled = limits.settle(_values([first, second] + [second] * 8))
    assert (settled.pairs, settled.current, settled.periods) == (2, second, 4)


@pytest.mark.parametrize("sign", [1, -1])
def test_pairs_just_outside_the_share_go_on(sign):
    first = 100e-6
    second = first * (1 + sign * 1.001 * limits.SETTLE_SHARE)
    third = second * (1 - sign * 0.5 * limits.SETTLE_SHARE)
    settled = limits.settle(_values([first, second, third] + [third] * 7))
    assert (settled.pairs, settled.current) == (3, third)


def test_settling_at_the_last_pair_is_taken():
    by_pair = [100e-6 * (1 + 0.002) ** k for k in range(9)]
    by_pair.append(by_pair[-1] * (1 + 0.5 * limits.SETTLE_SHARE))
    settled = limits.settle(_values(by_pair))
    assert (settled.pairs, settled.current) == (limits.PAIRS, by_pair[-1])


def test_a_run_that_never_settles_fails():
    by_pair = [100e-6 * (1 + (0.002 if k % 2 else -0.002)) for k in range(limits.PAIRS)]
    with pytest.raises(limits.LimitsError, match="did not settle within 10 pairs"):
        limits.settle(_values(by_pair), "stand-in")


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop("rms_5"), "rms_5"),
    (lambda values: values.pop("high"), "high"),
    (lambda values: values.update(rms_3=float("nan")), "pair 3"),
    (lambda values: values.update(rms_2="garbled"), "pair 2"),
    (lambda values: values.update(rms_1=0.0), "pair 1"),
    (lambda values: values.update(rms_4=-1e-6), "pair 4"),
])
def test_missing_or_garbled_results_fail(change, message):
    values = _values([100e-6] * limits.PAIRS)
    change(values)
    with pytest.raises(limits.LimitsError, match=message):
        limits.settle(values)


def test_results_that_are_no_mapping_fail():
    with pytest.raises(limits.LimitsError, match="not a mapping"):
        limits.settle(None)


# scan and bisection on a stand-in for ngspice

PERIOD = 1e-9
TIME_LIMIT = 120e-15
LOADS = tables.first_loads(200e-15)


def _group(*labels):
    return [_rc_setup(CASES / "measure" / "rc.spice", label) for label in labels]


def _simulate(task, model):
    """Feed a step generator with settled RMS currents from model(state, load); returns its result and the
    loads asked at each step."""
    asked = []
    try:
        jobs = task.send(None)
        while True:
            results, loads = [], set()
            for job in jobs:
                state = job.label.removesuffix(" rms")
                values = []
                for point in job.points:
                    load = float(re.search(r"alter cload_Y = (\S+)", point.lines).group(1))
                    loads.add(load)
                    values.append(_values([model(state, load)] * limits.PAIRS))
                results.append(values)
            asked.append(sorted(loads))
            jobs = task.send(results)
    except StopIteration as stop:
        return stop.value, asked


def _rising(state, load):
    return 150e-6 * math.sqrt(load / 100e-15)


def _crossing(model, limit, low, high):
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if model("a", middle) < limit else (low, middle)
    return low


def test_crossing_on_a_rising_curve():
    limit = 120e-6
    result, asked = _simulate(limits.current_limit(_group("a"), LOADS, limit, PERIOD, TIME_LIMIT), _rising)
    exact = _crossing(_rising, limit, 1e-18, TIME_LIMIT)
    assert not result.time_binds and result.state == "a"
    assert exact * (1 - limits.BISECTION_SHARE) <= result.load <= exact
    assert result.bracket[1] - result.bracket[0] <= limits.BISECTION_SHARE * result.bracket[1]
    assert result.steps == len(asked) - 1 <= limits.BISECTION_STEPS
    # loads just below and just above the limit
    assert _rising("a", result.load) < limit <= _rising("a", result.bracket[1])
    assert _rising("a", result.load * (1 + 2 * limits.BISECTION_SHARE)) > limit


def test_scan_takes_the_loads_below_the_time_limit_and_the_time_limit():
    _, asked = _simulate(limits.current_limit(_group("a"), LOADS, 1.0, PERIOD, TIME_LIMIT), _rising)
    assert asked[0] == pytest.approx([load for load in LOADS if load < TIME_LIMIT] + [TIME_LIMIT], rel=1e-9)


def test_first_crossing_interval_when_the_curve_crosses_twice():
    # rises to 150 uA at 60 fF and falls to 110 uA at the time limit, like an output that no longer
    # swings fully, so the limit is crossed upwards in (20, 40) fF and downwards in (100, 120) fF
    def hump(state, load):
        ratio = load / 60e-15
        return 150e-6 * ratio * math.exp(1 - ratio)

    limit = 120e-6
    scan = [5e-15, 20e-15, 40e-15, 60e-15, 80e-15, 100e-15, TIME_LIMIT]
    result, asked = _simulate(limits.current_limit(_group("a"), scan[:-1], limit, PERIOD, TIME_LIMIT), hump)
    assert asked[0] == pytest.approx(scan, rel=1e-9)
    assert [hump("a", load) >= limit for load in scan] == [False, False, True, True, True, True, False]
    exact = _crossing(hump, limit, 20e-15, 40e-15)
    assert not result.time_binds
    assert exact * (1 - limits.BISECTION_SHARE) <= result.load <= exact
    assert all(20e-15 < load < 40e-15 for loads in asked[1:] for load in loads)
    assert hump("a", result.load) < limit <= hump("a", result.bracket[1])


def test_bisection_stops_at_twelve_steps():
    # a sparse scan with the crossing near its low end leaves an interval too wide for twelve halvings
    limit = _rising("a", 1e-15)
    result, asked = _simulate(limits.current_limit(_group("a"), [0.5e-15], limit, PERIOD, 100e-15), _rising)
    assert result.steps == limits.BISECTION_STEPS == len(asked) - 1
    low, high = result.bracket
    assert high - low == pytest.approx((100e-15 - 0.5e-15) / 2 ** 12, rel=1e-9)
    assert high - low > limits.BISECTION_SHARE * high
    assert result.load == low and _rising("a", low) < limit <= _rising("a", high)


def test_time_binds_without_bisection():
    limit = 1.2 * _rising("a", TIME_LIMIT)
    result, asked = _simulate(limits.current_limit(_group("a"), LOADS, limit, PERIOD, TIME_LIMIT), _rising)
    assert result.time_binds and result.load == math.inf and result.steps == 0
    assert len(asked) == 1
    assert result.current == pytest.approx(_rising("a", TIME_LIMIT))
    assert limits.binding(TIME_LIMIT, result.load) == (TIME_LIMIT, "time")


@pytest.mark.parametrize("share, time_binds", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_limit_just_above_and_below_the_current_at_the_time_limit(share, time_binds):
    limit = share * _rising("a", TIME_LIMIT)
    result, asked = _simulate(limits.current_limit(_group("a"), LOADS, limit, PERIOD, TIME_LIMIT), _rising)
    assert result.time_binds == time_binds
    if time_binds:
        assert len(asked) == 1
    else:
        below = max(load for load in LOADS if load < TIME_LIMIT)
        assert below <= result.load < TIME_LIMIT and result.bracket[1] == TIME_LIMIT
        assert limits.binding(TIME_LIMIT, result.load) == (result.load, "current")


def _two_states(state, load):
    # state a leads at small loads, state b at large ones
    return _rising(state, load) * (1.1 if (state == "a") == (load < 20e-15) else 1.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_largest_state_in_both_orders(order):
    limit = 120e-6
    result, _ = _simulate(limits.current_limit(_group(*order), LOADS, limit, PERIOD, TIME_LIMIT), _two_states)
    for entry in result.history:
        expected = "a" if entry["load"] < 20e-15 else "b"
        assert entry["state"] == expected
        assert entry["current"] == pytest.approx(_two_states(expected, entry["load"]))
    assert result.state == "b"
    assert _two_states("b", result.load) < limit <= _two_states("b", result.bracket[1])


@pytest.mark.parametrize("order", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_largest_of_settled_results_in_both_orders(order):
    settled = [limits.Settled(current, 2, f"s{current}", 0.0, 1.8, [current] * 2) for current in order]
    assert limits.largest(settled).current == 2e-6
    with pytest.raises(limits.LimitsError, match="no RMS result"):
        limits.largest([])


def test_crossing_at_the_smallest_load_fails():
    with pytest.raises(limits.LimitsError, match="at the smallest load"):
        _simulate(limits.current_limit(_group("a"), LOADS, 1e-6, PERIOD, TIME_LIMIT), _rising)


def test_a_state_that_never_settles_fails_the_limit():
    def task():
        return limits.current_limit(_group("a", "b"), LOADS, 120e-6, PERIOD, TIME_LIMIT)

    generator = task()
    jobs = generator.send(None)
    results = []
    for job in jobs:
        unsettled = [100e-6 * (1 + (0.002 if k % 2 else -0.002)) for k in range(limits.PAIRS)]
        settled = [100e-6] * limits.PAIRS
        results.append([_values(unsettled if job.label.startswith("b") else settled) for _ in job.points])
    with pytest.raises(limits.LimitsError, match="b at .* did not settle"):
        generator.send(results)


@pytest.mark.parametrize("arguments, message", [
    ({"limit": -1e-6}, "current limit"),
    ({"limit": None}, "current limit"),
    ({"time_limit": None}, "time limit"),
    ({"time_limit": -1e-15}, "time limit"),
    ({"period": 0.0}, "period"),
    ({"loads": [10e-15, -1e-15]}, "load"),
    ({"loads": [10e-15, float("nan")]}, "load"),
])
def test_negative_or_missing_inputs_fail(arguments, message):
    values = {"loads": LOADS, "limit": 120e-6, "period": PERIOD, "time_limit": TIME_LIMIT, **arguments}
    with pytest.raises(limits.LimitsError, match=message):
        _simulate(limits.current_limit(_group("a"), values["loads"], values["limit"], values["period"],
                                       values["time_limit"]), _rising)


def test_an_empty_group_fails():
    with pytest.raises(limits.LimitsError, match="no setups"):
        _simulate(limits.current_limit([], LOADS, 120e-6, PERIOD, TIME_LIMIT), _rising)


# deck

def test_one_input_edge_a_period_rising_first():
    setup = _group("a")[0]
    fixed, _ = limits.rms_deck(setup, PERIOD)
    values = [float(value) for value in re.search(r"pwl\(([^)]*)\)", fixed).group(1).split()]
    corners_ = list(zip(values[::2], values[1::2]))
    ramp = setup.thresholds.ramp(tables.FIRST_SLEW)
    assert len(corners_) == 1 + 4 * limits.PAIRS
    for n in range(2 * limits.PAIRS):
        (begin, level_before), (end, level_after) = corners_[1 + 2 * n], corners_[2 + 2 * n]
        assert begin == pytest.approx(limits.START + n * PERIOD)
        assert end - begin == pytest.approx(ramp)
        assert (level_before, level_after) == ((0.0, 1.8) if n % 2 == 0 else (1.8, 0.0))
    assert "vsense_Y Y sense_Y 0" in fixed and "cload_Y sense_Y 0" in fixed


def test_step_follows_the_period_and_the_transition():
    setup = _group("a")[0]
    short = limits.rms_point(setup, 10e-15, 1e-9, 0.3e-9).lines
    long = limits.rms_point(setup, 10e-15, 10e-9, 0.3e-9).lines
    assert f"tran {1e-9 / 50:.10g} " in short and f"tran {0.3e-9 / 6:.10g} " in long
    with pytest.raises(limits.LimitsError, match="expected transition"):
        limits.rms_point(setup, 10e-15, 1e-9, -1e-12)
    with pytest.raises(limits.LimitsError, match="not shorter than the period"):
        limits.rms_deck(setup, 10e-12)


# hand value and binding

def test_hand_value_by_arithmetic():
    # 1.8 V, 100 fF, 10 and 5 kohm, 10 ns: 1.8 * sqrt(1e-13 * 3e-4 / 4e-8) = 49.295 uA
    assert limits.hand_rms(1.8, 100e-15, 10e3, 5e3, 10e-9) == pytest.approx(49.295e-6, rel=1e-4)
    assert limits.hand_rms(1.8, 100e-15, 5e3, 10e3, 10e-9) == limits.hand_rms(1.8, 100e-15, 10e3, 5e3, 10e-9)


@pytest.mark.parametrize("arguments", [
    (-1.8, 100e-15, 10e3, 5e3, 10e-9), (1.8, 0.0, 10e3, 5e3, 10e-9), (1.8, 100e-15, None, 5e3, 10e-9),
    (1.8, 100e-15, 10e3, -5e3, 10e-9), (1.8, 100e-15, 10e3, 5e3, float("nan")),
])
def test_hand_value_refuses_negative_or_missing_inputs(arguments):
    with pytest.raises(limits.LimitsError):
        limits.hand_rms(*arguments)


def test_binding_in_both_orders():
    assert limits.binding(50e-15, 80e-15) == (50e-15, "time")
    assert limits.binding(80e-15, 50e-15) == (50e-15, "current")
    assert limits.binding(50e-15, math.inf) == (50e-15, "time")


@pytest.mark.parametrize("time_limit, current_limit", [
    (-50e-15, 80e-15), (50e-15, -80e-15), (None, 80e-15), (50e-15, None), (float("nan"), 80e-15),
    (50e-15, float("nan")), (0.0, 80e-15), (50e-15, 0.0), (math.inf, 80e-15),
])
def test_binding_refuses_negative_or_missing_inputs(time_limit, current_limit):
    with pytest.raises(limits.LimitsError):
        limits.binding(time_limit, current_limit)
