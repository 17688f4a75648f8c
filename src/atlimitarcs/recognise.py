from dataclasses import dataclass

import sympy
from sympy.logic import SOPform

MAX_INPUTS = 10
SETTLE_SWEEPS = 32


class RecognitionError(Exception):
    pass


@dataclass
class Arc:
    input: str
    output: str
    kind: str
    sense: str
    states: list
    levels: list


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    rails: dict
    truth: dict
    functions: dict
    three_state: dict
    arcs: list
    subckt: object


class _UnionFind:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def union(self, first, second):
        self.parent[self.find(first)] = self.find(second)


@dataclass
class _Switch:
    name: str
    kind: str
    gate: str
    ends: tuple


@dataclass
class _Group:
    nodes: list
    switches: list


@dataclass
class _Stage:
    groups: list
    nodes: list
    cyclic: bool


def vector_values(vector, count):
    return [(vector >> (count - 1 - index)) & 1 for index in range(count)]


def vector_index(values):
    index = 0
    for value in values:
        index = (index << 1) | value
    return index


def describe(inputs, vector):
    if not inputs:
        return "(no inputs)"
    return " ".join(f"{name}={value}" for name, value in zip(inputs, vector_values(vector, len(inputs))))


def when(state):
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def sdf_cond(state):
    return " && ".join(f"{name} == 1'b{value}" for name, value in state.items())


def _wires(subckt):
    wires = _UnionFind()
    for net in subckt.pins:
        wires.find(net)
    for element in subckt.elements:
        if element.kind == "R":
            wires.union(*element.nodes)

    # a class takes the name of its pin, if it holds one
    names = {}
    for pin in subckt.pins:
        root = wires.find(pin)
        if root in names:
            raise RecognitionError(f"{subckt.name}: pins {names[root]} and {pin} are joined by resistors")
        names[root] = pin
    return lambda net: names.get(wires.find(net), wires.find(net))


def _neighbours(switches):
    neighbours = {}
    for switch in switches:
        first, second = switch.ends
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    return neighbours


def _classify(subckt, switches, canonical):
    rails = {canonical(pin): level for pin, level in subckt.rails.items()}
    signal = [pin for pin in subckt.pins if pin not in subckt.rails]
    gates = {switch.gate for switch in switches}
    neighbours = _neighbours(switches)

    # outputs are the pins that a channel path from a rail reaches without crossing another pin
    reached = set(rails)
    pending = list(rails)
    while pending:
        for other in neighbours.get(pending.pop(), ()):
            if other not in reached:
                reached.add(other)
                if other not in signal:
                    pending.append(other)

    inputs, outputs = [], []
    for pin in signal:
        if pin not in gates and pin not in neighbours:
            raise RecognitionError(f"{subckt.name}: pin {pin} is connected to no device")
        (outputs if pin in reached else inputs).append(pin)
    return rails, inputs, outputs


def _refuse_pass_outputs(subckt, switches, rails, inputs, outputs):
    """An input reached from an output through channels would load the output's net unseen by Liberty."""
    neighbours = _neighbours(switches)
    for output in outputs:
        reached, pending = {output}, [output]
        while pending:
            for other in neighbours.get(pending.pop(), ()):
                if other in reached or other in rails:
                    continue
                reached.add(other)
                if other in inputs:
                    raise RecognitionError(f"{subckt.name}: output {output} reaches input {other} through "
                                           f"channels; a restoring stage must drive {output}")
                if other not in outputs:
                    pending.append(other)


def _stages(switches, sources):
    channels = _UnionFind()
    bridges = []
    for switch in switches:
        nodes = [net for net in switch.ends if net not in sources]
        if not nodes:
            bridges.append(switch)
            continue
        for node in nodes:
            channels.find(node)
        if len(nodes) == 2:
            channels.union(*nodes)

    groups = {}
    for switch in switches:
        nodes = [net for net in switch.ends if net not in sources]
        if nodes:
            root = channels.find(nodes[0])
            group = groups.setdefault(root, _Group([], []))
            group.switches.append(switch)
            for node in nodes:
                if node not in group.nodes:
                    group.nodes.append(node)

    owner = {node: root for root, group in groups.items() for node in group.nodes}
    needs = {
        root: {owner[switch.gate] for switch in group.switches if switch.gate in owner}
        for root, group in groups.items()
    }

    # groups that reach each other through gates settle together
    reach = {}
    for root in groups:
        found, pending = set(), list(needs[root])
        while pending:
            other = pending.pop()
            if other not in found:
                found.add(other)
                pending.extend(needs[other])
        reach[root] = found
    members = {
        root: [other for other in groups if other == root or (other in reach[root] and root in reach[other])]
        for root in groups
    }

    # gate dependencies, first come first served among the ready stages
    stages = []
    done = set()
    while len(done) < len(groups):
        ready = []
        for root in groups:
            loop = members[root]
            if root in done or loop[0] != root:
                continue
            if set().union(*(needs[member] for member in loop)) - set(loop) <= done:
                ready.append(loop)
        for loop in ready:
            cyclic = len(loop) > 1 or loop[0] in needs[loop[0]]
            nodes = [node for member in loop for node in groups[member].nodes]
            stages.append(_Stage([groups[member] for member in loop], nodes, cyclic))
            done.update(loop)
    return stages, bridges


def _conducts(switch, gate):
    return gate == (1 if switch.kind == "n" else 0)


def _levels(group, values, sources):
    joined = _UnionFind()
    reached = {}
    for node in group.nodes:
        joined.find(node)
    for switch in group.switches:
        if not _conducts(switch, values[switch.gate]):
            continue
        first, second = switch.ends
        if first in sources and second not in sources:
            first, second = second, first
        if second in sources:
            reached.setdefault(first, set()).add(values[second])
        else:
            joined.union(first, second)

    found = {}
    for node, levels in reached.items():
        found.setdefault(joined.find(node), set()).update(levels)
    result = {}
    for node in group.nodes:
        levels = found.get(joined.find(node), ())
        result[node] = "X" if len(levels) == 2 else next(iter(levels)) if levels else "Z"
    return result


def _settle(stage, values, sources, stop):
    # a gate at X or Z leaves its switch open until the stage settles, so a write can overpower a keeper
    settled = {}
    for start in (0, 1):
        trial = dict(values)
        trial.update(dict.fromkeys(stage.nodes, start))
        for _ in range(SETTLE_SWEEPS):
            changed = []
            for group in stage.groups:
                for node, level in _levels(group, trial, sources).items():
                    if trial[node] != level:
                        trial[node] = level
                        changed.append(node)
            if not changed:
                break
        else:
            stop(f"the switch network does not settle (node {changed[0]} still changes after "
                 f"{SETTLE_SWEEPS} sweeps from all nodes at {start})")
        settled[start] = {node: trial[node] for node in stage.nodes}

    # storage, where the two starts settle apart
    for node in stage.nodes:
        if settled[0][node] != settled[1][node]:
            stop(f"sequential cells are not supported yet (node {node} settles at {settled[0][node]} "
                 f"from all nodes at 0 and at {settled[1][node]} from all nodes at 1)")
    return settled[0]


def _evaluate(cell_name, inputs, vector, rails, stages, bridges, gate_nets):
    values = dict(rails)
    for name, value in zip(inputs, vector_values(vector, len(inputs))):
        values[name] = value
    sources = set(values)

    def stop(text):
        raise RecognitionError(f"{cell_name}: vector {describe(inputs, vector)}: {text}")

    for stage in stages:
        if stage.cyclic:
            values.update(_settle(stage, values, sources, stop))
        else:
            values.update(_levels(stage.groups[0], values, sources))
        for node in stage.nodes:
            if values[node] == "X":
                stop(f"node {node} is driven to both 1 and 0")
            if values[node] == "Z" and node in gate_nets:
                stop(f"node {node} floats and drives a gate")

    for switch in bridges:
        first, second = switch.ends
        if _conducts(switch, values[switch.gate]) and values[first] != values[second]:
            stop(f"{switch.name} joins {first} and {second} at different levels")
    return values


def _support(inputs, table):
    count = len(inputs)
    support = []
    for index, name in enumerate(inputs):
        bit = 1 << (count - 1 - index)
        if any(table[vector] != table[vector | bit] for vector in range(1 << count) if not vector & bit):
            support.append(name)
    return support


def _sop(inputs, table, wanted, dontcare=()):
    support = _support(inputs, table)
    positions = [inputs.index(name) for name in support]
    count = len(inputs)

    def project(vector):
        values = vector_values(vector, count)
        return tuple(values[position] for position in positions)

    ones = sorted({project(vector) for vector, value in enumerate(table) if value in wanted})
    free = sorted({project(vector) for vector, value in enumerate(table) if value in dontcare})
    others = {project(vector) for vector, value in enumerate(table) if value not in wanted and value not in dontcare}
    if not ones:
        return "0"
    if not others:
        return "1"
    symbols = [sympy.Symbol(name) for name in support]
    expression = SOPform(symbols, [list(term) for term in ones], [list(term) for term in free])
    return liberty_expression(expression, inputs)


def liberty_expression(expression, inputs):
    order = {name: index for index, name in enumerate(inputs)}

    def literal(term):
        if isinstance(term, sympy.Not):
            return (order[term.args[0].name], 0), f"!{term.args[0].name}"
        return (order[term.name], 1), term.name

    def product(term):
        factors = sorted(literal(factor) for factor in (term.args if isinstance(term, sympy.And) else (term,)))
        text = "&".join(text for _, text in factors)
        return [key for key, _ in factors], f"({text})" if len(factors) > 1 else text

    if expression is sympy.true:
        return "1"
    if expression is sympy.false:
        return "0"
    terms = expression.args if isinstance(expression, sympy.Or) else (expression,)
    return " | ".join(text for _, text in sorted(product(term) for term in terms))


def _arcs(inputs, output, table):
    arcs = []
    for index, name in enumerate(inputs):
        others = inputs[:index] + inputs[index + 1:]
        driven, switching = ([], []), ([], [])
        for side in range(1 << len(others)):
            state = dict(zip(others, vector_values(side, len(others))))
            low = [state[other] if other != name else 0 for other in inputs]
            high = [state[other] if other != name else 1 for other in inputs]
            levels = (table[vector_index(low)], table[vector_index(high)])
            if levels[0] == levels[1]:
                continue
            bucket = driven if "Z" not in levels else switching
            bucket[0].append(state)
            bucket[1].append(levels)

        if driven[0]:
            sense = joined_sense("combinational", driven[1])
            arcs.append(Arc(name, output, "combinational", sense, driven[0], driven[1]))

        if switching[0]:
            for kind in ("three_state_enable", "three_state_disable"):
                arcs.append(Arc(name, output, kind, joined_sense(kind, switching[1]), list(switching[0]),
                                list(switching[1])))
    return arcs


def state_sense(kind, levels):
    """The sense of an arc in one side state, from the output's levels at the input's 0 and 1."""
    low, high = levels
    if kind == "combinational":
        if (low, high) not in (("0", "1"), ("1", "0")):
            raise RecognitionError(f"levels {low}{high} are not a combinational arc")
        return "positive_unate" if high == "1" else "negative_unate"

    # enable follows the edge into the driven level, disable the edge out of it
    if sorted((low, high)) not in (["0", "Z"], ["1", "Z"]):
        raise RecognitionError(f"levels {low}{high} are not a three-state arc")
    enabled_by_rise = low == "Z"
    if kind == "three_state_enable":
        return "positive_unate" if enabled_by_rise else "negative_unate"
    if kind == "three_state_disable":
        return "negative_unate" if enabled_by_rise else "positive_unate"
    raise RecognitionError(f"{kind} is not an arc kind")


def joined_sense(kind, levels):
    """The sense over all side states: one sense where every state agrees, else non_unate."""
    senses = {state_sense(kind, state_levels) for state_levels in levels}
    return senses.pop() if len(senses) == 1 else "non_unate"


def recognise(subckt):
    canonical = _wires(subckt)
    switches = []
    for device in subckt.devices:
        ends = (canonical(device.drain), canonical(device.source))
        if ends[0] != ends[1]:
            switches.append(_Switch(device.name, device.kind, canonical(device.gate), ends))

    rails, inputs, outputs = _classify(subckt, switches, canonical)
    if not outputs:
        raise RecognitionError(f"{subckt.name}: no output pin is driven from a rail")
    if len(inputs) > MAX_INPUTS:
        raise RecognitionError(
            f"{subckt.name}: {len(inputs)} inputs, but recognition enumerates at most {MAX_INPUTS} "
            f"({1 << MAX_INPUTS} vectors)"
        )

    _refuse_pass_outputs(subckt, switches, rails, inputs, outputs)
    stages, bridges = _stages(switches, set(rails) | set(inputs))
    gate_nets = {switch.gate for switch in switches}
    known = set(rails) | set(inputs) | {node for stage in stages for node in stage.nodes}
    for switch in switches:
        if switch.gate not in known:
            raise RecognitionError(f"{subckt.name}: gate of {switch.name} ({switch.gate}) has no level")

    truth = {output: [] for output in outputs}
    for vector in range(1 << len(inputs)):
        values = _evaluate(subckt.name, inputs, vector, rails, stages, bridges, gate_nets)
        for output in outputs:
            truth[output].append(str(values[output]))

    functions, three_state, arcs = {}, {}, []
    for output in outputs:
        table = truth[output]
        if all(value == "Z" for value in table):
            raise RecognitionError(f"{subckt.name}: output {output} is never driven")
        functions[output] = _sop(inputs, table, {"1"}, {"Z"})
        three_state[output] = _sop(inputs, table, {"Z"}) if "Z" in table else None
        arcs.extend(_arcs(inputs, output, table))

    return Cell(subckt.name, inputs, outputs, dict(subckt.rails), truth, functions, three_state, arcs, subckt)


def format_cell(cell):
    lines = [
        f"cell {cell.name}",
        f"  inputs  {' '.join(cell.inputs) or '(none)'}",
        f"  outputs {' '.join(cell.outputs)}",
        f"  rails   {' '.join(f'{name}={level}' for name, level in cell.rails.items())}",
    ]
    for output in cell.outputs:
        lines.append(f"  pin {output}")
        lines.append(f"    function     {cell.functions[output]}")
        lines.append(f"    three_state  {cell.three_state[output] or 'none'}")
        for arc in cell.arcs:
            if arc.output != output:
                continue
            states = ", ".join(
                f"{when(state) or 'always'} ({low}->{high})" for state, (low, high) in zip(arc.states, arc.levels)
            )
            lines.append(f"    {arc.input} -> {arc.output}  {arc.kind}  {arc.sense}  {states}")
    return "\n".join(lines) + "\n"
