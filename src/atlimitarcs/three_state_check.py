import itertools
import json
import re
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path
from string import Template

from . import decks, steps, tables
from .crossing import Refinement, sample_lines
from .interpolate import bilinear
from .pool import Job, Point
from .recognise import vector_index

TEMPLATES = {
    ("combinational", "rise"): "three_state_data_rise.sp",
    ("combinational", "fall"): "three_state_data_fall.sp",
    ("three_state_enable", "rise"): "three_state_enable_rise.sp",
    ("three_state_enable", "fall"): "three_state_enable_fall.sp",
    ("three_state_disable", "rise"): "three_state_disable_rise.sp",
    ("three_state_disable", "fall"): "three_state_disable_fall.sp",
}
TABLES = {"cell_rise": ("rise", "delay"), "rise_transition": ("rise", "transition"),
          "cell_fall": ("fall", "delay"), "fall_transition": ("fall", "transition")}
TITLE = re.compile(r"\b(\w+) edge of \$input, \$output from ([01Z]) to ([01Z])\s*$")
OUTPUT_CROSSING = re.compile(r"^meas tran (output_\w+) when (v\(\S+\))=(\S+) ")

# point timing and level checks; the final level is read 1 ps before the end of the transient
EDGE_START = 0.05e-9
END_MARGIN = 1e-12
LEVEL_TOLERANCE = 0.01
SMALLEST_TRANSITION = 5e-12

# enable history
HISTORY_EDGE = 20e-12
HOLD_DELAY = 0.05e-9
HOLD_RESISTANCE = 1e3
HOLD_TIME = 2e-9
HOLD_CONSTANTS = 10
HOLD_EXTRA_CAPACITANCE = 10e-15
RELEASE_TIME = 0.5e-9

# disable points: 0.5 fF outside the pin and a pull to the opposite rail of 3 VDD over the current that the
# enabled stage drives into the output at VDD/2, for 1.5 ns at least after the edge
DISABLE_LOAD = 0.5e-15
DISABLE_WINDOW = 1.5e-9
PULL_VOLTAGES = 3.0
HOLD_CLOSED = 1e-3
OPEN = 1e12
DEPARTURE_SHARE = 0.1
STANDING_SHARE = 0.2
SMALLEST_STAGE_CURRENT = 1e-6


class ThreeStateError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    """The template of one timing type and output edge, with the levels that its title names."""
    kind: str
    edge: str
    name: str
    before: str
    after: str

    @property
    def disable(self):
        return self.kind == "three_state_disable"


def template_text(name):
    return resources.files(__package__).joinpath("decks", name).read_text()


def pick(kind, table):
    """The template of one table of a timing group, from the group's type and the table's name alone."""
    if table not in TABLES:
        raise ThreeStateError(f"{table} is not a delay or transition table")
    edge = TABLES[table][0]
    try:
        name = TEMPLATES[(kind, edge)]
    except KeyError:
        raise ThreeStateError(f"no template for a {kind} group")
    title = template_text(name).splitlines()[0]
    match = TITLE.search(title)
    if not match:
        raise ThreeStateError(f"{name}: the title line does not name the input edge and the output levels")
    word, before, after = match.groups()

    # Liberty: Z to 1 and 0 to Z are rise, Z to 0 and 1 to Z are fall
    named = "rise" if (before, after) in (("0", "1"), ("Z", "1"), ("0", "Z")) else "fall"
    shape = {"data": "combinational", "enable": "three_state_enable", "disable": "three_state_disable"}.get(word)
    levels = {"combinational": "Z" not in (before, after), "three_state_enable": before == "Z" != after,
              "three_state_disable": after == "Z" != before}
    if shape != kind or not levels[kind] or named != edge:
        raise ThreeStateError(f"{name}: the title names a {word} edge from {before} to {after}, "
                              f"not the {kind} {edge}")
    return Edge(kind, edge, name, before, after)


def parse_when(text):
    if not text:
        return {}
    state = {}
    for literal in text.split("&"):
        literal = literal.strip()
        name = literal.lstrip("!")
        if not re.fullmatch(r"[A-Za-z_]\w*", name) or literal.count("!") > 1:
            raise ThreeStateError(f"when {text!r}: {literal!r} is not a pin or its negation")
        state[name] = 0 if literal.startswith("!") else 1
    return state


def edges_from_truth(cell, pin, output, before, after, when=None):
    """Side states of the other inputs and the level that pin starts from, wherever one edge of pin takes
    output from before to after in the recognised truth table."""
    if pin not in cell.inputs:
        raise ThreeStateError(f"{cell.name}: {pin} is not an input")
    when = when or {}
    others = [name for name in cell.inputs if name != pin]
    unknown = set(when) - set(others)
    if unknown:
        raise ThreeStateError(f"{cell.name}: when names {', '.join(sorted(unknown))}, not a side input of {pin}")
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        if any(state[name] != level for name, level in when.items()):
            continue
        for start in (0, 1):
            levels = [cell.truth[output][vector_index([{**state, pin: level}[name] for name in cell.inputs])]
                      for level in (start, 1 - start)]
            if levels == [before, after]:
                found.append((state, start))
    return found


@dataclass
class Table:
    """One written table of a three-state output, in seconds and farads."""
    cell: str
    output: str
    group: str
    name: str
    edge: Edge
    pin: str
    states: list
    slews: list
    loads: list
    values: list

    @property
    def label(self):
        return f"{self.cell} {self.output} {self.group} {self.name}"


@dataclass
class Output:
    cell: str
    output: str
    capacitance: float
    tables: list = field(default_factory=list)


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ThreeStateError(f"{what} is {value!r}, not a number")
    return float(value)


def _index(values, what, scale):
    if not isinstance(values, list) or len(values) < 2:
        raise ThreeStateError(f"{what} is not an index of two values or more")
    result = [_number(value, what) * scale for value in values]
    if any(b <= a for a, b in zip(result, result[1:])):
        raise ThreeStateError(f"{what} does not rise")
    return result


def _grid(values, rows, columns, what, scale):
    if not isinstance(values, list) or len(values) != rows or any(
            not isinstance(row, list) or len(row) != columns for row in values):
        raise ThreeStateError(f"{what} is not a {rows}x{columns} table")
    return [[_number(value, what) * scale for value in row] for row in values]


def read_results(path, cell, corner, header):
    """The written tables of every three-state output of a cell, from its results file."""
    time_scale, cap_scale = header["time_scale"], header["cap_scale"]
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ThreeStateError(f"{path}: no results for {cell.name} ({error})")
    if not isinstance(data, dict) or data.get("cell") != cell.name or data.get("corner") != corner.name:
        raise ThreeStateError(f"{path}: not the results of {cell.name} at {corner.name}")
    if data.get("excluded"):
        raise ThreeStateError(f"{path}: {cell.name} is left out of the library: {data['excluded']}")
    pins = {pin.get("name"): pin for pin in data.get("pins", []) if isinstance(pin, dict)}

    outputs = []
    for output in cell.outputs:
        pin = pins.get(output)
        if pin is None:
            raise ThreeStateError(f"{path}: no pin {output}")
        written = bool(pin.get("three_state")) and pin.get("capacitance") is not None
        if not cell.three_state.get(output):
            if written:
                raise ThreeStateError(f"{path}: pin {output} is written as a three-state output with a "
                                      f"capacitance, but the netlist always drives it")
            continue
        if not pin.get("three_state"):
            raise ThreeStateError(f"{path}: pin {output} has no three_state")
        if pin.get("capacitance") is None:
            raise ThreeStateError(f"{path}: pin {output} has no capacitance")
        capacitance = _number(pin["capacitance"], f"{path}: capacitance of {output}") * cap_scale
        if capacitance <= 0:
            raise ThreeStateError(f"{path}: capacitance of {output} is {capacitance:.4g} F")
        found = Output(cell.name, output, capacitance)
        unconditional = set()
        for number, group in enumerate(pin.get("timing") or []):
            found.tables += _group_tables(path, cell, output, group, number, capacitance, time_scale, cap_scale)
            if not group.get("when"):
                unconditional.add((group.get("related_pin"), group.get("timing_type")))
        for arc in cell.arcs:
            if arc.output == output and (arc.input, arc.kind) not in unconditional:
                raise ThreeStateError(f"{path}: pin {output} has no {arc.kind} group from {arc.input} "
                                      f"without when")
        outputs.append(found)
    return outputs


def _group_tables(path, cell, output, group, number, capacitance, time_scale, cap_scale):
    where = f"{path}: {output} timing group {number}"
    try:
        pin, kind = group["related_pin"], group["timing_type"]
        when = group.get("when")
    except (KeyError, TypeError):
        raise ThreeStateError(f"{where} has no related_pin or timing_type")
    name = f"{pin}->{output} {kind}" + (f" when {when}" if when else "")
    slews = _index(group.get("index_1"), f"{where} ({name}) index_1", time_scale)
    loads = _index(group.get("index_2"), f"{where} ({name}) index_2", cap_scale)
    if external(loads[0], capacitance) <= 0:
        raise ThreeStateError(f"{where} ({name}): index_2 starts at {loads[0] / cap_scale:.6g}, not above the "
                              f"pin capacitance {capacitance / cap_scale:.6g}, so its first load is no load")
    state = parse_when(when)
    result = []
    for table in TABLES:
        edge = pick(kind, table)
        states = edges_from_truth(cell, pin, output, edge.before, edge.after, state)
        if table not in group or group[table] is None:
            if states:
                raise ThreeStateError(f"{where} ({name}) has no {table}, though {pin} takes {output} from "
                                      f"{edge.before} to {edge.after}")
            continue
        if not states:
            raise ThreeStateError(f"{where} ({name}) has {table}, but no edge of {pin} takes {output} from "
                                  f"{edge.before} to {edge.after}")
        values = _grid(group[table], len(slews), len(loads), f"{where} ({name}) {table}", time_scale)
        result.append(Table(cell.name, output, name, table, edge, pin, states, slews, loads, values))
    return result


def external(net, capacitance):
    """The load placed at the output for an index value: OpenSTA's net capacitance holds the pin's own."""
    return net - capacitance


def worst(entries):
    """The entry with the largest ratio; the first of equal ones."""
    chosen = None
    for entry in entries:
        if chosen is None or entry["ratio"] > chosen["ratio"]:
            chosen = entry
    if chosen is None:
        raise ThreeStateError("no point was checked")
    return chosen


def ratio(written, direct):
    bound = max(tables.BOUND_FRACTION * abs(direct), tables.BOUND_TIME)
    return abs(written - direct) / bound


def expectation(output):
    """The slowest written output transition and delay of the driven edges of an output, at the first slew
    of each index and a given net capacitance: they size each point's window and time step alone."""
    driven = [table for table in output.tables if not table.edge.disable]
    kinds = {quantity: [table for table in driven if TABLES[table.name][1] == quantity]
             for quantity in ("transition", "delay")}
    if not all(kinds.values()):
        raise ThreeStateError(f"{output.cell} {output.output}: no data or enable tables of both delay and "
                              f"transition to size the windows")

    def at(net):
        transition, delay = (max(bilinear(t.slews, t.loads, t.values, t.slews[0], net) for t in kinds[quantity])
                             for quantity in ("transition", "delay"))
        return max(transition, SMALLEST_TRANSITION), max(delay, 0.0)

    firsts = [at(table.loads[0]) for table in driven]
    return at, (max(value[0] for value in firsts), max(value[1] for value in firsts))


def settling(transition, delay):
    return 0.1e-9 + 6 * transition + 2 * delay


class Deck:
    """One template filled for a cell, corner, input and side state; its points are control blocks."""

    def __init__(self, edge, cell, corner, thresholds, pin, output, state, start):
        self.edge, self.cell, self.corner, self.thresholds = edge, cell, corner, thresholds
        self.pin, self.output, self.state, self.start = pin, output, state, start
        text = template_text(edge.name)
        circuit, control = text.split("\n.control\n", 1)
        # the template's own comments describe the point and stay out of every transient's control lines
        body = control.split("\n.endc\n", 1)[0].splitlines()
        self.control = Template("\n".join(line for line in body if not line.startswith("*")))
        vdd = corner.vdd
        self.levels = {"input_from": decks.number(vdd * start), "input_to": decks.number(vdd * (1 - start))}
        # an enable or disable edge leaves the input's starting level, which is the enabling level for a
        # disable edge and the disabling level for an enable edge
        enabling = start if edge.disable else 1 - start
        self.levels.update(enabling=decks.number(vdd * enabling), disabling=decks.number(vdd * (1 - enabling)))
        self.label = f"{cell.name} {corner.name} {edge.name[:-3]} {pin}->{output}"
        condition = " ".join(f"{name}={value}" for name, value in state.items())
        if condition:
            self.label += f" [{condition}]"
        models, includes = decks.models(corner)
        self.fixed = Template(circuit).substitute(
            label=self.label, models=models, temp=decks.number(corner.temp), netlist=decks.netlist(cell.subckt),
            supplies=decks.supplies(cell.subckt, vdd), sides=decks.statics(state, vdd), input=pin,
            output=output, ports=decks.ports(cell.subckt), cell=cell.subckt.name, vdd=decks.number(vdd),
            half_vdd=decks.number(vdd / 2), hold_resistance=decks.number(HOLD_RESISTANCE),
            disable_load=decks.number(DISABLE_LOAD), open=decks.number(OPEN), **self.levels)
        self.includes = includes + [cell.subckt.path]
        self.points = []
        self.keys = []

    def point(self, slew, load, transition, delay):
        """Control lines of one point: load is the external capacitance, None on a disable deck."""
        levels, vdd = self.thresholds, self.corner.vdd
        ramp = levels.ramp(slew)
        edge_start = EDGE_START
        fields = dict(self.levels, input=self.pin, output=self.output, vdd=decks.number(vdd),
                      input_edge="rise" if self.start == 0 else "fall",
                      input_half=decks.number(levels.delay_input * vdd),
                      output_half=decks.number(levels.delay_output * vdd),
                      slew_lower=decks.number(levels.slew_lower * vdd),
                      slew_upper=decks.number(levels.slew_upper * vdd),
                      derate=decks.number(levels.derate), open=decks.number(OPEN),
                      closed=decks.number(HOLD_CLOSED), pull_voltage=decks.number(PULL_VOLTAGES * vdd),
                      departure=decks.number(DEPARTURE_SHARE * vdd),
                      departure_lower=decks.number(DEPARTURE_SHARE * levels.slew_lower * vdd),
                      departure_upper=decks.number(DEPARTURE_SHARE * levels.slew_upper * vdd))
        if self.edge.kind == "three_state_enable":
            hold = max(HOLD_TIME, HOLD_CONSTANTS * HOLD_RESISTANCE * (load + HOLD_EXTRA_CAPACITANCE))
            disable_start = EDGE_START
            hold_start = disable_start + HISTORY_EDGE + HOLD_DELAY
            release_start = hold_start + HISTORY_EDGE + hold
            edge_start = release_start + HISTORY_EDGE + RELEASE_TIME
            fields.update(disable_start=decks.number(disable_start),
                          disable_end=decks.number(disable_start + HISTORY_EDGE),
                          hold_start=decks.number(hold_start), hold_on=decks.number(hold_start + HISTORY_EDGE),
                          release_start=decks.number(release_start),
                          release_end=decks.number(release_start + HISTORY_EDGE))
        after = settling(transition, delay)
        if self.edge.disable:
            after = max(after, DISABLE_WINDOW)
        rule = steps.rule()
        stop = edge_start + ramp + after
        *options, transient = rule.lines(ramp, transition, stop)
        fields.update(load=decks.number(load) if load is not None else "", edge_start=decks.number(edge_start),
                      edge_end=decks.number(edge_start + ramp), stop=decks.number(stop),
                      end=decks.number(stop - END_MARGIN), tran="\n".join(options + [transient]),
                      options="\n".join(options), transient=transient)
        lines = [line for line in self.control.substitute(fields).splitlines() if line]
        names = ["delay", "transition", "start_error"] + (["stage_current", "end_departure"] if self.edge.disable
                                                         else ["end_error"])
        if self.edge.kind == "three_state_enable":
            names.append("driven_error")
        where = f"slew {slew * 1e9:.4g} ns" + (f", load {load * 1e15:.4g} fF" if load is not None else "")
        if rule.crossing != "cubic":
            return Point("\n".join(lines), names, where)

        # the cubic moves each output crossing; the delay follows the half crossing and the transition
        # the difference of the last and the first, over the derate
        crossed, result = [], []
        for line in lines:
            result.append(line)
            match = OUTPUT_CROSSING.match(line)
            if match:
                crossed.append(match.group(1))
                result += sample_lines(*match.groups())
        if sorted(crossed) != ["output_first", "output_half", "output_last"]:
            raise ThreeStateError(f"{self.edge.name}: output crossings {crossed}")
        derate = levels.derate
        refine = Refinement((("delay", (("output_half", 1),)),
                             ("transition", (("output_last", 1 / derate), ("output_first", -1 / derate)))))
        return Point("\n".join(result), names + refine.names(), where, refine)

    def add(self, key, transition, delay):
        if key not in self.keys:
            self.keys.append(key)
            self.points.append(self.point(*key, transition, delay))

    def job(self):
        return Job(self.fixed, list(self.points), list(self.includes), self.label, self.corner.name)

    def value(self, values, quantity):
        """One measured quantity of a point, after the checks of its levels, current and departure."""
        vdd = self.corner.vdd
        if self.edge.disable:
            if values["stage_current"] < SMALLEST_STAGE_CURRENT:
                raise ThreeStateError(f"{self.label}: the enabled stage drives {values['stage_current']:.4g} A "
                                      f"towards {self.edge.before} into the output held at VDD/2")
            if values["start_error"] > STANDING_SHARE * vdd:
                raise ThreeStateError(f"{self.label}: the pulled output stands {values['start_error']:.4g} V from "
                                      f"its driven level before the edge")
            if values["end_departure"] <= DEPARTURE_SHARE * vdd:
                raise ThreeStateError(f"{self.label}: the output has left its level by "
                                      f"{values['end_departure']:.4g} V at the end of the window")
        else:
            for name, what in (("driven_error", "the driven level before the history"),
                               ("start_error", "the starting level"), ("end_error", "the final level")):
                if name in values and values[name] > LEVEL_TOLERANCE * vdd:
                    raise ThreeStateError(f"{self.label}: the output misses {what} by {values[name]:.4g} V")
        return values[quantity]


def check_outputs(outputs, cell, corner, thresholds):
    """Direct runs at every grid point and cell centre of every table; returns one result a table."""
    plans = []
    decks_by_key = {}
    for output in outputs:
        expected, first = expectation(output)
        for table in output.tables:
            points = _points(table, output.capacitance)
            runs = []
            for state, start in table.states:
                key = (table.edge.name, table.pin, tuple(sorted(state.items())), start)
                if key not in decks_by_key:
                    decks_by_key[key] = Deck(table.edge, cell, corner, thresholds, table.pin, output.output,
                                             state, start)
                deck = decks_by_key[key]
                for _, _, slew, net, _ in points:
                    if table.edge.disable:
                        deck.add((slew, None), *first)
                    else:
                        deck.add((slew, external(net, output.capacitance)), *expected(net))
                runs.append(deck)
            plans.append((output, table, points, runs))

    deck_list = list(decks_by_key.values())
    results = yield [deck.job() for deck in deck_list]
    measured = {id(deck): dict(zip(deck.keys, values)) for deck, values in zip(deck_list, results)}

    found = []
    for output, table, points, runs in plans:
        quantity = TABLES[table.name][1]
        entries = []
        for kind, indices, slew, net, written in points:
            load = external(net, output.capacitance)
            key = (slew, None) if table.edge.disable else (slew, load)
            direct = max(deck.value(measured[id(deck)][key], quantity) for deck in runs)
            entries.append({"ratio": ratio(written, direct), "where": kind, "indices": indices, "slew": slew,
                            "net": net, "load": load, "written": written, "direct": direct})
        chosen = worst(entries)
        found.append({"table": table, "points": len(entries), "worst": chosen, "entries": entries})
    transients = sum(len(deck.points) for deck in deck_list)
    return {"tables": found, "transients": transients, "labels": [deck.label for deck in deck_list]}


def _points(table, capacitance):
    """Grid points and cell centres of a table: (kind, indices, slew, net capacitance, written value)."""
    slews, loads, values = table.slews, table.loads, table.values
    points = [("grid", (i, j), slew, load, values[i][j]) for i, slew in enumerate(slews)
              for j, load in enumerate(loads)]
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            slew = (slews[i] + slews[i + 1]) / 2
            load = (loads[j] + loads[j + 1]) / 2
            points.append(("centre", (i + 0.5, j + 0.5), slew, load, bilinear(slews, loads, values, slew, load)))
    for _, _, _, net, _ in points:
        if external(net, capacitance) <= 0:
            raise ThreeStateError(f"{table.label}: net {net:.4g} F is not above the pin capacitance "
                                  f"{capacitance:.4g} F")
    return points


def report(corner, checked, seconds):
    """Comment lines with each table's worst point, the count of points and the figure."""
    found = [entry for result in checked for entry in result["tables"]]
    if not found:
        raise ThreeStateError("three-state outputs, but no table was checked")
    lines = []
    for entry in found:
        table, chosen = entry["table"], entry["worst"]
        lines.append(f"# {corner.name} {table.label}: {chosen['ratio']:.3f} of the bound at the {chosen['where']} "
                     f"slew {chosen['slew'] * 1e9:.4g} ns, net {chosen['net'] * 1e12:.4g} pF "
                     f"(load {chosen['load'] * 1e12:.4g} pF), written {chosen['written'] * 1e9:.4g} ns, "
                     f"direct {chosen['direct'] * 1e9:.4g} ns")
    points = sum(entry["points"] for entry in found)
    transients = sum(result["transients"] for result in checked)
    lines.append(f"# {corner.name} three_state_tables: {len(found)} tables, {points} points checked, "
                 f"{transients} transients, {seconds:.1f} s of ngspice")
    lines.append(f"three_state_tables = {worst(entry['worst'] for entry in found)['ratio']:.6g}")
    return lines
