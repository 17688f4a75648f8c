import math
from dataclasses import dataclass

from . import decks, driver, tables
from .pool import Job, Point
from .tables import FIRST_SLEW

FIT_ROUNDS = 4

# the embedded run's budget: a 0.8 ns clock and J w = 1 mA/um times 0.3 um
DEFAULT_PERIOD = 0.8e-9
DEFAULT_CURRENT_DENSITY = 1e3
DEFAULT_WIRE_WIDTH = 0.3e-6
PAIRS = 10
SETTLE_SHARE = 1e-3
BISECTION_STEPS = 12
BISECTION_SHARE = 1e-3
START = 0.05e-9

# The table step rule stops at 2 ns transitions, short of those near a long period's C_time, so the
# periodic transient takes tmax = min(transition / 6, period / 50) under the tight rules' tolerances.
# Against runs at tmax 0.5 to 1 ps and reltol 1e-5 this moved the settled RMS of ala_inv_1 by at most
# 0.025%, a quarter of the settling share.
TRANSITION_DIVISIONS = 6
PERIOD_DIVISIONS = 50
RELTOL = 1e-3
TRTOL = 0.07
CHGTOL = 1e-17


class LimitsError(Exception):
    pass


@dataclass
class Settled:
    """RMS output current of one setup at one load, from the first pair that agrees with the one before."""
    current: float
    pairs: int
    label: str
    low: float
    high: float
    by_pair: list

    @property
    def periods(self):
        return 2 * self.pairs


@dataclass
class CurrentLimit:
    """load is the largest load measured below the current limit, or inf where time binds."""
    load: float
    state: str
    current: float
    time_binds: bool
    steps: int
    bracket: tuple
    history: list


def _number(name, value):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise LimitsError(f"{name} is missing or not a number: {value!r}")
    return float(value)


def _positive(name, value):
    value = _number(name, value)
    if not math.isfinite(value) or value <= 0:
        raise LimitsError(f"{name} must be positive and finite, not {value!r}")
    return value


def stimulus(vdd, ramp, period):
    """Input values of the pwl source: one edge at the start of every period, rising first."""
    corners = [(0.0, 0.0)]
    level = 0.0
    for n in range(2 * PAIRS):
        at = START + n * period
        following = vdd if n % 2 == 0 else 0.0
        corners += [(at, level), (at + ramp, following)]
        level = following
    return " ".join(f"{decks.number(time)} {decks.number(value)}" for time, value in corners)


def rms_deck(setup, period):
    """Fixed part of the RMS deck: the input's edges for the period and the sensed load."""
    setup.edges()
    period = _positive("period", period)
    corner, arc, subckt = setup.corner, setup.arc, setup.cell.subckt
    ramp = setup.thresholds.ramp(FIRST_SLEW)
    if ramp >= period:
        raise LimitsError(f"{setup.label}: input ramp {ramp:.4g} s is not shorter than the period {period:.4g} s")
    models, includes = decks.models(corner)
    text = decks.template("rms.sp").substitute(
        title=f"{setup.label} rms", models=models, temp=decks.number(corner.temp),
        netlist=decks.netlist(subckt), supplies=decks.supplies(subckt, corner.vdd),
        sides=decks.statics(setup.state, corner.vdd), input=arc.input,
        stimulus=stimulus(corner.vdd, ramp, period), ports=decks.ports(subckt), cell=subckt.name,
        output=arc.output)
    return text, includes + [subckt.path]


def maximum_step(period, transition):
    return min(transition / TRANSITION_DIVISIONS, period / PERIOD_DIVISIONS)


def names():
    return [f"rms_{k}" for k in range(1, PAIRS + 1)] + ["low", "high"]


def rms_point(setup, load, period, estimate=None):
    """RMS of the sensed load current over each pair of periods, and the output's range over the last pair."""
    load = _positive("load", load)
    period = _positive("period", period)
    transition = _positive("expected transition", setup.transition(load) if estimate is None else estimate)
    step = maximum_step(period, transition)
    stop = START + 2 * PAIRS * period
    output = setup.arc.output
    sensed = f"i(vsense_{output})"
    lines = [
        f"alter cload_{output} = {decks.number(setup.external(load))}",
        f"option reltol={decks.number(RELTOL)} trtol={decks.number(TRTOL)} chgtol={decks.number(CHGTOL)}",
        f"tran {decks.number(step)} {decks.number(stop)} 0 {decks.number(step)}",
    ]
    for k in range(1, PAIRS + 1):
        begin, end = START + 2 * (k - 1) * period, START + 2 * k * period
        lines.append(f"meas tran rms_{k} rms {sensed} from={decks.number(begin)} to={decks.number(end)}")
    last = START + 2 * (PAIRS - 1) * period
    lines += [
        f"meas tran low min v({output}) from={decks.number(last)} to={decks.number(stop)}",
        f"meas tran high max v({output}) from={decks.number(last)} to={decks.number(stop)}",
    ]
    lines += [f'echo "{name} = $&{name}"' for name in names()]
    lines.append("destroy all")
    return Point("\n".join(lines), names(), f"rms, load {load * 1e15:.4g} fF, period {period * 1e9:.4g} ns")


def rms_job(setup, loads, period, estimates=None):
    fixed, includes = rms_deck(setup, period)
    estimates = [None] * len(loads) if estimates is None else list(estimates)
    if len(estimates) != len(loads):
        raise LimitsError(f"{setup.label}: {len(estimates)} expected transitions for {len(loads)} loads")
    return Job(fixed, [rms_point(setup, load, period, estimate) for load, estimate in zip(loads, estimates)],
               includes, f"{setup.label} rms", setup.corner.name)


def settle(values, label="", load=None):
    """The first pair whose RMS current lies within SETTLE_SHARE of the pair before it."""
    where = label if load is None else f"{label} at {load * 1e15:.4g} fF"
    try:
        by_pair = [_positive(f"RMS current of pair {k}", values[f"rms_{k}"]) for k in range(1, PAIRS + 1)]
        low, high = _number("lowest output", values["low"]), _number("highest output", values["high"])
    except KeyError as error:
        raise LimitsError(f"{where}: RMS result {error} is missing")
    except TypeError:
        raise LimitsError(f"{where}: RMS results are not a mapping of names to values: {values!r}")
    except LimitsError as error:
        raise LimitsError(f"{where}: {error}")
    for k in range(1, PAIRS):
        before, current = by_pair[k - 1], by_pair[k]
        if abs(current - before) <= SETTLE_SHARE * before:
            return Settled(current, k + 1, label, low, high, by_pair)
    changes = ", ".join(f"{(b - a) / a * 100:+.3g}%" for a, b in zip(by_pair, by_pair[1:]))
    raise LimitsError(f"{where}: RMS current did not settle within {PAIRS} pairs of periods "
                      f"(changes from pair to pair {changes})")


def measure(group, loads, period, estimates=None):
    """Settled RMS current of every setup at every load: {label: [Settled, one per load]}."""
    loads = list(loads)
    results = yield [rms_job(setup, loads, period, estimates) for setup in group]
    return {setup.label: [settle(values, setup.label, load) for load, values in zip(loads, measured)]
            for setup, measured in zip(group, results)}


def largest(settled):
    """The state with the largest RMS current at one load."""
    settled = list(settled)
    if not settled:
        raise LimitsError("no RMS result to choose from")
    return max(settled, key=lambda result: result.current)


def rms_at(group, load, period):
    """Largest settled RMS current over the setups of one output at one load, as a Settled."""
    measured = yield from measure(group, [load], period)
    return largest(results[0] for results in measured.values())


def current_limit(group, loads, limit, period, time_limit):
    """Load at which the largest RMS output current over the setups of one output reaches limit.

    The scan runs over the loads below time_limit and time_limit itself, and the bisection stays inside
    the first interval whose upper end reaches limit, because the settled current can fall again at
    loads whose output no longer swings fully.
    """
    group = list(group)
    if not group:
        raise LimitsError("no setups for the current limit")
    limit = _positive("current limit", limit)
    time_limit = _positive("time limit", time_limit)
    period = _positive("period", period)
    scan = sorted({_positive("load", load) for load in loads} - {time_limit})
    scan = [load for load in scan if load < time_limit] + [time_limit]

    # scan
    measured = yield from measure(group, scan, period)
    history = []
    for n, load in enumerate(scan):
        worst = largest(results[n] for results in measured.values())
        history.append({"phase": "scan", "load": load, "current": worst.current, "state": worst.label,
                        "pairs": worst.pairs})
    crossing = next((n for n, entry in enumerate(history) if entry["current"] >= limit), None)
    if crossing is None:
        top = history[-1]
        return CurrentLimit(math.inf, top["state"], top["current"], True, 0, (time_limit, math.inf), history)
    if crossing == 0:
        raise LimitsError(f"{group[0].label}: RMS current {history[0]['current']:.4g} A at the smallest load "
                          f"{scan[0] * 1e15:.4g} fF already reaches {limit:.4g} A")

    # bisection
    below, above = history[crossing - 1], history[crossing]
    count = 0
    while count < BISECTION_STEPS and above["load"] - below["load"] > BISECTION_SHARE * above["load"]:
        middle = (below["load"] + above["load"]) / 2
        worst = yield from rms_at(group, middle, period)
        entry = {"phase": "bisection", "load": middle, "current": worst.current, "state": worst.label,
                 "pairs": worst.pairs}
        history.append(entry)
        count += 1
        if worst.current >= limit:
            above = entry
        else:
            below = entry
    return CurrentLimit(below["load"], below["state"], below["current"], False, count,
                        (below["load"], above["load"]), history)


def hand_rms(vdd, load, rout_rise, rout_fall, period):
    """RMS current of an RC that settles within each period, one edge a period: each edge puts
    C VDD^2 / (2 Rout) of i^2 dt through the load."""
    vdd = _positive("vdd", vdd)
    load = _positive("load", load)
    rout_rise = _positive("rise Rout", rout_rise)
    rout_fall = _positive("fall Rout", rout_fall)
    period = _positive("period", period)
    return vdd * math.sqrt(load * (1 / rout_rise + 1 / rout_fall) / (4 * period))


def binding(time_limit, current_limit):
    """max_capacitance and the name of the limit that sets it; a current limit of inf means time binds."""
    time_limit = _positive("time limit", time_limit)
    current_limit = _number("current limit", current_limit)
    if current_limit <= 0:
        raise LimitsError(f"current limit must be positive, not {current_limit!r}")
    if current_limit < time_limit:
        return current_limit, "current"
    return time_limit, "time"


@dataclass
class Budget:
    """The tool's inputs for max_capacitance: the clock period and the RMS current J w."""
    period: float
    current_density: float
    wire_width: float

    @property
    def current(self):
        return self.current_density * self.wire_width


def confirm_time(group, budget, load):
    """Direct runs at max_capacitance in every state: the worst delay over eta T, in percent above it."""
    results = yield [tables.job(setup, [(tables.FIRST_SLEW, load)]) for setup in group]
    budget_delay = driver.ETA * budget.period
    worst = None
    transition = 0.0
    for setup, measured in zip(group, results):
        values = tables.assign(setup, measured[0])
        transition = max(transition, values["rise_transition"], values["fall_transition"])
        for edge in driver.EDGES:
            excess = (values[f"cell_{edge}"] / budget_delay - 1) * 100
            if worst is None or excess > worst["excess"]:
                worst = {"excess": excess, "state": setup.label, "edge": edge, "delay": values[f"cell_{edge}"]}
    return worst, transition


def output_limits(group, top, budget):
    """Fit, time limit and current limit of one output, repeated until max_capacitance moves by less than
    1% (four rounds at most), then the checks at loads the fit never saw, the playback and the direct
    runs at max_capacitance."""
    group = [setup for setup in group if setup.kind == "combinational"]
    if not group:
        raise LimitsError("no combinational arc drives the output, so no driver can be fitted")
    rounds = []
    for number in range(1, FIT_ROUNDS + 1):
        fits = yield from driver.fit_arcs(group, top)
        timing = driver.output_time_limit(fits, budget.period)
        time_load = timing["capacitance"]
        scan = [load for load in tables.first_loads(time_load, group[0].pin_capacitance) if load < time_load]
        current = yield from current_limit(group, scan, budget.current, budget.period, time_load)
        maximum, binds = binding(time_load, current.load)
        rounds.append({"top": top, "time": time_load, "current": current.load, "max_capacitance": maximum,
                       "binding": binds})
        done = driver.converged(top, maximum)
        top = maximum
        if done:
            break
    else:
        moves = ", ".join(f"{entry['max_capacitance'] * 1e15:.4g}" for entry in rounds)
        raise LimitsError(f"{group[0].label}: max_capacitance still moved by more than "
                          f"{driver.CONVERGENCE:.0%} after {FIT_ROUNDS} rounds ({moves} fF)")

    unseen = yield from driver.held_out(group, fits)
    played = yield from driver.playback(group, fits)
    if binds == "time":
        confirmed, transition = yield from confirm_time(group, budget, maximum)
    else:
        settled = yield from rms_at(group, maximum, budget.period)
        confirmed = {"excess": (settled.current / budget.current - 1) * 100, "state": settled.label,
                     "current": settled.current}
        _, transition = yield from confirm_time(group, budget, maximum)
    return {"fits": {label: {edge: {"rout": fit.rout, "cout": fit.cout} for edge, fit in edges.items()}
                     for label, edges in fits.items()},
            "time": timing, "current": {"load": current.load, "state": current.state,
                                        "current": current.current, "time_binds": current.time_binds,
                                        "steps": current.steps},
            "max_capacitance": maximum, "binding": binds, "rounds": rounds,
            "unseen": {key: unseen[key] for key in ("ratio", "state", "edge", "load", "range", "points")},
            "playback": {key: played[key] for key in ("ratio", "state", "edge", "load", "range", "points")},
            "confirmed": confirmed, "transition": transition}
