import itertools
import math
from dataclasses import dataclass

from . import decks
from .pool import Job, Point
from .recognise import vector_index

SEGMENT = 2e-9
# a vector of the held walk lasts half an arc segment, because the walk sets the length of the deck
HELD_SEGMENT = 1e-9
FLOAT_SEGMENT = 60e-9
EDGE = 20e-12
LOAD = 1e-15
PULL = 1e6
PULL_LOW = 0.3
PULL_HIGH = 0.7
TOLERANCE = 0.1
# the held walk grows as n 4^n with n inputs, so a deck longer than this is refused before it is written
MAX_SEGMENTS = 4096


class ConfirmError(Exception):
    pass


@dataclass(frozen=True)
class Segment:
    """One input vector of the deck. pin, held, previous and before are set where exactly one input
    switched into it: held names the outputs that the truth table keeps through that switch."""
    vector: dict
    length: float
    pin: str = None
    held: tuple = ()
    previous: dict = None
    before: dict = None


@dataclass(frozen=True)
class Excursion:
    """The largest departure of a held output from its rail, towards the delay threshold or away from it."""
    output: str
    volts: float
    share: float
    vector: str
    pin: str
    previous: str
    before: str

    def describe(self):
        return f"{self.output} at {self.vector} as {self.pin} switches from {self.previous} after {self.before}"

    def report(self):
        return {"output": self.output, "volts": self.volts, "share": self.share, "vector": self.vector,
                "input": self.pin, "from": self.previous, "after": self.before}


@dataclass(frozen=True)
class Confirmed:
    segments: int
    excursion: Excursion

    def held_line(self):
        if self.excursion is None:
            return "no output is held while an input switches"
        return (f"held outputs within {self.excursion.share * 100:.1f}% of VDD of their rail "
                f"({self.excursion.describe()})")


def vector_name(cell, values):
    return " ".join(f"{pin}={values[pin]}" for pin in cell.inputs)


def vector_number(cell, values):
    return vector_index([values[pin] for pin in cell.inputs])


def vector_values(cell, number):
    width = len(cell.inputs)
    return {pin: (number >> (width - 1 - position)) & 1 for position, pin in enumerate(cell.inputs)}


def floating(cell, values):
    index = vector_number(cell, values)
    return any(cell.truth[output][index] == "Z" for output in cell.outputs)


def held_outputs(cell, first, second):
    """Outputs driven at the same level at both vector numbers."""
    return tuple(output for output in cell.outputs
                 if cell.truth[output][first] == cell.truth[output][second] != "Z")


def held_toggles(cell):
    """Every switch of one input between two vector numbers that holds some output."""
    width = len(cell.inputs)
    toggles = []
    for first in range(1 << width):
        for position in range(width):
            second = first ^ (1 << (width - 1 - position))
            if held_outputs(cell, first, second):
                toggles.append((first, second))
    return toggles


def sequence(cell):
    """Vectors of the arcs: every input toggled 0, 1, 0 in every state of the others."""
    vectors = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, values))
            for level in (0, 1, 0):
                vectors.append({**state, pin: level})
    return vectors


def held_walk(cell, history):
    """Vector numbers that run every held toggle after every vector of the cell as the one before it.

    A toggle v to v' is covered where the walk passes u, v, v' in a row. The walk continues the history
    and appends, in this order of preference, a vector that closes an open triple with its last two
    vectors, the v and v' of an open triple whose u is its last vector, or the whole of the first open
    triple.
    """
    toggles = held_toggles(cell)
    onward = {}
    for first, second in toggles:
        onward.setdefault(first, []).append(second)
    vectors = range(1 << len(cell.inputs))
    open_after = {before: set(toggles) for before in vectors}
    walk = list(history)
    for number in range(2, len(walk)):
        open_after[walk[number - 2]].discard((walk[number - 1], walk[number]))
    added = []

    def visit(number):
        if len(walk) >= 2:
            open_after[walk[-2]].discard((walk[-1], number))
        walk.append(number)
        added.append(number)

    def closing(first, second):
        return sum((second, third) in open_after[first] for third in onward.get(second, []))

    while any(open_after.values()):
        if len(walk) >= 2:
            last = walk[-1]
            following = [second for second in onward.get(last, []) if (last, second) in open_after[walk[-2]]]
            if following:
                visit(min(following, key=lambda second: (-closing(last, second), second)))
                continue
        if walk and open_after[walk[-1]]:
            for number in min(open_after[walk[-1]]):
                visit(number)
            continue
        before = min(number for number in vectors if open_after[number])
        for number in (before, *min(open_after[before])):
            visit(number)
    return added


def plan(cell):
    """The arc sequence and then the held walk, each vector with its length and the switch into it."""
    vectors = sequence(cell)
    numbers = [vector_number(cell, values) for values in vectors]
    arcs = len(vectors)
    vectors += [vector_values(cell, number) for number in held_walk(cell, numbers)]
    if len(vectors) > MAX_SEGMENTS:
        raise ConfirmError(f"{cell.name}: the confirmation needs {len(vectors)} vectors, more than the limit of "
                           f"{MAX_SEGMENTS}")

    found = []
    for number, vector in enumerate(vectors):
        length = FLOAT_SEGMENT if floating(cell, vector) else SEGMENT if number < arcs else HELD_SEGMENT
        previous = vectors[number - 1] if number else None
        switched = [pin for pin in cell.inputs if previous and previous[pin] != vector[pin]]
        if len(switched) != 1:
            found.append(Segment(vector, length))
            continue
        # the deck starts from the operating point of its first vector, which stands before the first switch
        held = held_outputs(cell, vector_number(cell, previous), vector_number(cell, vector))
        found.append(Segment(vector, length, switched[0], held, previous, vectors[max(number - 2, 0)]))
    return found


def _pwl(changes, vdd):
    """A source that steps to each level at its time, over one EDGE."""
    words = ["0", decks.number(changes[0][1] * vdd)]
    for (_, old), (start, new) in zip(changes, changes[1:]):
        if new != old:
            words += [decks.number(start), decks.number(old * vdd),
                      decks.number(start + EDGE), decks.number(new * vdd)]
    return f"pwl({' '.join(words)})"


def build(cell, corner, segments=None):
    found = plan(cell) if segments is None else segments
    vdd = corner.vdd
    starts = list(itertools.accumulate((segment.length for segment in found), initial=0.0))
    inputs = []
    for pin in cell.inputs:
        levels = [(start, segment.vector[pin]) for start, segment in zip(starts, found)]
        inputs.append(f"v_{pin} {pin} 0 {_pwl(levels, vdd)}")
    loads = [f"cload_{output} {output} 0 {decks.number(LOAD)}" for output in cell.outputs]

    # the weak pull goes low for the first half of a vector with a Z output and rests high elsewhere
    if any(cell.three_state.get(output) for output in cell.outputs):
        pull = []
        for start, segment in zip(starts, found):
            if floating(cell, segment.vector):
                pull += [(start, PULL_LOW), (start + segment.length / 2, PULL_HIGH)]
            else:
                pull.append((start, PULL_HIGH))
        loads.append(f"v_pull pull 0 {_pwl(pull, vdd)}")
        loads += [f"rpull_{output} {output} pull {decks.number(PULL)}" for output in cell.outputs]
    models, includes = decks.models(corner)
    title = f"{cell.name} {corner.name} confirmation"
    fixed = decks.template("confirm.sp").substitute(
        title=title, models=models, temp=decks.number(corner.temp),
        netlist=decks.netlist(cell.subckt), supplies=decks.supplies(cell.subckt, vdd),
        inputs="\n".join(inputs), ports=decks.ports(cell.subckt), cell=cell.subckt.name, loads="\n".join(loads))

    lines = [f"tran {decks.number(EDGE / 4)} {decks.number(starts[-1])}"]
    names = []
    for number, segment in enumerate(found):
        start, end = starts[number], starts[number + 1]
        index = vector_number(cell, segment.vector)
        for output in cell.outputs:
            measures = [(f"end_{number}_{output}", f"find v({output}) at={decks.number(end - EDGE)}")]
            if cell.truth[output][index] == "Z":
                measures.append((f"middle_{number}_{output}",
                                 f"find v({output}) at={decks.number(start + segment.length / 2 - EDGE)}"))
            if output in segment.held:
                inward, outward = ("min", "max") if cell.truth[output][index] == "1" else ("max", "min")
                window = f"v({output}) from={decks.number(start)} to={decks.number(end)}"
                measures += [(f"held_{number}_{output}", f"{inward} {window}"),
                             (f"outward_{number}_{output}", f"{outward} {window}")]
            for name, text in measures:
                lines.append(f"meas tran {name} {text}")
                names.append(name)
    lines += [f'echo "{name} = $&{name}"' for name in names]
    lines.append("destroy all")
    return (Job(fixed, [Point("\n".join(lines), names, "every vector")], includes + [cell.subckt.path], title,
                corner.name), found)


def _measured(values, name, where):
    value = values.get(name)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConfirmError(f"{where}: measurement {name} is {'missing' if value is None else value}")
    return value


def judge(cell, corner, segments, values, threshold):
    """Compare every segment with the recognised truth table and return the largest held excursion.

    threshold is the delay threshold as a share of VDD. A held output that reaches it is refused.
    """
    vdd = corner.vdd
    margin = TOLERANCE * vdd
    level = threshold * vdd
    worst = None
    for number, segment in enumerate(segments):
        index = vector_number(cell, segment.vector)
        vector = vector_name(cell, segment.vector)
        for output in cell.outputs:
            expected = cell.truth[output][index]
            where = f"{cell.name} {corner.name}: {output} at {vector}"
            end = _measured(values, f"end_{number}_{output}", where)
            if expected == "Z":
                middle = _measured(values, f"middle_{number}_{output}", where)
                if abs(middle - PULL_LOW * vdd) > margin or abs(end - PULL_HIGH * vdd) > margin:
                    raise ConfirmError(f"{where} does not follow the weak pull "
                                       f"({middle:.3f} V, {end:.3f} V); recognition says Z")
                continue
            rail = vdd if expected == "1" else 0.0
            if abs(end - rail) > margin:
                raise ConfirmError(f"{where} settles at {end:.3f} V; recognition says {expected}")

            if output in segment.held:
                extreme = _measured(values, f"held_{number}_{output}", where)
                previous = vector_name(cell, segment.previous)
                before = vector_name(cell, segment.before)
                if (extreme <= level) if expected == "1" else (extreme >= level):
                    raise ConfirmError(f"{where} reaches {extreme:.3f} V, across the delay threshold "
                                       f"{level:.3f} V, as {segment.pin} switches from {previous} after {before}; "
                                       f"recognition holds it at {expected}")
                outward = _measured(values, f"outward_{number}_{output}", where)
                volts = max(abs(extreme - rail), abs(outward - rail))
                if worst is None or volts > worst.volts:
                    worst = Excursion(output, volts, volts / vdd, vector, segment.pin, previous, before)
    return worst


def check_senses(cell):
    for arc in cell.arcs:
        for state, (low, high) in zip(arc.states, arc.levels):
            if arc.kind != "combinational":
                continue
            follows = (low, high) == ("0", "1")
            if arc.sense == "positive_unate" and not follows or arc.sense == "negative_unate" and follows:
                raise ConfirmError(f"{cell.name}: {arc.input}->{arc.output} {arc.sense} "
                                   f"but the output goes {low} to {high} in state {state}")


def confirm(cell, corner, thresholds):
    check_senses(cell)
    job, found = build(cell, corner)
    results = yield [job]
    excursion = judge(cell, corner, found, results[0][0], thresholds.delay_output)
    return Confirmed(len(found), excursion)
