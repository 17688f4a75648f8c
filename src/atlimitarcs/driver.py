import math
from dataclasses import dataclass

from . import decks, steps, tables
from .crossing import measure_lines
from .pool import Job

ELMORE = 0.69
ETA = 0.9
FIT_POINTS = 6
FIT_SPAN = 20
TOP_SHARE = 0.95
CONVERGENCE = 0.01
EDGES = ("rise", "fall")
PLAYBACK_NAMES = ("delay_1", "settle_1")


class DriverError(Exception):
    pass


@dataclass
class Fit:
    """Rout and Cout of one output edge, with the loads and delays they were fitted to."""
    rout: float
    cout: float
    loads: list
    delays: list

    def delay(self, load):
        return ELMORE * self.rout * (self.cout + load)


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise DriverError(f"{name} {value!r} is not a number")
    if not math.isfinite(number):
        raise DriverError(f"{name} {value!r} is not finite")
    return number


def fit_loads(top, own=0.0):
    """Six loads up to top, geometric in the load outside the output pin from a twentieth of the top's."""
    top = _finite("top load", top)
    own = _finite("pin capacitance", own)
    if own < 0 or top <= own:
        raise DriverError(f"top load {top:.4g} F is not above the output's own {own:.4g} F")
    return [own + load for load in tables.geometric((top - own) / FIT_SPAN, top - own, FIT_POINTS)]


def fit(loads, delays):
    """Least squares of delay = 0.69 Rout (Cout + load)."""
    if loads is None or delays is None:
        raise DriverError(f"fit needs loads and delays, got {loads!r} and {delays!r}")
    loads = [_finite("load", value) for value in loads]
    delays = [_finite("delay", value) for value in delays]
    if len(loads) != len(delays):
        raise DriverError(f"{len(loads)} loads but {len(delays)} delays")
    if len(loads) < 2:
        raise DriverError(f"a fit needs two points or more, got {len(loads)}")

    count = len(loads)
    mean_load = sum(loads) / count
    mean_delay = sum(delays) / count
    spread = sum((load - mean_load) ** 2 for load in loads)
    if spread <= 0:
        raise DriverError(f"all {count} loads are {mean_load:.4g} F")
    slope = sum((load - mean_load) * (delay - mean_delay) for load, delay in zip(loads, delays)) / spread
    intercept = mean_delay - slope * mean_load

    if slope <= 0:
        raise DriverError(f"delay falls or stays level with load: slope {slope:.4g} s/F, "
                          f"Rout {slope / ELMORE:.4g} ohm")
    rout, cout = slope / ELMORE, intercept / slope
    if cout < 0:
        raise DriverError(f"Cout {cout:.4g} F is negative (Rout {rout:.4g} ohm, intercept {intercept:.4g} s)")
    return Fit(rout, cout, loads, delays)


def _combinational(group):
    if not group:
        raise DriverError("no setups to fit")
    outputs = {setup.arc.output for setup in group}
    if len(outputs) != 1:
        raise DriverError(f"{group[0].label}: setups of outputs {', '.join(sorted(outputs))} in one group")
    for setup in group:
        if setup.kind != "combinational":
            raise DriverError(f"{setup.label}: only combinational arcs are fitted, not {setup.kind}")


def _received(jobs, results):
    if results is None or len(results) != len(jobs):
        raise DriverError(f"{len(jobs)} jobs asked, {0 if results is None else len(results)} results received")
    for job, measured in zip(jobs, results):
        if measured is None or len(measured) != len(job.points):
            raise DriverError(f"{job.label}: {len(job.points)} points asked, "
                              f"{0 if measured is None else len(measured)} received")


def _edges(fits, label):
    edges = fits.get(label)
    if not edges:
        raise DriverError(f"{label}: no fit")
    for edge in EDGES:
        if not isinstance(edges.get(edge), Fit):
            raise DriverError(f"{label}: no {edge} fit")
    return edges


def fit_arcs(group, top, rule=None):
    """Rout and Cout of every setup of one output and both its edges, at the first slew and six loads."""
    _combinational(group)
    loads = fit_loads(top, group[0].pin_capacitance)
    jobs = [tables.job(setup, [(tables.FIRST_SLEW, load) for load in loads], rule=rule) for setup in group]
    results = yield jobs
    _received(jobs, results)

    fits = {}
    for setup, measured in zip(group, results):
        points = [tables.assign(setup, values) for values in measured]
        fits[setup.label] = {}
        for edge in EDGES:
            try:
                fits[setup.label][edge] = fit(loads, [point[f"cell_{edge}"] for point in points])
            except DriverError as error:
                raise DriverError(f"{setup.label} {edge}: {error}")
    return fits


def time_limit(rout, cout, period, eta=ETA):
    """The load at which equation (3) gives eta of the period: eta T / (0.69 Rout) - Cout."""
    rout, cout = _finite("Rout", rout), _finite("Cout", cout)
    period, eta = _finite("period", period), _finite("eta", eta)
    if rout <= 0 or cout < 0:
        raise DriverError(f"Rout {rout:.4g} ohm and Cout {cout:.4g} F are no driver")
    if period <= 0 or not 0 < eta <= 1:
        raise DriverError(f"period {period:.4g} s and eta {eta:.4g} set no delay budget")
    limit = eta * period / (ELMORE * rout) - cout
    if limit <= 0:
        raise DriverError(f"no load meets {eta:.3g} of {period:.4g} s: Rout {rout:.4g} ohm and "
                          f"Cout {cout:.4g} F leave {limit:.4g} F")
    return limit


def output_time_limit(fits, period, eta=ETA):
    """The time limit of one output: in each state the edge with the larger Rout, then the least load."""
    if not fits:
        raise DriverError("no fits for a time limit")
    found = None
    for label in fits:
        edges = _edges(fits, label)
        edge = max(EDGES, key=lambda name: edges[name].rout)
        chosen = edges[edge]
        try:
            capacitance = time_limit(chosen.rout, chosen.cout, period, eta)
        except DriverError as error:
            raise DriverError(f"{label} {edge}: {error}")
        if found is None or capacitance < found["capacitance"]:
            found = {"capacitance": capacitance, "state": label, "edge": edge,
                     "rout": chosen.rout, "cout": chosen.cout}
    return found


def converged(previous, current, tolerance=CONVERGENCE):
    """Whether a new top load moved by less than the tolerance from the previous one."""
    previous, current = _finite("previous top", previous), _finite("new top", current)
    if previous <= 0 or current <= 0:
        raise DriverError(f"tops {previous:.4g} F and {current:.4g} F are not both positive")
    return abs(current - previous) < tolerance * previous


def ratio(model, measured):
    """Error over the arc bound, max(5% of the measured delay, 2 ps)."""
    model, measured = _finite("model delay", model), _finite("measured delay", measured)
    return abs(model - measured) / max(tables.BOUND_FRACTION * abs(measured), tables.BOUND_TIME)


def summary(rows):
    """The worst row, the load range the rows cover and their count."""
    if not rows:
        raise DriverError("no points to judge")
    worst = None
    for row in rows:
        value = _finite(f"{row.get('state')} {row.get('edge')} ratio", row.get("ratio"))
        if worst is None or value > worst["ratio"]:
            worst = row
    loads = [row["load"] for row in rows]
    return {**worst, "range": (min(loads), max(loads)), "points": len(rows), "rows": rows}


def held_out_loads(loads):
    """Geometric midpoints of the fit loads, and the load 5% below the top."""
    if len(loads) < 2:
        raise DriverError(f"{len(loads)} fit loads have no midpoints")
    return [math.sqrt(low * high) for low, high in zip(loads, loads[1:])] + [TOP_SHARE * loads[-1]]


def held_out(group, fits, rule=None):
    """Each fit against direct runs at loads it never saw, as the worst error over the arc bound."""
    _combinational(group)
    asked = []
    for setup in group:
        edges = _edges(fits, setup.label)
        if edges["rise"].loads != edges["fall"].loads:
            raise DriverError(f"{setup.label}: rise and fall were fitted over different loads")
        asked.append((setup, held_out_loads(edges["rise"].loads)))
    jobs = [tables.job(setup, [(tables.FIRST_SLEW, load) for load in loads], rule=rule) for setup, loads in asked]
    results = yield jobs
    _received(jobs, results)

    rows = []
    for (setup, loads), measured in zip(asked, results):
        for load, values in zip(loads, measured):
            point = tables.assign(setup, values)
            for edge in EDGES:
                model = fits[setup.label][edge].delay(load)
                actual = point[f"cell_{edge}"]
                rows.append({"state": setup.label, "edge": edge, "load": load, "model": model,
                             "measured": actual, "ratio": ratio(model, actual)})
    return summary(rows)


def playback_point(setup, edge, chosen, load, rule=None):
    """One edge of the driver model: the ramp behind Rout into Cout and the load."""
    rule = rule or steps.rule()
    levels = setup.thresholds
    vdd = levels.vdd
    input_edge = "rise" if setup.edges()[0] == edge else "fall"
    estimate = max(math.log(4) * chosen.rout * (chosen.cout + load), 5e-12)
    ramp, start, _, _ = tables.window(levels.ramp(tables.FIRST_SLEW), estimate)
    stop = start + ramp + 0.1e-9 + 6 * estimate

    # the source follows the output's edge, not the input's, so an inverting arc is played back the right way
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    drive = [0.0, low, start, low, start + ramp, high, 2 * stop, high, 2 * stop + ramp, low]
    input_pin, output_pin = setup.arc.input, setup.arc.output
    lines = [
        *tables.stimulus(input_pin, 0 if input_edge == "rise" else 1, vdd, ramp, start, 2 * stop,
                         {output_pin: load}),
        f"alter @vdrive[pwl] = [ {' '.join(decks.number(value) for value in drive)} ]",
        *rule.lines(ramp, estimate, stop),
        f"meas tran input_1 when v({input_pin})={decks.number(levels.delay_input * vdd)} {input_edge}=1",
        *measure_lines("output_1", f"v({output_pin})", decks.number(levels.delay_output * vdd), f"{edge}=1",
                       rule.crossing == "cubic"),
        "let delay_1 = output_1 - input_1",
        f"meas tran settle_1 find v({output_pin}) at={decks.number(stop - tables.SETTLE_MARGIN)}",
    ]
    lines += [f'echo "{name} = $&{name}"' for name in PLAYBACK_NAMES]
    lines.append("destroy all")
    return tables.measured(lines, PLAYBACK_NAMES, f"{edge}, load {load * 1e15:.4g} fF", rule,
                           tables.refinement((1,), slews=False))


def playback_job(setup, edge, chosen, rule=None):
    vdd = setup.thresholds.vdd
    input_edge = "rise" if setup.edges()[0] == edge else "fall"
    inputs = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    drives = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    label = f"{setup.label} playback {edge}"
    fixed = decks.template("playback.sp").substitute(
        title=label, input=setup.arc.input, output=setup.arc.output,
        v0=decks.number(inputs[0]), v1=decks.number(inputs[1]),
        d0=decks.number(drives[0]), d1=decks.number(drives[1]),
        rout=decks.number(chosen.rout), cout=decks.number(chosen.cout))
    points = [playback_point(setup, edge, chosen, load, rule) for load in chosen.loads]
    return Job(fixed, points, [], label, setup.corner.name)


def playback(group, fits, rule=None):
    """The driver model in ngspice against the cell's delays at the fit loads, as the worst error over
    the bound."""
    _combinational(group)
    asked = []
    for setup in group:
        edges = _edges(fits, setup.label)
        for edge in EDGES:
            asked.append((setup, edge, edges[edge]))
    jobs = [playback_job(setup, edge, chosen, rule) for setup, edge, chosen in asked]
    results = yield jobs
    _received(jobs, results)

    rows = []
    for (setup, edge, chosen), measured in zip(asked, results):
        vdd = setup.thresholds.vdd
        rail = vdd if edge == "rise" else 0.0
        for load, cell_delay, values in zip(chosen.loads, chosen.delays, measured):
            if abs(values["settle_1"] - rail) > tables.SETTLE_TOLERANCE * vdd:
                raise DriverError(f"{setup.label} playback {edge}: output did not settle at load "
                                  f"{load * 1e15:.4g} fF ({values['settle_1']:.4g} V)")
            model = values["delay_1"]
            rows.append({"state": setup.label, "edge": edge, "load": load, "model": model,
                         "measured": cell_delay, "ratio": ratio(model, cell_delay)})
    return summary(rows)
