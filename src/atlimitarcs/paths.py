import argparse
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import corners, decks, liberty, limits, netlist as netlist_module, options, pathdeck, recognise, spef, sta
from . import steps, tables, three_state_check
from .pool import Job, Point, Pool, PoolError, SimulationError

PATHS = Path("designs/adder_bus.paths")
DESIGN = "adder_bus"
SCRIPT = Path(__file__).resolve().parents[2] / "flows" / "paths.tcl"
DONE = "paths flow done"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
ROW = re.compile(r"^\s*((?:-?[\d.]+\s+){2,4})([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
EDGES = {"^": "rise", "v": "fall"}

# one vector's transient: a combinational line makes the start rise and then fall, each edge followed by
# its window; an enable line holds its end pin at the opposite rail, releases it and makes one edge
FIRST_EDGE = 0.1e-9
HOLD_TIME = 0.4e-9
RELEASE_EDGE = 20e-12
RELEASE_WAIT = 0.2e-9
SETTLE_TIME = 0.3e-9
SETTLE_FACTOR = 2
END_MARGIN = 1e-12
# the end pin before and after its edge, as a share of VDD from its rail
LEVEL_TOLERANCE = 0.1
SMALLEST_TRANSITION = 5e-12

# The path deck holds about 300 devices, so each Newton iteration takes milliseconds. path_3 keeps ngspice's
# own reltol with a trtol of 3; doc/paths.rst gives its error against path_reference.
RULES = {rule.name: rule for rule in (
    steps.StepRule("path_3", "bounded", divisions=1, ramp_divisions=2, trtol=3.0, chgtol=1e-16,
                   **steps.FLOW_LIMITS),
    steps.StepRule("path_reference", "bounded", divisions=15, ramp_divisions=80, reltol=1e-5, trtol=0.2,
                   chgtol=1e-16, **steps.FLOW_LIMITS),
)}
STEP_RULE = "path_3"


class PathsError(Exception):
    pass


# paths file

@dataclass(frozen=True)
class Line:
    name: str
    start: str
    end: str
    levels: tuple
    where: str


def read_paths(path, netlist):
    """Lines of NAME START END PORT=LEVELS..., one vector each: every input port but the start pin gets a
    level, a bus's bits in declared order (most significant first for [3:0]) and the start's own bit '-'."""
    path = Path(path)
    if not path.is_file():
        raise PathsError(f"{path}: no such paths file")
    inputs = [bit for bit, direction in netlist.ports.items() if direction == "I"]
    outputs = {str(bit) for bit, direction in netlist.ports.items() if direction == "O"}
    order = {str(bit): index for index, bit in enumerate(inputs)}
    buses = {}
    for bit in inputs:
        buses.setdefault(bit.name, []).append(str(bit))

    lines = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        words = text.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) < 4 or not NAME.fullmatch(words[0]):
            raise PathsError(f"{where}: expected NAME START END PORT=LEVELS ..., not {text.strip()!r}")
        name, start, end, *assignments = words
        if start not in order:
            raise PathsError(f"{where}: path {name}: start {start} is not an input port of {netlist.module}")
        if end not in outputs:
            raise PathsError(f"{where}: path {name}: end {end} is not an output port of {netlist.module}")

        levels = {}
        for word in assignments:
            port, equals, digits = word.partition("=")
            if not equals or not digits:
                raise PathsError(f"{where}: expected PORT=LEVELS, not {word!r}")
            if port not in buses:
                raise PathsError(f"{where}: path {name}: {port} is not an input port of {netlist.module}")
            bits = buses[port]
            if bits[0] in levels or (start in bits and any(bit in levels for bit in bits if bit != start)):
                raise PathsError(f"{where}: path {name}: {port} is given twice")
            if len(digits) != len(bits):
                raise PathsError(f"{where}: path {name}: {port} has {len(bits)} bits, not {len(digits)}")
            for bit, digit in zip(bits, digits):
                if bit == start:
                    if digit != "-":
                        raise PathsError(f"{where}: path {name}: the start pin {start} is written '-', not {digit!r}")
                elif digit in "01":
                    levels[bit] = int(digit)
                else:
                    raise PathsError(f"{where}: path {name}: level {digit!r} of {bit} is not 0 or 1")
        missing = [port for port, bits in buses.items() if any(bit not in levels and bit != start for bit in bits)]
        if missing:
            raise PathsError(f"{where}: path {name}: no level for {', '.join(missing)}")
        lines.append(Line(name, start, end, tuple(sorted(levels.items(), key=lambda item: order[item[0]])), where))

    if not lines:
        raise PathsError(f"{path}: no path")
    first = {}
    for line in lines:
        other = first.setdefault(line.name, line)
        if (other.start, other.end) != (line.start, line.end):
            raise PathsError(f"{line.where}: path {line.name} runs from {line.start} to {line.end}, but from "
                             f"{other.start} to {other.end} at {other.where}")
        if other is not line and other.levels == line.levels:
            raise PathsError(f"{line.where}: path {line.name} repeats the vector of {other.where}")
    return lines


# logic of the mapped netlist

def resolve(levels):
    """The level of a net from its drivers' levels: Z where none drives, X where two disagree."""
    driven = {level for level in levels if level != "Z"}
    if not driven:
        return "Z"
    return driven.pop() if len(driven) == 1 else "X"


class Logic:
    """The mapped netlist evaluated over the recognised truth tables of its cells."""

    def __init__(self, netlist, cells):
        self.netlist, self.cells = netlist, cells
        directions = {name: {**{pin: "I" for pin in cell.inputs}, **{pin: "O" for pin in cell.outputs}}
                      for name, cell in cells.items()}
        missing = sorted({cell for _, cell, _ in netlist.instances} - set(cells))
        if missing:
            raise PathsError(f"no transistor netlist for {', '.join(missing)}")
        self.pin_net, self.port_net, self.drivers = {}, {}, {}
        for net in spef.nets(netlist, directions):
            key = str(net.name)
            for instance, pin, direction in net.connections:
                if instance is None:
                    self.port_net[str(pin)] = key
                    if direction == "I":
                        self.drivers.setdefault(key, []).append((None, str(pin)))
                else:
                    self.pin_net[(instance, pin)] = key
                    if direction == "O":
                        self.drivers.setdefault(key, []).append((instance, pin))

    def level(self, values, instance, pin):
        if (instance, pin) in self.netlist.constants:
            return self.netlist.constants[(instance, pin)].upper()
        net = self.pin_net.get((instance, pin))
        return values.get(net, "X") if net else "X"

    def evaluate(self, levels):
        """{net: '0' | '1' | 'Z' | 'X'} for a level of every input port."""
        outputs = {(None, port): str(level) for port, level in levels.items()}
        values = {}
        remaining = list(self.netlist.instances)
        while True:
            for net, drivers in self.drivers.items():
                if net not in values and all(driver in outputs for driver in drivers):
                    values[net] = resolve([outputs[driver] for driver in drivers])
            waiting = []
            for instance, cell_name, pins in remaining:
                cell = self.cells[cell_name]
                # a pin on a net waits for the net's drivers; a tied or open pin has its level already
                inputs = [values.get(self.pin_net[(instance, pin)]) if (instance, pin) in self.pin_net
                          else self.level(values, instance, pin) for pin in cell.inputs]
                if None in inputs:
                    waiting.append((instance, cell_name, pins))
                    continue
                for output in cell.outputs:
                    if all(value in ("0", "1") for value in inputs):
                        outputs[(instance, output)] = cell.truth[output][
                            recognise.vector_index([int(value) for value in inputs])]
                    else:
                        outputs[(instance, output)] = "X"
            if not waiting or len(waiting) == len(remaining):
                break
            remaining = waiting
        for net, drivers in self.drivers.items():
            if net not in values:
                values[net] = resolve([outputs.get(driver, "X") for driver in drivers])
        return values


@dataclass
class Edge:
    """One timed edge of a path: the start pin's edge, the end pin's edge and the levels before and after."""
    line: Line
    start_edge: str
    end_edge: str
    kind: str
    before: dict
    after: dict
    number: int = 0

    @property
    def label(self):
        return f"{self.line.name} {self.line.start} {self.start_edge} -> {self.line.end} {self.end_edge}"


def timed_edges(lines, logic):
    """The edges of every line that carry a transition from its start to its end pin; a vector that carries
    none is refused, and so is a path without both edges at its end pin."""
    edges = []
    for line in lines:
        base = dict(line.levels)
        low, high = (logic.evaluate({**base, line.start: level}) for level in (0, 1))
        net = logic.port_net[line.end]
        first, second = low[net], high[net]
        if {first, second} == {"0", "1"}:
            edges.append(Edge(line, "rise", "rise" if second == "1" else "fall", "combinational", low, high))
            edges.append(Edge(line, "fall", "rise" if first == "1" else "fall", "combinational", high, low))
        elif sorted((first, second)) in (["0", "Z"], ["1", "Z"]):
            driven = second if first == "Z" else first
            before, after = (low, high) if first == "Z" else (high, low)
            edges.append(Edge(line, "rise" if first == "Z" else "fall", "rise" if driven == "1" else "fall",
                              "enable", before, after))
        else:
            raise PathsError(f"{line.where}: path {line.name}: the vector leaves {line.end} at {first} with "
                             f"{line.start} at 0 and at {second} with it at 1, so no edge of {line.start} "
                             f"carries a transition to {line.end}")

    by_path = {}
    for edge in edges:
        by_path.setdefault(edge.line.name, []).append(edge)
    for name, found in by_path.items():
        ends = [edge.end_edge for edge in found]
        for wanted in ("rise", "fall"):
            if wanted not in ends:
                raise PathsError(f"{found[0].line.where}: path {name}: no vector makes {found[0].line.end} {wanted}")
        seen = {}
        for edge in found:
            key = (edge.start_edge, edge.end_edge)
            if key in seen:
                raise PathsError(f"{edge.line.where}: path {name}: times {edge.label} again, as {seen[key]} does")
            seen[key] = edge.line.where
    for number, edge in enumerate(edges):
        edge.number = number
    return edges


# opensta

@dataclass
class Row:
    pin: str
    cell: str
    edge: str
    slew: float
    delay: float
    time: float


@dataclass
class Stage:
    instance: str
    cell: str
    input: str
    output: str
    wire: float
    delay: float
    input_slew: float
    input_edge: str
    output_edge: str


@dataclass
class Timed:
    edge: Edge
    rows: list
    arrival: float
    stages: list = field(default_factory=list)


def report_rows(lines, where):
    """The pins of one full path report from its Startpoint to its data arrival time, times in seconds."""
    stripped = [line.strip() for line in lines]
    start = next((index for index, line in enumerate(stripped) if line.startswith("Startpoint:")), None)
    end = next((index for index, line in enumerate(stripped) if line.endswith("data arrival time")), None)
    if start is None or end is None or end < start:
        raise PathsError(f"{where}: the report has no path from a Startpoint to a data arrival time")
    rows = []
    for line in lines[start:end]:
        match = ROW.match(line)
        if match:
            numbers = [float(word) * 1e-9 for word in match.group(1).split()]
            rows.append(Row(match.group(3), match.group(4), EDGES[match.group(2)],
                            numbers[-3] if len(numbers) >= 3 else None, numbers[-2], numbers[-1]))
    arrival = float(stripped[end].split()[0]) * 1e-9
    if len(rows) < 2 or rows[0].cell != "in" or rows[-1].cell != "out":
        raise PathsError(f"{where}: the report does not run from an input port to an output port")
    return rows, arrival


def stages(rows, where):
    """The cells along a path: each instance's input and output row, with the wire delay into it."""
    found = []
    inner = rows[1:-1]
    if len(inner) % 2:
        raise PathsError(f"{where}: the report has an instance pin without its partner")
    for first, second in zip(inner[::2], inner[1::2]):
        instance, _, input_pin = first.pin.rpartition("/")
        other, _, output_pin = second.pin.rpartition("/")
        if not instance or instance != other or first.cell != second.cell:
            raise PathsError(f"{where}: {first.pin} and {second.pin} are not the input and output of one cell")
        found.append(Stage(instance, first.cell, input_pin, output_pin, first.delay, second.delay, first.slew,
                           first.edge, second.edge))
    return found


def run_opensta(liberty_path, netlist, parasitics, edges, folder, design=DESIGN, period=limits.DEFAULT_PERIOD * 1e9,
                input_transition=0.1, load=0.01, script=SCRIPT, timeout=600.0):
    """OpenSTA's worst path and the arrival of every edge with its side inputs held by case analysis."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    listed = ["set timed_edges {"]
    for edge in edges:
        sides = " ".join(f"{port} {level}" for port, level in edge.line.levels)
        listed.append(f"  {{{edge.number} {edge.line.start} {edge.start_edge} {edge.line.end} {edge.end_edge} "
                      f"{{{sides}}}}}")
    listed.append("}")
    (folder / "edges.tcl").write_text("\n".join(listed) + "\n")
    environment = dict(os.environ, PATHS_LIBERTY=str(liberty_path), PATHS_NETLIST=str(netlist),
                       PATHS_DESIGN=design, PATHS_SPEF=str(parasitics), PATHS_PERIOD=f"{period:g}",
                       PATHS_INPUT_TRANSITION=f"{input_transition:g}", PATHS_LOAD=f"{load:g}",
                       PATHS_EDGES=str(folder / "edges.tcl"))
    try:
        output, code = sta._run(script, environment, timeout)
    except sta.StaError as error:
        raise PathsError(str(error))
    (folder / "sta.log").write_text(output)
    lines = output.splitlines()
    problems = [line.strip() for line in lines if sta.PROBLEM.search(line)]
    if problems:
        raise PathsError("sta printed:\n  " + "\n  ".join(problems))
    if code != 0:
        raise PathsError(f"sta exited with {code}")
    stripped = [line.strip() for line in lines]
    if DONE not in stripped:
        raise PathsError(f"sta stopped before the end of its script (no '{DONE}' line)")
    try:
        sta._drivers(lines)
    except sta.StaError as error:
        raise PathsError(f"{parasitics}: {error}")

    def section(title):
        if title not in stripped or f"{title} done" not in stripped:
            raise PathsError(f"the output of sta has no '{title}' section")
        return lines[stripped.index(title) + 1:stripped.index(f"{title} done")]

    worst = section("worst path")
    ends = {}
    for line in worst:
        match = re.match(r"^\s*(Startpoint|Endpoint): (\S+) ", line)
        if match:
            ends[match.group(1)] = match.group(2)
    if len(ends) != 2:
        raise PathsError("the worst path report has no Startpoint or Endpoint")

    timed = []
    for edge in edges:
        body = section(f"edge {edge.number}")
        where = f"path {edge.line.name} ({edge.line.where})"
        if any(line.strip() == "No paths found." for line in body):
            raise PathsError(f"{where}: OpenSTA finds no path from {edge.line.start} {edge.start_edge} to "
                             f"{edge.line.end} {edge.end_edge} under the vector")
        rows, arrival = report_rows(body, where)
        if (rows[0].pin, rows[0].edge, rows[-1].pin, rows[-1].edge) != (
                edge.line.start, edge.start_edge, edge.line.end, edge.end_edge):
            raise PathsError(f"{where}: OpenSTA reports {rows[0].pin} {rows[0].edge} to {rows[-1].pin} "
                             f"{rows[-1].edge}, not {edge.label}")
        timed.append(Timed(edge, rows, arrival, stages(rows, where)))
    return (ends["Startpoint"], ends["Endpoint"]), timed


def check_levels(timed, logic):
    """Every pin on OpenSTA's path must make the edge that the report gives it under the vector."""
    for entry in timed:
        edge = entry.edge
        for row in entry.rows[1:]:
            if "/" in row.pin:
                instance, _, pin = row.pin.rpartition("/")
                before = logic.level(edge.before, instance, pin)
                after = logic.level(edge.after, instance, pin)
            else:
                net = logic.port_net[row.pin]
                before, after = edge.before[net], edge.after[net]
            wanted = ("0", "1") if row.edge == "rise" else ("1", "0")
            # the enabled output leaves Z, and the deck holds it at the opposite rail until the edge
            if edge.kind == "enable" and before == "Z":
                wanted = ("Z", wanted[1])
            if (before, after) != wanted:
                raise PathsError(f"path {edge.line.name} ({edge.line.where}): OpenSTA's path for {edge.label} "
                                 f"runs through {row.pin} {row.edge}, which the vector takes from {before} to "
                                 f"{after}")


# ngspice

@dataclass
class Window:
    entry: Timed
    begin: float
    end: float


def vector_point(line, entries, circuit, corner, thresholds, transition, rule):
    """The control lines of one vector: the sources, the start pin's edges, the transient and, for every
    edge, the 50% crossing at each pin of OpenSTA's path, the 20% and 80% crossings at each cell input, the
    charge out of each cell output and the end pin's level before and after."""
    vdd = corner.vdd
    ramp = thresholds.ramp(transition)
    enable = entries[0].edge.kind == "enable"
    lines = []

    # side inputs, then the start pin's edges
    for port, level in line.levels:
        lines.append(f"alter @{circuit.inputs[port]}[pwl] = [ 0 {decks.number(level * vdd)} 1 {decks.number(level * vdd)} ]")
    time = HOLD_TIME + RELEASE_EDGE + RELEASE_WAIT if enable else FIRST_EDGE
    windows = []
    for entry in entries:
        settle = SETTLE_TIME + SETTLE_FACTOR * entry.arrival
        windows.append(Window(entry, time, time + ramp + settle))
        time += ramp + settle
    level = 0.0 if entries[0].edge.start_edge == "rise" else vdd
    shape = [0.0, level]
    for window in windows:
        target = vdd if window.entry.edge.start_edge == "rise" else 0.0
        shape += [window.begin, level, window.begin + ramp, target]
        level = target
    lines.append(f"alter @{circuit.inputs[line.start]}[pwl] = [ {' '.join(decks.number(value) for value in shape)} ]")

    # an enabled end pin starts at the rail opposite to the one it is driven to
    for port, (rail, control) in circuit.holds.items():
        if enable and port == line.end:
            opposite = 0.0 if entries[0].edge.end_edge == "rise" else vdd
            lines.append(f"alter @{rail}[pwl] = [ 0 {decks.number(opposite)} 1 {decks.number(opposite)} ]")
            lines.append(f"alter @{control}[pwl] = [ 0 1 {decks.number(HOLD_TIME)} 1 "
                         f"{decks.number(HOLD_TIME + RELEASE_EDGE)} 0 ]")
        else:
            lines.append(f"alter @{rail}[pwl] = [ 0 0 1 0 ]")
            lines.append(f"alter @{control}[pwl] = [ 0 0 1 0 ]")

    smallest = min([transition] + [row.slew for entry in entries for row in entry.rows if row.slew])
    lines += rule.lines(ramp, max(smallest, SMALLEST_TRANSITION), time)

    half = thresholds.delay_output * vdd
    lower, upper = thresholds.slew_lower * vdd, thresholds.slew_upper * vdd
    names = []
    for window in windows:
        entry, k = window.entry, window.entry.edge.number
        span = f"from={decks.number(window.begin)} to={decks.number(window.end)}"
        start_node = _row_node(circuit, entry.rows[0])
        end_node = circuit.outputs[line.end]
        lines.append(f"meas tran start_{k} when v({start_node})={decks.number(thresholds.delay_input * vdd)} "
                     f"{entry.edge.start_edge}=1 {span}")
        lines.append(f"meas tran before_{k} find v({end_node}) at={decks.number(window.begin)}")
        lines.append(f"meas tran after_{k} find v({end_node}) at={decks.number(window.end - END_MARGIN)}")
        names += [f"start_{k}", f"before_{k}", f"after_{k}"]
        for j, row in enumerate(entry.rows[1:], 1):
            node = _row_node(circuit, row)
            lines.append(f"meas tran pin_{k}_{j} when v({node})={decks.number(half)} {row.edge}=last {span}")
            names.append(f"pin_{k}_{j}")
            # between the ports the rows come in pairs, a cell's input and then its output
            if row.cell not in ("in", "out") and j % 2:
                first_level, last_level = (lower, upper) if row.edge == "rise" else (upper, lower)
                lines.append(f"meas tran low_{k}_{j} when v({node})={decks.number(first_level)} {row.edge}=last {span}")
                lines.append(f"meas tran high_{k}_{j} when v({node})={decks.number(last_level)} {row.edge}=last {span}")
                names += [f"low_{k}_{j}", f"high_{k}_{j}"]
            elif row.cell not in ("in", "out"):
                instance, _, pin = row.pin.rpartition("/")
                probe = circuit.probes[(instance, pin)]
                lines.append(f"meas tran charge_{k}_{j} integ i({probe}) {span}")
                names.append(f"charge_{k}_{j}")
    lines += [f'echo "{name} = $&{name}"' for name in names]
    lines.append("destroy all")
    where = f"path {line.name} ({line.where})"
    return Point("\n".join(lines), names, where)


def _split(bit):
    name, _, rest = bit.partition("[")
    return name, int(rest.rstrip("]")) if rest else None


def _row_node(circuit, row):
    if "/" in row.pin:
        instance, _, pin = row.pin.rpartition("/")
        return circuit.pin(instance, pin)
    if row.pin in circuit.outputs:
        return circuit.outputs[row.pin]
    return circuit.node(spef.spef_name(spef.Bit(*_split(row.pin))))


@dataclass
class Measured:
    entry: Timed
    delay: float
    pins: list
    slews: dict
    charges: dict

    @property
    def error(self):
        return (self.entry.arrival - self.delay) / self.delay * 100


def measured(entry, values, vdd, derate):
    k = entry.edge.number
    edge = entry.edge
    wanted_after = vdd if edge.end_edge == "rise" else 0.0
    wanted_before = vdd - wanted_after
    where = f"path {edge.line.name} ({edge.line.where}), {edge.label}"
    for name, wanted in ((f"before_{k}", wanted_before), (f"after_{k}", wanted_after)):
        if abs(values[name] - wanted) > LEVEL_TOLERANCE * vdd:
            raise PathsError(f"{where}: ngspice has {edge.line.end} at {values[name]:.4g} V "
                             f"{'before' if name.startswith('before') else 'after'} the edge, not {wanted:g} V")
    pins = [values[f"pin_{k}_{j}"] for j in range(1, len(entry.rows))]
    delay = pins[-1] - values[f"start_{k}"]
    if not delay > 0:
        raise PathsError(f"{where}: ngspice's end crossing comes {delay * 1e12:.1f} ps after the start's")
    slews = {j: (values[f"high_{k}_{j}"] - values[f"low_{k}_{j}"]) / derate
             for j in range(1, len(entry.rows)) if f"low_{k}_{j}" in values}
    charges = {j: values[f"charge_{k}_{j}"] for j in range(1, len(entry.rows)) if f"charge_{k}_{j}" in values}
    return Measured(entry, delay, [values[f"start_{k}"]] + pins, slews, charges)


def worst(results):
    """The result of the largest absolute error; the first of equal ones."""
    chosen = None
    for result in results:
        if chosen is None or abs(result.error) > abs(chosen.error):
            chosen = result
    if chosen is None:
        raise PathsError("no edge was timed")
    return chosen


def stage_table(result):
    """Each stage of a measured edge: OpenSTA's wire and cell delays beside ngspice's."""
    rows = []
    times = result.pins
    for index, stage in enumerate(result.entry.stages):
        j = 2 * index + 1
        rows.append({"stage": stage, "wire_sta": stage.wire, "wire_spice": times[j] - times[j - 1],
                     "cell_sta": stage.delay, "cell_spice": times[j + 1] - times[j], "input_row": j,
                     "output_row": j + 1})
    last = result.entry.rows[-1]
    rows.append({"stage": None, "wire_sta": last.delay, "wire_spice": times[-1] - times[-2]})
    return rows


def stage_check(result, logic, corner, thresholds, index=-1):
    """The deck of one stage of an edge alone (by default the last), from the project's hand-written
    templates, at the input slew that the stage met in the path deck and an external load of the charge that
    it delivered there over VDD; with the stage's row of the stage table."""
    entry = result.entry
    index %= len(entry.stages)
    stage = entry.stages[index]
    input_row, output_row = 2 * index + 1, 2 * index + 2
    cell = logic.cells[stage.cell]
    last = index == len(entry.stages) - 1
    kind = "three_state_enable" if entry.edge.kind == "enable" and last else "combinational"
    edge = three_state_check.pick(kind, f"cell_{stage.output_edge}")
    sides = {}
    for pin in cell.inputs:
        if pin == stage.input:
            continue
        before = logic.level(entry.edge.before, stage.instance, pin)
        if before != logic.level(entry.edge.after, stage.instance, pin) or before not in ("0", "1"):
            raise PathsError(f"{entry.edge.label}: {stage.instance}/{pin} does not hold still, so the stage "
                             f"cannot be run alone")
        sides[pin] = int(before)
    slew = result.slews[input_row]
    load = abs(result.charges[output_row]) / corner.vdd
    deck = three_state_check.Deck(edge, cell, corner, thresholds, stage.input, stage.output, sides,
                                  0 if stage.input_edge == "rise" else 1)
    deck.add((slew, load), max(entry.rows[output_row].slew, SMALLEST_TRANSITION), stage.delay)
    return deck, stage_table(result)[index], slew, load, sides


# command

def read_cells(cells_dir, names):
    cells = {}
    for name in names:
        path = Path(cells_dir) / f"{name}.spice"
        if not path.is_file():
            raise PathsError(f"{path}: no netlist for cell {name}")
        cells[name] = recognise.recognise(netlist_module.read(path, cell=name))
    return cells


def parser():
    arguments = argparse.ArgumentParser(
        prog="atlimitarcs paths",
        description="time the paths of a mapped netlist in OpenSTA and in ngspice from the cells' transistors "
                    "and the wires of its spef, and print the worst error of OpenSTA's arrival")
    arguments.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                           help="corner name (default: $SIGNOFF_CORNER)")
    arguments.add_argument("--paths", type=Path, default=PATHS, help="paths file (default %(default)s)")
    arguments.add_argument("--liberty", type=Path, default=None,
                           help="library (default build/lib/CORNER/atlimitarcs__CORNER.lib)")
    arguments.add_argument("--netlist", type=Path, default=None,
                           help="mapped netlist (default build/map/CORNER/adder_bus.v)")
    arguments.add_argument("--spef", type=Path, default=None, help="its wires (default build/map/CORNER/adder_bus.spef)")
    arguments.add_argument("--design", default=DESIGN, help="module name (default %(default)s)")
    arguments.add_argument("--cells-dir", type=Path, default=Path("cells"))
    arguments.add_argument("--input-transition", type=float, default=0.1,
                           help="slew of every input in ns (default %(default)g)")
    arguments.add_argument("--load", type=float, default=0.01, help="on each output in pF (default %(default)g)")
    arguments.add_argument("--step-rule", default=STEP_RULE, help="step rule of the decks (default %(default)s)")
    arguments.add_argument("--script", type=Path, default=SCRIPT)
    options.scheduler_option(arguments)
    return arguments


def run(argv):
    try:
        args = parser().parse_args(argv)
    except SystemExit as error:
        return error.code
    if not args.corner:
        print("atlimitarcs paths: no corner (--corner or $SIGNOFF_CORNER)", file=sys.stderr)
        return 2

    # a private cache and run folder, so that every figure comes from runs made here
    own_folder = not os.environ.get("SIGNOFF_DIR")
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="atlimitarcs-paths-"))
    try:
        return timed_paths(args, folder)
    finally:
        if own_folder:
            shutil.rmtree(folder, ignore_errors=True)


def timed_paths(args, folder):
    try:
        corner = corners.load(corners.LIMITS, [args.corner])[0]
        built = {"liberty": args.liberty or Path(f"build/lib/{corner.name}/atlimitarcs__{corner.name}.lib"),
                 "netlist": args.netlist or Path(f"build/map/{corner.name}/adder_bus.v"),
                 "spef": args.spef or Path(f"build/map/{corner.name}/adder_bus.spef")}
        for what, path in built.items():
            if not path.is_file():
                raise PathsError(f"{path}: no such {what}")
        options.positive(args.input_transition, "--input-transition")
        options.positive(args.load, "--load")
        rule = RULES.get(args.step_rule) or steps.rule(args.step_rule)
        if rule.crossing != "linear":
            raise PathsError(f"step rule {rule.name} reads its crossings off a cubic, which the path decks do not")
        report = paths_report(args, corner, built, rule, folder)
    except (PathsError, pathdeck.PathDeckError, spef.SpefError, sta.StaError, options.UsageError, PoolError,
            SimulationError, corners.CornerError, liberty.LibertyError, netlist_module.NetlistError,
            recognise.RecognitionError, steps.StepError, tables.TablesError, three_state_check.ThreeStateError) as error:
        print(f"atlimitarcs paths: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"atlimitarcs paths: {options.file_error(error)}", file=sys.stderr)
        return 1
    for line in report:
        print(line)
    return 0


@dataclass
class Prepared:
    """A corner's paths timed by OpenSTA, with the path deck's circuit that ngspice runs them on."""
    corner: object
    thresholds: object
    logic: object
    timed: list
    circuit: object
    transition: float


def prepare(corner, built, paths_file, folder, cells_dir=Path("cells"), design=DESIGN, input_transition=0.1,
            load=0.01, script=SCRIPT):
    netlist = spef.read_netlist(built["netlist"], design)
    cells = read_cells(cells_dir, sorted({cell for _, cell, _ in netlist.instances}))
    logic = Logic(netlist, cells)
    lines = read_paths(paths_file, netlist)
    edges = timed_edges(lines, logic)
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)

    # opensta first: its paths name the pins that ngspice measures and size each window
    worst_ends, timed = run_opensta(built["liberty"], built["netlist"], built["spef"], edges, Path(folder) / "sta",
                                    design, input_transition=input_transition, load=load, script=script)
    if not any((line.start, line.end) == worst_ends for line in lines):
        raise PathsError(f"OpenSTA's worst path runs from {worst_ends[0]} to {worst_ends[1]}, which no path of "
                         f"{paths_file} covers")
    check_levels(timed, logic)

    parasitics = spef.read_spef(built["spef"])
    holds = sorted({entry.edge.line.end for entry in timed if entry.edge.kind == "enable"})
    probes = sorted({(stage.instance, stage.output) for entry in timed for stage in entry.stages})
    circuit = pathdeck.build(netlist, parasitics, cells, corner, load * 1e-12, holds, probes, built["spef"])
    return Prepared(corner, thresholds, logic, timed, circuit, input_transition * 1e-9)


def simulate(prepared, rule, pool, label):
    """Every vector in one deck, one transient a vector; the measured edges in the order of the paths."""
    by_line = {}
    for entry in prepared.timed:
        by_line.setdefault(entry.edge.line, []).append(entry)
    corner = prepared.corner
    points = [vector_point(line, entries, prepared.circuit, corner, prepared.thresholds, prepared.transition, rule)
              for line, entries in by_line.items()]
    try:
        values = pool.run([Job(prepared.circuit.text, points, prepared.circuit.includes, label, corner.name)])[0]
    except SimulationError as error:
        raise PathsError(f"ngspice finds no crossing or fails on {error}")
    results = []
    for entries, found in zip(by_line.values(), values):
        results += [measured(entry, found, corner.vdd, prepared.thresholds.derate) for entry in entries]
    return sorted(results, key=lambda result: result.entry.edge.number), len(points)


def paths_report(args, corner, built, rule, folder):
    prepared = prepare(corner, built, args.paths, folder, args.cells_dir, args.design, args.input_transition,
                       args.load, args.script)
    logic, thresholds = prepared.logic, prepared.thresholds

    # one deck for every vector, then one single-cell run
    label = f"paths {corner.name}"
    with Pool(jobs=None if args.scheduler else 1, cache=folder / "paths-cache", run_root=folder / "paths-run",
              scheduler=args.scheduler) as pool:
        options.pool_folders(pool)
        results, vectors = simulate(prepared, rule, pool, label)
        chosen = worst(results)

        # the last stage of the worst edge alone, at the slew and load that it met in the path deck
        deck, row, slew, external, sides = stage_check(chosen, logic, corner, thresholds)
        stage = row["stage"]
        try:
            values = pool.run([deck.job()])[0][0]
            single = deck.value(values, "delay")
        except three_state_check.ThreeStateError as error:
            raise PathsError(f"the single-cell run of {stage.instance}: {error}")
    path_seconds = pool.seconds_by_label.get(label, 0.0)
    in_path = row["cell_spice"]
    stage_error = (single - in_path) / in_path * 100
    bound = max(tables.BOUND_FRACTION * abs(in_path), tables.BOUND_TIME)
    stage_seconds = pool.seconds_by_label.get(deck.label, 0.0)

    report = [f"# paths at {corner.name}: {built['netlist']}, {built['spef']}, {built['liberty']}; input "
              f"transition {args.input_transition:g} ns, load {args.load:g} pF, step rule {rule.name}",
              f"# {'path':8} {'start':9} {'edge':4}  {'end':5} {'edge':4}  {'opensta_ps':>10} {'ngspice_ps':>10} "
              f"{'error_pct':>9}"]
    for result in results:
        edge = result.entry.edge
        report.append(f"# {edge.line.name:8} {edge.line.start:9} {edge.start_edge:4}  {edge.line.end:5} "
                      f"{edge.end_edge:4}  {result.entry.arrival * 1e12:10.1f} {result.delay * 1e12:10.1f} "
                      f"{result.error:+9.2f}")
    report.append(f"# stages of the worst edge, {chosen.entry.edge.label}: wire and cell delays in ps, OpenSTA "
                  f"against ngspice")
    for entry in stage_table(chosen):
        stage_entry = entry["stage"]
        if stage_entry is None:
            report.append(f"#   wire to {chosen.entry.edge.line.end:22} {entry['wire_sta'] * 1e12:7.1f} "
                          f"{entry['wire_spice'] * 1e12:7.1f}")
            continue
        report.append(f"#   {stage_entry.instance:6} {stage_entry.cell:12} {stage_entry.input}->{stage_entry.output:3} "
                      f"{stage_entry.input_edge:4} wire {entry['wire_sta'] * 1e12:6.1f} {entry['wire_spice'] * 1e12:6.1f}"
                      f"  cell {entry['cell_sta'] * 1e12:7.1f} {entry['cell_spice'] * 1e12:7.1f}")
    report.append(f"# the last stage alone, {stage.instance} ({stage.cell} {stage.input}->{stage.output}, "
                  f"{' '.join(f'{pin}={level}' for pin, level in sides.items())}) at the path deck's slew "
                  f"{slew * 1e12:.1f} ps and load {external * 1e15:.2f} fF: {single * 1e12:.1f} ps against "
                  f"{in_path * 1e12:.1f} ps in the path deck ({stage_error:+.2f}%)")
    report.append(f"# ngspice: path deck {path_seconds:.1f} s ({vectors} vectors, {len(results)} edges), "
                  f"single-cell deck {stage_seconds:.1f} s")
    if abs(single - in_path) > bound:
        raise PathsError(f"the single-cell run of {stage.instance} differs from the path deck by "
                         f"{(single - in_path) * 1e12:+.1f} ps, past {bound * 1e12:.1f} ps:\n" + "\n".join(report))
    report.append(f"worst_error_pct = {abs(chosen.error):.6g}")
    return report
