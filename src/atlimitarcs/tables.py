import itertools
import math
from dataclasses import dataclass

from . import decks, steps
from .crossing import Refinement, measure_lines
from .interpolate import bilinear
from .pool import Job, Point
from .recognise import vector_index

FIRST_SLEW = 0.01e-9
FIRST_LOAD = 0.5e-15
GEOMETRIC_POINTS = 6
ROUNDS = 4
MAX_POINTS = 25
BOUND_FRACTION = 0.05
BOUND_TIME = 2e-12
SEARCH_STEPS = 8
SEARCH_TOLERANCE = 0.002
PROBE_GUESSES = (0.1e-9, 1.0e-9)
SETTLE_TOLERANCE = 0.01
# a level that must have settled is read this long before the transient's end, whatever the step rule
SETTLE_MARGIN = 1e-12
CAPACITANCE_SLEW = 0.1e-9
CAPACITANCE_LOAD = 5e-15
# transition and delay that size the window of a charge measurement when no load search has run
CAPACITANCE_ESTIMATE = (0.1e-9, 0.0)
CHARGE_RULE = "fine_3_200"
JUDGING_CAP = 0.9
NAMES = ("delay_1", "slew_1", "delay_2", "slew_2", "settle_1", "settle_2")
TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ARC_KINDS = ("combinational", "three_state_enable", "three_state_disable")
DISABLE_SHARE = 0.1
MIN_DRIVE_CURRENT = 1e-6
PULL_CAPACITANCE = 10e-15
PULL_RESISTANCE = 1e3
PULL_CONSTANTS = 10
HOLD_TIME = 2e-9
HISTORY_START = 0.05e-9
HISTORY_EDGE = 20e-12
DISABLE_WAIT = 0.05e-9
RELEASE_WAIT = 0.5e-9
# the disable pull is DISABLE_PULL VDD over the current that the stage drives into the output held at VDD/2
DISABLE_PULL = 3.0
# the pulled output must stand within this share of VDD of its driven rail before the disable edge
STANDING_SHARE = 0.2
HOLD_CLOSED = 1e-3
OPEN = 1e12
# shortest time after a disable edge that its transient runs on
DISABLE_WINDOW = 1.5e-9
# a charge definition's edge must deliver at least its driving current's charge over this time after the
# input's 50% crossing, because a shorter course has no half that the step can resolve
MIN_CHARGE_TIME = 1e-12

# Liberty times Z to 1 and 0 to Z as rise, Z to 0 and 1 to Z as fall
TRISTATE_EDGE = {("three_state_enable", "1"): "rise", ("three_state_enable", "0"): "fall",
                 ("three_state_disable", "0"): "rise", ("three_state_disable", "1"): "fall"}


class TablesError(Exception):
    pass


@dataclass
class Thresholds:
    vdd: float
    delay_input: float
    delay_output: float
    slew_lower: float
    slew_upper: float
    derate: float

    @classmethod
    def from_header(cls, header, vdd):
        def fraction(name):
            return float(header[name]) / 100.0

        for name in ("input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold"):
            if fraction(f"{name}_pct_rise") != fraction(f"{name}_pct_fall"):
                raise TablesError(f"the kit header's {name} differs between rise and fall")
        return cls(vdd, fraction("input_threshold_pct_rise"), fraction("output_threshold_pct_rise"),
                   fraction("slew_lower_threshold_pct_rise"), fraction("slew_upper_threshold_pct_rise"),
                   float(header["slew_derate_from_library"]))

    def ramp(self, slew):
        """Rail-to-rail length of the straight input edge for a library slew value."""
        return slew * self.derate / (self.slew_upper - self.slew_lower)


@dataclass
class Setup:
    """One arc in one side state, with the fixed part of its deck."""
    cell: object
    arc: object
    state: dict
    levels: tuple
    corner: object
    thresholds: Thresholds
    fixed: str
    includes: list
    label: str
    estimate: tuple = (0.1e-9, 0.0)
    delay_estimate: tuple = (0.0, 0.0)
    pin_capacitance: float = 0.0

    @property
    def kind(self):
        return self.arc.kind

    def edges(self):
        """Output edge after the input rises, and after it falls."""
        low, high = self.levels
        if self.kind != "combinational" or {low, high} != {"0", "1"}:
            raise TablesError(f"{self.label}: levels {low}{high} are not a combinational arc")
        after_rise = "rise" if high == "1" else "fall"
        after_fall = "fall" if after_rise == "rise" else "rise"
        return after_rise, after_fall

    def driven(self):
        """The level that the output drives while enabled in this state."""
        low, high = self.levels
        if self.kind == "combinational" or sorted((low, high)) not in (["0", "Z"], ["1", "Z"]):
            raise TablesError(f"{self.label}: levels {low}{high} are not a three-state arc")
        return high if low == "Z" else low

    def start(self):
        """The input's level before its measured edge: 0, or the level that leaves the output as it must start."""
        if self.kind == "combinational":
            return 0
        disabling = 0 if self.levels[0] == "Z" else 1
        return disabling if self.kind == "three_state_enable" else 1 - disabling

    def names(self):
        """The tables that one point of this arc and state fills."""
        if self.kind == "combinational":
            return TABLE_NAMES
        edge = TRISTATE_EDGE[(self.kind, self.driven())]
        return (f"cell_{edge}", f"{edge}_transition")

    def external(self, load):
        """The capacitor placed at the output for a load of the index, which is the whole net: OpenSTA adds
        the output pin's own capacitance to the net, and the cell's transistors already hold its charge."""
        external = load - self.pin_capacitance
        if external < 0:
            raise TablesError(f"{self.label}: load {load * 1e15:.4g} fF is below the output's own "
                              f"{self.pin_capacitance * 1e15:.4g} fF")
        return external

    def transition(self, load):
        intercept, slope = self.estimate
        return max(intercept + slope * load, 5e-12)

    def delay(self, load):
        intercept, slope = self.delay_estimate
        return max(intercept + slope * load, 0.0)


def fixed_deck(cell, input_pin, state, corner, loads, title, start=0, extra=()):
    models, includes = decks.models(corner)
    vdd = corner.vdd
    load_lines = [f"cload_{pin} {pin} 0 'load'" for pin in loads] + list(extra)
    levels = (0.0, vdd) if start == 0 else (vdd, 0.0)
    text = decks.template("arc.sp").substitute(
        title=title, models=models, temp=decks.number(corner.temp),
        netlist=decks.netlist(cell.subckt), supplies=decks.supplies(cell.subckt, vdd),
        sides=decks.statics(state, vdd), input=input_pin, v0=decks.number(levels[0]),
        v1=decks.number(levels[1]), ports=decks.ports(cell.subckt), cell=cell.subckt.name,
        loads="\n".join(load_lines))
    return text, includes + [cell.subckt.path]


def corner_label(corner):
    """A corner's name in a label and a deck's title, with the model set where that is not the combined one."""
    return corner.name if corner.models == "combined" else f"{corner.name} {corner.models}"


def setups(cell, corner, thresholds):
    result = []
    for arc in cell.arcs:
        if arc.kind not in ARC_KINDS:
            raise TablesError(f"{cell.name}: {arc.kind} arcs are not characterised")
        for state, levels in zip(arc.states, arc.levels):
            label = f"{cell.name} {corner_label(corner)} {arc.input}->{arc.output}"
            if arc.kind != "combinational":
                label += f" {arc.kind.replace('three_state_', '')}"
            condition = " ".join(f"{pin}={value}" for pin, value in state.items())
            if condition:
                label += f" [{condition}]"
            setup = Setup(cell, arc, state, tuple(levels), corner, thresholds, "", [], label)
            loads, extra = [arc.output], []
            if arc.kind == "three_state_enable":
                # a switch pulls the disabled output to the rail opposite to the one it is enabled to
                opposite = 0.0 if setup.driven() == "1" else corner.vdd
                out = arc.output
                extra = [f"s_pull_{out} {out} pull_rail_{out} pull_control_{out} 0 pull_switch",
                         f"v_pull_rail_{out} pull_rail_{out} 0 {decks.number(opposite)}",
                         f"v_pull_control_{out} pull_control_{out} 0 0",
                         f".model pull_switch sw vt=0.5 vh=0 ron={decks.number(PULL_RESISTANCE)} roff=1e12"]
            elif arc.kind == "three_state_disable":
                # the output is held at VDD/2 through rhold for the op that sizes the pull, then pulled
                # towards the opposite rail through rpull; each point sets both
                opposite = 0.0 if setup.driven() == "1" else corner.vdd
                out = arc.output
                extra = [f"rhold_{out} {out} hold_{out} {decks.number(OPEN)}",
                         f"vhold_{out} hold_{out} 0 {decks.number(corner.vdd / 2)}",
                         f"rpull_{out} {out} pull_rail_{out} {decks.number(OPEN)}",
                         f"v_pull_rail_{out} pull_rail_{out} 0 {decks.number(opposite)}"]
            setup.fixed, setup.includes = fixed_deck(cell, arc.input, state, corner, loads, label,
                                                     setup.start(), extra)
            result.append(setup)
    return result


def settling(estimate, delay=0.0):
    """Time allowed after an input edge for the output to finish its own: a cell of several stages takes its
    delay on top of its output transition."""
    return 0.1e-9 + 6 * estimate + 2 * delay


def window(ramp, estimate, delay=0.0):
    settle = settling(estimate, delay)
    start = 0.05e-9
    second = start + ramp + settle
    stop = second + ramp + settle
    return ramp, start, second, stop


def stimulus(pin, start_level, vdd, ramp, first, second, loads):
    """The input edges and the loads of one point, set on the parsed circuit.

    alter changes the elements in place, where alterparam would need a reset that parses the whole
    deck and its models again for every point.
    """
    low, high = (0.0, vdd) if start_level == 0 else (vdd, 0.0)
    corners = [0.0, low, first, low, first + ramp, high, second, high, second + ramp, low]
    lines = [f"alter cload_{output} = {decks.number(load)}" for output, load in loads.items()]
    lines.append(f"alter @vin_{pin}[pwl] = [ {' '.join(decks.number(value) for value in corners)} ]")
    return lines


def crossings(number, input_pin, output_pin, input_edge, output_edge, window, levels, cubic=False):
    """Delay and slew of one output edge from the last crossing of each level inside the edge's own window,
    so that a glitch before the final edge, or the other edge, is never taken for it."""
    vdd = levels.vdd
    start, end = (decks.number(value) for value in window)
    first, last = ((levels.slew_lower, levels.slew_upper) if output_edge == "rise"
                   else (levels.slew_upper, levels.slew_lower))
    lines = [
        f"meas tran input_{number} when v({input_pin})={decks.number(levels.delay_input * vdd)} "
        f"{input_edge}=1 from={start} to={end}",
    ]
    for name, fraction in (("output", levels.delay_output), ("first", first), ("last", last)):
        lines += measure_lines(f"{name}_{number}", f"v({output_pin})", decks.number(fraction * vdd),
                               f"{output_edge}=last from={start} to={end}", cubic)
    lines += [
        f"let delay_{number} = output_{number} - input_{number}",
        f"let slew_{number} = last_{number} - first_{number}",
    ]
    return lines


def refinement(numbers, slews=True):
    """The cubic's correction of the delays, and of the slews unless told not to, of the numbered edges."""
    terms = []
    for number in numbers:
        terms.append((f"delay_{number}", ((f"output_{number}", 1),)))
        if slews:
            terms.append((f"slew_{number}", ((f"last_{number}", 1), (f"first_{number}", -1))))
    return Refinement(tuple(terms))


def measured(lines, names, where, rule, refine):
    """The point of a transient whose edges were measured by crossings under the rule."""
    if rule.crossing != "cubic":
        return Point("\n".join(lines), list(names), where)
    return Point("\n".join(lines), list(names) + refine.names(), where, refine)


def point(setup, slew, load, estimate=None, rule=None):
    if setup.kind == "three_state_enable":
        return enable_point(setup, slew, load, estimate, rule)
    if setup.kind == "three_state_disable":
        return disable_point(setup, slew, estimate, rule)
    estimate = setup.transition(load) if estimate is None else estimate
    rule = rule or steps.rule()
    levels = setup.thresholds
    ramp, start, second, stop = window(levels.ramp(slew), estimate, setup.delay(load))
    vdd = levels.vdd
    first_edge, second_edge = setup.edges()
    input_pin, output_pin = setup.arc.input, setup.arc.output
    lines = [
        *stimulus(input_pin, 0, vdd, ramp, start, second, {output_pin: setup.external(load)}),
        *rule.lines(ramp, estimate, stop),
    ]
    windows = ((0.0, second), (second, stop))
    for number, (input_edge, output_edge, at) in enumerate(
            (("rise", first_edge, second), ("fall", second_edge, stop - SETTLE_MARGIN)), start=1):
        lines += crossings(number, input_pin, output_pin, input_edge, output_edge, windows[number - 1], levels,
                           rule.crossing == "cubic")
        lines.append(f"meas tran settle_{number} find v({output_pin}) at={decks.number(at)}")
    lines += [f'echo "{name} = $&{name}"' for name in NAMES]
    lines.append("destroy all")
    return measured(lines, NAMES, f"slew {slew * 1e9:.4g} ns, load {load * 1e15:.4g} fF", rule,
                    refinement((1, 2)))


def _where(slew, load=None):
    return f"slew {slew * 1e9:.4g} ns" + (f", load {load * 1e15:.4g} fF" if load is not None else "")


def _single_edge(setup, slew, estimate, after, loads):
    """Stimulus of a point whose input makes one edge, away from its start level, and runs on for after."""
    ramp, start, _, _ = window(setup.thresholds.ramp(slew), estimate)
    stop = start + ramp + after
    lines = stimulus(setup.arc.input, setup.start(), setup.thresholds.vdd, ramp, start, 2 * stop, loads)
    edge = "fall" if setup.start() else "rise"
    return lines, ramp, start, stop, edge


def enable_point(setup, slew, load, estimate=None, rule=None):
    """Enable edge: the input leaves its disabling level and the output leaves the opposite rail.

    The output first drives its level, is disabled, is held at the opposite rail through a 1 kohm switch
    for 2 ns, as another driver on its net would hold it for a cycle, and is released 0.5 ns before the
    measured edge. The inner node between the stage's two devices follows the output through the data
    device while it is held, so the edge depends on that history, and an initial condition on the
    output alone leaves the inner node at its long-held level instead.
    """
    estimate = setup.transition(load) if estimate is None else estimate
    rule = rule or steps.rule()
    levels, vdd = setup.thresholds, setup.thresholds.vdd
    ramp = levels.ramp(slew)
    disabled = HISTORY_START + HISTORY_EDGE
    pull_on = disabled + DISABLE_WAIT
    held = max(HOLD_TIME, PULL_CONSTANTS * PULL_RESISTANCE * (load + PULL_CAPACITANCE))
    pull_off = pull_on + HISTORY_EDGE + held
    edge = pull_off + HISTORY_EDGE + RELEASE_WAIT
    stop = edge + ramp + settling(estimate, setup.delay(load))

    enabling = vdd if setup.start() == 0 else 0.0
    disabling = vdd - enabling
    stimulus_points = [0.0, enabling, HISTORY_START, enabling, disabled, disabling,
                       edge, disabling, edge + ramp, enabling]
    control = [0.0, 0.0, pull_on, 0.0, pull_on + HISTORY_EDGE, 1.0, pull_off, 1.0,
               pull_off + HISTORY_EDGE, 0.0]
    input_pin, output_pin = setup.arc.input, setup.arc.output
    lines = [
        f"alter cload_{output_pin} = {decks.number(setup.external(load))}",
        f"alter @vin_{input_pin}[pwl] = [ {' '.join(decks.number(value) for value in stimulus_points)} ]",
        f"alter @v_pull_control_{output_pin}[pwl] = [ {' '.join(decks.number(value) for value in control)} ]",
        *rule.lines(ramp, estimate, stop),
        f"meas tran released find v({output_pin}) at={decks.number(edge)}",
    ]
    input_edge = "fall" if setup.start() else "rise"
    output_edge = "rise" if setup.driven() == "1" else "fall"
    lines += crossings(1, input_pin, output_pin, input_edge, output_edge, (edge, stop), levels,
                       rule.crossing == "cubic")
    lines.append(f"meas tran settle_1 find v({output_pin}) at={decks.number(stop - SETTLE_MARGIN)}")
    names = ["delay_1", "slew_1", "settle_1", "released"]
    lines += [f'echo "{name} = $&{name}"' for name in names]
    lines.append("destroy all")
    return measured(lines, names, _where(slew, load), rule, refinement((1,)))


def disable_point(setup, slew, estimate=None, rule=None, window=DISABLE_WINDOW):
    """Disable edge into an output pulled towards the opposite rail: the delay runs from the input's 50%
    crossing to the output departing by DISABLE_SHARE of VDD from its level before the edge, and the
    transition between its departures by the slew thresholds' shares of that.

    The output carries FIRST_LOAD outside its pin, so the point has no load of its own and one transient
    serves a row. An op with the input at its start level and the output held at VDD/2 through rhold reads
    the current I that the enabled stage drives, and rpull is set to DISABLE_PULL VDD / I before the
    transient, so the pull scales with the stage. A departure before the input's 50% crossing gives a
    negative delay, which is kept. The transient runs on after the input edge for window, or for the
    output's settling time where that is longer.
    """
    estimate = setup.transition(FIRST_LOAD) if estimate is None else estimate
    rule = rule or steps.rule()
    levels, vdd, out = setup.thresholds, setup.thresholds.vdd, setup.arc.output
    after = max(window, settling(estimate, setup.delay(FIRST_LOAD)))
    lines, ramp, start, stop, input_edge = _single_edge(setup, slew, estimate, after, {out: FIRST_LOAD})
    *options, tran = rule.lines(ramp, estimate, stop)
    lines += [
        *options,
        f"alter rpull_{out} = {decks.number(OPEN)}",
        f"alter rhold_{out} = {decks.number(HOLD_CLOSED)}",
        "op",
        f"let current_before = i(vhold_{out})",
        f"let pull_resistance = {decks.number(DISABLE_PULL * vdd)} / abs(current_before)",
        'echo "current_before = $&current_before"',
        'echo "pull_resistance = $&pull_resistance"',
        f"alter rhold_{out} = {decks.number(OPEN)}",
        f"alter rpull_{out} = $&pull_resistance",
        tran,
        f"meas tran input_1 when v({setup.arc.input})={decks.number(levels.delay_input * vdd)} {input_edge}=1",
        f"meas tran level_before find v({out}) at={decks.number(start)}",
        f"meas tran level_after find v({out}) at={decks.number(stop - SETTLE_MARGIN)}",
    ]
    high = setup.driven() == "1"
    output_edge = "fall" if high else "rise"
    for name, fraction in (("output_1", 1.0), ("first_1", levels.slew_lower), ("last_1", levels.slew_upper)):
        departure = fraction * DISABLE_SHARE * vdd
        lines.append(f"let {name}_departed = level_before {'-' if high else '+'} {decks.number(departure)}")
        lines += measure_lines(name, f"v({out})", f"{name}_departed", f"{output_edge}=1 from={decks.number(start)}",
                               rule.crossing == "cubic", variable=True)
    lines += ["let delay_1 = output_1 - input_1", "let slew_1 = last_1 - first_1"]
    echoed = ["delay_1", "slew_1", "level_before", "level_after"]
    lines += [f'echo "{name} = $&{name}"' for name in echoed]
    lines.append("destroy all")
    return measured(lines, echoed + ["current_before", "pull_resistance"], _where(slew), rule, refinement((1,)))


def assign(setup, values):
    """Sort one point's measurements into the tables of its arc and state."""
    if setup.kind == "three_state_enable":
        return _assign_enable(setup, values)
    if setup.kind == "three_state_disable":
        return _assign_disable(setup, values)
    vdd = setup.thresholds.vdd
    first_edge, second_edge = setup.edges()
    for number, edge in ((1, first_edge), (2, second_edge)):
        rail = vdd if edge == "rise" else 0.0
        if abs(values[f"settle_{number}"] - rail) > SETTLE_TOLERANCE * vdd:
            raise TablesError(f"{setup.label}: output did not settle after edge {number} "
                              f"({values[f'settle_{number}']:.4g} V)")
    # Liberty's derate takes a library slew to the time between the thresholds, so a measured time is divided
    derate = setup.thresholds.derate
    return {
        f"cell_{first_edge}": values["delay_1"],
        f"{first_edge}_transition": values["slew_1"] / derate,
        f"cell_{second_edge}": values["delay_2"],
        f"{second_edge}_transition": values["slew_2"] / derate,
    }


def _assign_enable(setup, values):
    vdd = setup.thresholds.vdd
    rail = vdd if setup.driven() == "1" else 0.0
    if abs(values["released"] - (vdd - rail)) > SETTLE_TOLERANCE * vdd:
        raise TablesError(f"{setup.label}: the pulled output stands at {values['released']:.4g} V before the "
                          f"enable edge, not at the opposite rail")
    if abs(values["settle_1"] - rail) > SETTLE_TOLERANCE * vdd:
        raise TablesError(f"{setup.label}: output did not settle after the enable edge ({values['settle_1']:.4g} V)")
    delay, transition = setup.names()
    return {delay: values["delay_1"], transition: values["slew_1"] / setup.thresholds.derate}


def _assign_disable(setup, values):
    vdd = setup.thresholds.vdd
    high = setup.driven() == "1"

    # a stage driving high pushes current into the held output, which the source sinks
    current = values["current_before"]
    if (current if high else -current) < MIN_DRIVE_CURRENT:
        raise TablesError(f"{setup.label}: the enabled output drives {current:.4g} A into the output held at "
                          f"VDD/2, not a current of the driven level's sign above {MIN_DRIVE_CURRENT:.0e} A")
    rail = vdd if high else 0.0
    standing = values["level_before"]
    if abs(standing - rail) > STANDING_SHARE * vdd:
        raise TablesError(f"{setup.label}: the pulled output stands at {standing:.4g} V before the disable "
                          f"edge, more than {STANDING_SHARE:.0%} of VDD from its driven rail")
    departed = (standing - values["level_after"]) * (1.0 if high else -1.0)
    if departed <= DISABLE_SHARE * vdd:
        raise TablesError(f"{setup.label}: the pulled output has departed by {departed:.4g} V at the end of "
                          f"the transient, not past {DISABLE_SHARE:.0%} of VDD, so the stage did not let go "
                          f"within the window")
    delay, transition = setup.names()
    return {delay: values["delay_1"], transition: values["slew_1"] / setup.thresholds.derate}


def charge_point(setup, slew, estimate=None, rule=None, window=DISABLE_WINDOW):
    """The other definition of a disable edge, for comparison: the charge that the stage delivers into an
    output held at VDD/2 by the source vhold, counted from the input's 50% crossing, reaches half of its
    total at the delay and runs from 20% to 80% of it over the transition. The total is read at the end
    of the transient, which runs on for window after the input edge, or for the settling time if longer.

    The charge is an integral over the time points, which a cubic crossing does not help, so the point runs
    under the straight-line CHARGE_RULE.
    """
    estimate = setup.transition(FIRST_LOAD) if estimate is None else estimate
    rule = rule or steps.rule(CHARGE_RULE)
    if rule.crossing != "linear":
        raise TablesError(f"{setup.label}: a charge point reads its charge on the straight line, "
                          f"not under the {rule.crossing} rule {rule.name}")
    after = max(window, settling(estimate, setup.delay(FIRST_LOAD)))
    lines, ramp, start, stop, input_edge = _single_edge(setup, slew, estimate, after, {})
    levels, vdd = setup.thresholds, setup.thresholds.vdd
    source = f"i(vhold_{setup.arc.output})"
    lines += [
        *rule.lines(ramp, estimate, stop),
        f"meas tran current_before find {source} at={decks.number(start)}",
        f"meas tran current_after find {source} at={decks.number(stop - SETTLE_MARGIN)}",
        f"meas tran input_1 when v({setup.arc.input})={decks.number(levels.delay_input * vdd)} {input_edge}=1",
        f"let charge = integ({source})",
        "meas tran charge_start find charge at=$&input_1",
        "let delivered = charge - charge_start",
        "let charge_total = delivered[length(delivered) - 1]",
    ]
    for level, fraction in (("charge_delay", levels.delay_output), ("charge_lower", levels.slew_lower),
                            ("charge_upper", levels.slew_upper)):
        lines.append(f"let {level} = charge_total * {decks.number(fraction)}")
    for name, level in (("output_1", "charge_delay"), ("first_1", "charge_lower"), ("last_1", "charge_upper")):
        lines += measure_lines(name, "delivered", level, f"cross=last from={decks.number(start)}", False,
                               variable=True)
    lines += ["let delay_1 = output_1 - input_1", "let slew_1 = last_1 - first_1"]
    names = ["delay_1", "slew_1", "current_before", "current_after", "charge_total"]
    lines += [f'echo "{name} = $&{name}"' for name in names]
    lines.append("destroy all")
    return Point("\n".join(lines), names, _where(slew))


def disable_by_charge(setup, slew, estimate=None, rule=None, window=DISABLE_WINDOW):
    """The job of one charge point, in a deck whose output a source holds at VDD/2."""
    out = setup.arc.output
    extra = [f"vhold_{out} {out} 0 {decks.number(setup.corner.vdd / 2)}"]
    fixed, includes = fixed_deck(setup.cell, setup.arc.input, setup.state, setup.corner, [], setup.label + " held",
                                 setup.start(), extra)
    return Job(fixed, [charge_point(setup, slew, estimate, rule, window)], includes, setup.label + " held",
               setup.corner.name)


def assign_charge(setup, values):
    """Delay and transition of a charge point, by table name, after the checks of its currents and charge."""
    before, after, total = values["current_before"], values["current_after"], values["charge_total"]
    expected = 1.0 if setup.driven() == "1" else -1.0
    if before * expected < MIN_DRIVE_CURRENT:
        raise TablesError(f"{setup.label}: the enabled output drives {before:.4g} A into the held output, "
                          f"not a current of the driven level's sign above {MIN_DRIVE_CURRENT:.0e} A")
    if abs(after) > DISABLE_SHARE * abs(before):
        raise TablesError(f"{setup.label}: the output stage still drives {after:.4g} A after the disable edge")
    least = MIN_CHARGE_TIME * abs(before)
    if total * expected < least:
        raise TablesError(f"{setup.label}: the stage delivers {total:.4g} C into the held output after the "
                          f"disable edge, not a charge of the driven level's sign above {least:.4g} C")
    delay, transition = setup.names()
    return {delay: values["delay_1"], transition: values["slew_1"] / setup.thresholds.derate}


def job(setup, keys, estimate=None, rule=None):
    return Job(setup.fixed, [point(setup, slew, load, estimate, rule) for slew, load in keys],
               setup.includes, setup.label, setup.corner.name)


def geometric(low, high, count):
    ratio = (high / low) ** (1.0 / (count - 1))
    values = [low * ratio ** k for k in range(count)]
    values[-1] = high
    return values


def halve(values, intervals):
    """Insert the geometric midpoint into each interval whose number is given."""
    result = []
    for k, value in enumerate(values):
        result.append(value)
        if k in intervals and k + 1 < len(values):
            result.append(math.sqrt(value * values[k + 1]))
    return result


def first_slews(high):
    values = geometric(FIRST_SLEW, high, GEOMETRIC_POINTS)
    return halve(values, {GEOMETRIC_POINTS - 3, GEOMETRIC_POINTS - 2})


def first_loads(high, own=0.0):
    """Loads of the first index up to high: from 0.5 fF above the output's own capacitance, geometric in the
    load outside the pin, as the kit's index of a three-state output is."""
    if high - own <= FIRST_LOAD:
        raise TablesError(f"top load {high * 1e15:.4g} fF is not above the output's own {own * 1e15:.4g} fF "
                          f"by more than {FIRST_LOAD * 1e15:.2g} fF")
    values = geometric(FIRST_LOAD, high - own, GEOMETRIC_POINTS)
    return [own + value for value in halve(values, {0, 1})]


def loads_above_pin(loads, own):
    """Loads of a given index that an output of pin capacitance own can see: those at least 0.5 fF above it,
    led by own plus 0.5 fF where the index starts lower."""
    floor = own + FIRST_LOAD
    kept = [load for load in loads if load >= floor * (1 - 1e-9)]
    if own > 0 and (not kept or kept[0] > floor * (1 + 1e-9)):
        kept.insert(0, floor)
    return kept


def midpoints(values):
    return [(a + b) / 2 for a, b in zip(values, values[1:])]


def load_search(group, limit, guesses=PROBE_GUESSES):
    """Load at which the slower output edge reaches the transition limit, at the first slew. guesses are
    the expected output transitions that size the windows of the two first probes."""
    own = _own_capacitance(group)
    probes = (own + 1e-15, own + 30e-15)
    results = yield [Job(setup.fixed, [point(setup, FIRST_SLEW, load, guess)
                                       for load, guess in zip(probes, guesses)],
                         setup.includes, setup.label, setup.corner.name) for setup in group]
    history = {}
    for setup, measured in zip(group, results):
        worst = [max(_transitions(setup, values)) for values in measured]
        history[setup.label] = list(zip(probes, worst))
        delays = [max(values["delay_1"], values["delay_2"]) for values in measured]
        delay_slope = max((delays[1] - delays[0]) / (probes[1] - probes[0]), 0.0)
        setup.delay_estimate = (delays[0] - delay_slope * probes[0], delay_slope)
        slope = (worst[1] - worst[0]) / (probes[1] - probes[0])
        if slope <= 0:
            raise TablesError(f"{setup.label}: output transition does not grow with load")
        setup.estimate = (worst[0] - slope * probes[0], slope)

    found = {}
    active = list(group)
    for step in range(SEARCH_STEPS):
        asked = []
        for setup in active:
            (load_a, trans_a), (load_b, trans_b) = history[setup.label][-2:]
            slope = (trans_b - trans_a) / (load_b - load_a)
            if slope <= 0:
                raise TablesError(f"{setup.label}: output transition does not grow with load")
            target = load_b + (limit - trans_b) / slope
            if target <= own:
                raise TablesError(f"{setup.label}: no load above the output's own reaches {limit:.3g} s")
            asked.append((setup, target))
        results = yield [Job(setup.fixed, [point(setup, FIRST_SLEW, load, 1.2 * limit)],
                             setup.includes, setup.label, setup.corner.name) for setup, load in asked]
        following = []
        for (setup, load), measured in zip(asked, results):
            worst = max(_transitions(setup, measured[0]))
            history[setup.label].append((load, worst))
            if abs(worst - limit) <= SEARCH_TOLERANCE * limit:
                found[setup.label] = load
                small_load, small_trans = history[setup.label][0]
                slope = (worst - small_trans) / (load - small_load)
                setup.estimate = (small_trans - slope * small_load, slope)
            else:
                following.append(setup)
        active = following
        if not active:
            break
    if active:
        raise TablesError(f"{active[0].label}: load search did not reach {limit:.3g} s "
                          f"in {SEARCH_STEPS} steps")
    return min(found.values()), history


def _own_capacitance(group):
    """The one pin capacitance of the output that a group of setups drives."""
    owns = {setup.pin_capacitance for setup in group}
    if len(owns) != 1:
        raise TablesError(f"{group[0].label}: setups of one output disagree on its pin capacitance")
    return owns.pop()


def _transitions(setup, values):
    tables = assign(setup, values)
    return tuple(tables[name] for name in ("rise_transition", "fall_transition") if name in tables)


def judging_share():
    """The share of the arc bound that a final table must meet: the bound less the step rule's error."""
    name = steps.DEFAULT
    error = steps.MEASURED_ERROR.get(name)
    if error is None:
        raise TablesError(f"step rule {name} has no measured error; run atlimitarcs study")
    return min(JUDGING_CAP, 1.0 - error)


def probed_lines(count):
    """Grid lines whose interval midpoints are probed: every other line, and the last."""
    return sorted(set(range(0, count, 2)) | {count - 1})


def bracket(lines, interval):
    """The probed lines nearest below and above an interval."""
    below = max(line for line in lines if line <= interval)
    above = min(line for line in lines if line >= interval + 1)
    return below, above


def probes(slews, loads):
    """Slew-interval midpoints on the probed load lines, and load-interval midpoints on the probed slew lines."""
    mid_slews, mid_loads = midpoints(slews), midpoints(loads)
    found = [(mid_slews[i], loads[j]) for i in range(len(mid_slews)) for j in probed_lines(len(loads))]
    found += [(slews[i], mid_loads[j]) for i in probed_lines(len(slews)) for j in range(len(mid_loads))]
    return found


def arc_tables(group, slews, loads, share=None):
    """Refine one arc's index over all its states and both edges; returns tables and the judgement."""
    share = judging_share() if share is None else share
    slews, loads = list(slews), list(loads)
    measured = {setup.label: {} for setup in group}
    simulated = {setup.label: set() for setup in group}
    rounds = 0
    while True:
        wanted = [(s, c) for s in slews for c in loads] + probes(slews, loads)
        asked = []
        for setup in group:
            keys = [key for key in wanted if key not in measured[setup.label]]
            if keys:
                asked.append((setup, keys))
        if asked:
            jobs = [job(setup, keys) for setup, keys in asked]
            for (setup, _), asked_job in zip(asked, jobs):
                simulated[setup.label] |= {point.lines for point in asked_job.points}
            results = yield jobs
            for (setup, keys), values in zip(asked, results):
                for key, value in zip(keys, values):
                    measured[setup.label][key] = assign(setup, value)

        worst, insert_slews, insert_loads = judge(group, measured, slews, loads, share)
        if rounds >= ROUNDS or not (insert_slews or insert_loads):
            break
        new_slews = sorted(set(slews) | insert_slews)
        new_loads = sorted(set(loads) | insert_loads)
        if len(new_slews) > MAX_POINTS or len(new_loads) > MAX_POINTS:
            break
        slews, loads = new_slews, new_loads
        rounds += 1

    tables = {}
    for setup in group:
        tables[setup.label] = {
            name: [[measured[setup.label][(s, c)][name] for c in loads] for s in slews]
            for name in setup.names()}

    # points that differ only in a load the deck does not place are one transient
    transients = sum(len(lines) for lines in simulated.values())
    return {"slews": slews, "loads": loads, "tables": tables, "worst": worst, "share": share,
            "rounds": rounds, "transients": transients, "probes": len(probes(slews, loads))}


def judge(group, measured, slews, loads, share):
    """Worst cell of the index as a share of the full bound, and the intervals whose probes miss share / 2.

    Within one cell the bilinear error is, to second order, x(h - x) f_ss / 2 + y(k - y) f_cc / 2, so no
    point of the cell errs by more than the sum of the errors at the midpoints of a slew edge and a load
    edge. A cell whose own line is not probed takes the larger error of the probed lines on either side.
    """
    split = share / 2
    mid_slews, mid_loads = midpoints(slews), midpoints(loads)
    slew_lines, load_lines = probed_lines(len(slews)), probed_lines(len(loads))
    worst = {"ratio": 0.0}
    insert_slews, insert_loads = set(), set()
    for setup in group:
        points = measured[setup.label]
        for name in setup.names():
            table = [[points[(s, c)][name] for c in loads] for s in slews]

            def miss(slew, load):
                actual = points[(slew, load)][name]
                error = abs(bilinear(slews, loads, table, slew, load) - actual)
                return error / max(BOUND_FRACTION * abs(actual), BOUND_TIME), error

            along_slew = {(i, j): miss(mid_slews[i], loads[j])
                          for i in range(len(mid_slews)) for j in load_lines}
            along_load = {(i, j): miss(slews[i], mid_loads[j])
                          for i in slew_lines for j in range(len(mid_loads))}
            for (i, _), (ratio, _) in along_slew.items():
                if ratio > split:
                    insert_slews.add(mid_slews[i])
            for (_, j), (ratio, _) in along_load.items():
                if ratio > split:
                    insert_loads.add(mid_loads[j])

            for i in range(len(mid_slews)):
                for j in range(len(mid_loads)):
                    slew_part = max((along_slew[(i, line)] for line in bracket(load_lines, j)))
                    load_part = max((along_load[(line, j)] for line in bracket(slew_lines, i)))
                    ratio = slew_part[0] + load_part[0]
                    if ratio > worst["ratio"]:
                        worst = {"ratio": ratio, "table": name, "state": setup.label,
                                 "slew": mid_slews[i], "load": mid_loads[j],
                                 "error": slew_part[1] + load_part[1],
                                 "value": bilinear(slews, loads, table, mid_slews[i], mid_loads[j]),
                                 "along_slew": slew_part[0], "along_load": load_part[0]}
    return worst, insert_slews, insert_loads


def capacitance_point(cell, pin, corner, thresholds, watched, estimate=CAPACITANCE_ESTIMATE):
    # the charge is the integral of the source current over its time points, which a cubic crossing does
    # not help, so the charge keeps the fine rule's short step
    rule = steps.rule(CHARGE_RULE)
    transition, delay = estimate
    ramp, start, second, stop = window(thresholds.ramp(CAPACITANCE_SLEW), transition, delay)
    source = f"vin_{pin}"
    loads = {output: CAPACITANCE_LOAD for output in cell.outputs if output != pin}
    lines = [
        *stimulus(pin, 0, thresholds.vdd, ramp, start, second, loads),
        *rule.lines(ramp, transition, stop),
        f"meas tran charge_rise integ i({source}) from={decks.number(start)} to={decks.number(second)}",
        f"meas tran charge_fall integ i({source}) from={decks.number(second)} to={decks.number(stop)}",
    ]
    names = ["charge_rise", "charge_fall"]
    for number, at in ((1, second), (2, stop - SETTLE_MARGIN)):
        for output in watched:
            name = f"settle_{number}_{output}"
            lines.append(f"meas tran {name} find v({output}) at={decks.number(at)}")
            names.append(name)
    lines += [f'echo "{name} = $&{name}"' for name in names]
    lines.append("destroy all")
    return Point("\n".join(lines), names, f"capacitance of {pin}")


def _capacitance_states(cell, pin):
    """Side states of a pin's charge measurement: every state of the other inputs for an input, and
    every state that turns a three-state output's driver off for that output."""
    others = list(cell.inputs) if pin in cell.outputs else [other for other in cell.inputs if other != pin]
    for values in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        if pin in cell.outputs:
            if cell.truth[pin][vector_index([state[name] for name in cell.inputs])] != "Z":
                continue
        yield state


def three_state_outputs(cell):
    return [output for output in cell.outputs if cell.three_state.get(output)]


def input_capacitance(cell, corner, thresholds, estimate=CAPACITANCE_ESTIMATE, pins=None):
    """Charge drawn from each pin's source over an edge, over VDD, the largest over side states.

    Inputs are measured in every state of the other inputs, and each three-state output with its driver off.
    pins names the pins to measure, by default all of these.
    """
    asked = []
    measured_pins = list(cell.inputs) + three_state_outputs(cell) if pins is None else list(pins)
    for pin in measured_pins:
        for state in _capacitance_states(cell, pin):
            label = f"{cell.name} {corner_label(corner)} capacitance {pin}"
            condition = " ".join(f"{name}={value}" for name, value in state.items())
            if condition:
                label += f" [{condition}]"
            loads = [output for output in cell.outputs if output != pin]

            # an output that is Z after an edge floats, so only driven ones are held to a rail
            watched = []
            for output in loads:
                after = [cell.truth[output][vector_index([{**state, pin: level}[name] for name in cell.inputs])]
                         for level in (1, 0)] if pin in cell.inputs else ["Z"]
                if "Z" not in after:
                    watched.append(output)
            fixed, includes = fixed_deck(cell, pin, state, corner, loads, label)
            asked.append((pin, watched, Job(fixed, [capacitance_point(cell, pin, corner, thresholds, watched,
                                                                      estimate)],
                                            includes, label, corner.name)))
    if not asked:
        return {}
    results = yield [job for _, _, job in asked]
    measured = []
    for (pin, watched, job_), values in zip(asked, results):
        values = values[0]
        for output in watched:
            for number in (1, 2):
                level = values[f"settle_{number}_{output}"]
                if min(abs(level), abs(level - thresholds.vdd)) > SETTLE_TOLERANCE * thresholds.vdd:
                    raise TablesError(f"{job_.label}: output {output} did not settle after edge {number} "
                                      f"({level:.4g} V)")
        rise = -values["charge_rise"] / thresholds.vdd
        fall = values["charge_fall"] / thresholds.vdd
        if rise <= 0 or fall <= 0:
            raise TablesError(f"{job_.label}: input charge has the wrong sign "
                              f"(rise {rise:.4g} F, fall {fall:.4g} F)")
        measured.append((pin, rise, fall))
    return largest(measured)


def largest(measured):
    """Largest rise and fall capacitance of each pin over its side states."""
    result = {}
    for pin, rise, fall in measured:
        entry = result.setdefault(pin, {"rise": rise, "fall": fall})
        entry["rise"] = max(entry["rise"], rise)
        entry["fall"] = max(entry["fall"], fall)
    return result
