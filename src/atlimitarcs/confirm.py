import itertools

from . import decks
from .pool import Job, Point
from .recognise import vector_index

SEGMENT = 2e-9
FLOAT_SEGMENT = 60e-9
EDGE = 20e-12
LOAD = 1e-15
PULL = 1e6
PULL_LOW = 0.3
PULL_HIGH = 0.7
TOLERANCE = 0.1


class ConfirmError(Exception):
    pass


def vector_name(cell, values):
    return " ".join(f"{pin}={values[pin]}" for pin in cell.inputs)


def vector_number(cell, values):
    return vector_index([values[pin] for pin in cell.inputs])


def sequence(cell):
    """Segments: every input toggled 0, 1, 0 in every state of the others."""
    segments = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, values))
            for level in (0, 1, 0):
                segments.append((pin, state, {**state, pin: level}))
    return segments


def _pwl(levels, length, vdd):
    words = ["0", decks.number(levels[0] * vdd)]
    for number in range(1, len(levels)):
        if levels[number] != levels[number - 1]:
            start = number * length
            words += [decks.number(start), decks.number(levels[number - 1] * vdd),
                      decks.number(start + EDGE), decks.number(levels[number] * vdd)]
    return f"pwl({' '.join(words)})"


def build(cell, corner):
    segments = sequence(cell)
    floating = any(cell.three_state.get(output) for output in cell.outputs)
    length = FLOAT_SEGMENT if floating else SEGMENT
    vdd = corner.vdd
    inputs = "\n".join(f"v_{pin} {pin} 0 {_pwl([vector[pin] for _, _, vector in segments], length, vdd)}"
                       for pin in cell.inputs)
    loads = [f"cload_{output} {output} 0 {decks.number(LOAD)}" for output in cell.outputs]
    if floating:
        halves = []
        for number in range(len(segments)):
            halves += [PULL_LOW, PULL_HIGH]
        loads.append(f"v_pull pull 0 {_pwl(halves, length / 2, vdd)}")
        loads += [f"rpull_{output} {output} pull {decks.number(PULL)}" for output in cell.outputs]
    models, includes = decks.models(corner)
    title = f"{cell.name} {corner.name} confirmation"
    fixed = decks.template("confirm.sp").substitute(
        title=title, models=models, temp=decks.number(corner.temp),
        netlist=decks.netlist(cell.subckt), supplies=decks.supplies(cell.subckt, vdd),
        inputs=inputs, ports=decks.ports(cell.subckt), cell=cell.subckt.name, loads="\n".join(loads))

    stop = len(segments) * length
    lines = [f"tran {decks.number(EDGE / 4)} {decks.number(stop)}"]
    names = []
    for number in range(len(segments)):
        start, end = number * length, (number + 1) * length
        for output in cell.outputs:
            measures = [(f"end_{number}_{output}", f"find v({output}) at={decks.number(end - EDGE)}"),
                        (f"high_{number}_{output}", f"max v({output}) from={decks.number(start)} to={decks.number(end)}"),
                        (f"low_{number}_{output}", f"min v({output}) from={decks.number(start)} to={decks.number(end)}")]
            if floating:
                measures.append((f"middle_{number}_{output}",
                                 f"find v({output}) at={decks.number(start + length / 2 - EDGE)}"))
            for name, text in measures:
                lines.append(f"meas tran {name} {text}")
                names.append(name)
    lines += [f'echo "{name} = $&{name}"' for name in names]
    lines.append("destroy all")
    return (Job(fixed, [Point("\n".join(lines), names, "every vector")], includes + [cell.subckt.path], title,
                corner.name), segments)


def judge(cell, corner, segments, values):
    """Compare every settled level and every held output with the recognised truth table."""
    vdd = corner.vdd
    margin = TOLERANCE * vdd
    for number, (pin, state, vector) in enumerate(segments):
        index = vector_number(cell, vector)
        for output in cell.outputs:
            expected = cell.truth[output][index]
            end = values[f"end_{number}_{output}"]
            where = f"{cell.name} {corner.name}: {output} at {vector_name(cell, vector)}"
            if expected == "Z":
                middle = values[f"middle_{number}_{output}"]
                if abs(middle - PULL_LOW * vdd) > margin or abs(end - PULL_HIGH * vdd) > margin:
                    raise ConfirmError(f"{where} does not follow the weak pull "
                                       f"({middle:.3f} V, {end:.3f} V); recognition says Z")
                continue
            rail = vdd if expected == "1" else 0.0
            if abs(end - rail) > margin:
                raise ConfirmError(f"{where} settles at {end:.3f} V; recognition says {expected}")
            previous = segments[number - 1][2] if number % 3 else None
            if previous is not None and cell.truth[output][vector_number(cell, previous)] == expected:
                high = values[f"high_{number}_{output}"]
                low = values[f"low_{number}_{output}"]
                if max(abs(high - rail), abs(low - rail)) > margin:
                    raise ConfirmError(f"{where} leaves its rail ({low:.3f} V to {high:.3f} V) "
                                       f"while {pin} switches outside its arcs")


def check_senses(cell):
    for arc in cell.arcs:
        for state, (low, high) in zip(arc.states, arc.levels):
            if arc.kind != "combinational":
                continue
            follows = (low, high) == ("0", "1")
            if arc.sense == "positive_unate" and not follows or arc.sense == "negative_unate" and follows:
                raise ConfirmError(f"{cell.name}: {arc.input}->{arc.output} {arc.sense} "
                                   f"but the output goes {low} to {high} in state {state}")


def confirm(cell, corner):
    check_senses(cell)
    job, segments = build(cell, corner)
    results = yield [job]
    judge(cell, corner, segments, results[0][0])
    return len(segments)
