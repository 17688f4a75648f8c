from dataclasses import dataclass

SAMPLES = 4
BISECTIONS = 60
# how far meas's crossing may lie outside the interval of the sign change, as a share of its length
TOLERANCE = 1e-3


class CrossingError(ValueError):
    pass


def sample_lines(name, vector, level):
    """Control lines that echo the four time points around the crossing that meas stored in name, as
    offsets in time from it and in value from the level.

    meas reads a crossing off the straight line between two time points. The two points on either side
    let a cubic correct it, which keeps the error of a long step small where the edge bends. Every control
    line costs time (doc/runs/control_cost.py), so one echo carries all eight values.
    """
    index = f"index_{name}"
    window = f"[{index} - 2, {index} + 1]"
    return [
        f"let {index} = mean(time le {name}) * length(time)",
        f"let {name}_time = time{window} - {name}",
        f"let {name}_level = {vector}{window} - {level}",
        f'echo "{name}_samples = $&{name}_time $&{name}_level"',
    ]


def measure_lines(name, vector, level, condition, cubic, variable=False):
    """A meas line that stores the crossing of vector through level in name, with its samples if cubic.
    A variable level is the name of a vector, which meas reads through $&."""
    lines = [f"meas tran {name} when {vector}={'$&' if variable else ''}{level} {condition}"]
    return lines + sample_lines(name, vector, level) if cubic else lines


def sample_names(name):
    return [f"{name}_samples_{k}" for k in range(2 * SAMPLES)]


def cubic_root(times, levels):
    """Offset of the root of the cubic through four points, in the interval that holds meas's crossing.

    meas's crossing sits at offset 0, normally between the middle two points. When it falls on a time
    point, rounding can put it at the end of the interval before or after, so the sign change nearest to 0
    is taken, and it must lie within a thousandth of its interval's length of 0.
    """
    if len(times) != SAMPLES or len(levels) != SAMPLES:
        raise CrossingError(f"{len(times)} times and {len(levels)} levels, not {SAMPLES} of each")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise CrossingError(f"time points {times} do not rise")
    changes = [k for k in range(SAMPLES - 1) if levels[k] * levels[k + 1] <= 0 and levels[k] != levels[k + 1]]
    if not changes:
        raise CrossingError(f"no crossing between levels {', '.join(f'{level:.4g}' for level in levels)} V")

    def distance(k):
        return max(times[k] - 0.0, 0.0 - times[k + 1], 0.0)

    nearest = min(changes, key=distance)
    low, high = times[nearest], times[nearest + 1]
    if distance(nearest) > TOLERANCE * (high - low):
        raise CrossingError(f"the crossing lies outside the interval {low:.4g} to {high:.4g} s that holds offset 0")

    def cubic(x):
        total = 0.0
        for k, (at, level) in enumerate(zip(times, levels)):
            term = level
            for m, other in enumerate(times):
                if m != k:
                    term *= (x - other) / (at - other)
            total += term
        return total

    if levels[nearest] == 0.0:
        return low
    if levels[nearest + 1] == 0.0:
        return high
    rising = levels[nearest + 1] > levels[nearest]
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if (cubic(middle) < 0.0) == rising:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def shift(values, name):
    """How far the cubic moves the crossing that meas stored in name."""
    try:
        times = [values[f"{name}_samples_{k}"] for k in range(SAMPLES)]
        levels = [values[f"{name}_samples_{SAMPLES + k}"] for k in range(SAMPLES)]
    except KeyError as error:
        raise CrossingError(f"{name}: no sample {error.args[0]}")
    try:
        return cubic_root(times, levels)
    except CrossingError as error:
        raise CrossingError(f"{name}: {error}")


@dataclass(frozen=True)
class Refinement:
    """Moves each result by the cubic's shift of the crossings it was made from: terms holds, for every
    result, pairs of a crossing and its sign (+1 for the later time of a difference, -1 for the earlier)."""
    terms: tuple

    def __call__(self, values):
        result = dict(values)
        for name, parts in self.terms:
            result[name] = values[name] + sum(sign * shift(values, crossing) for crossing, sign in parts)
        return result

    def names(self):
        crossings = sorted({crossing for _, parts in self.terms for crossing, _ in parts})
        return [name for crossing in crossings for name in sample_names(crossing)]
