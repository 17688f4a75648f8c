from dataclasses import dataclass

from . import decks

# inputs that a rule takes; a point outside them is refused, never clamped
SHORTEST_RAMP = 1e-12
LONGEST_RAMP = 100e-9
SMALLEST_TRANSITION = 1e-12
LARGEST_TRANSITION = 100e-9

DEFAULT_RELTOL = 1e-3


class StepError(Exception):
    pass


@dataclass(frozen=True)
class StepRule:
    """How ngspice steps one transient.

    kind "fixed" gives tran a step of max(floor, transition / divisions), which also caps its own step.
    kind "bounded" lets ngspice choose the step under tmax = max(floor, basis(ramp, transition) / divisions).
    kind "constant" caps the step at floor.
    """
    name: str
    kind: str
    divisions: float
    floor: float = 0.0
    basis: str = "max"
    reltol: float = DEFAULT_RELTOL

    def maximum_step(self, ramp, transition):
        if not SHORTEST_RAMP <= ramp <= LONGEST_RAMP:
            raise StepError(f"step rule {self.name}: input ramp {ramp:.4g} s lies outside "
                            f"{SHORTEST_RAMP:.0e} to {LONGEST_RAMP:.0e} s")
        if not SMALLEST_TRANSITION <= transition <= LARGEST_TRANSITION:
            raise StepError(f"step rule {self.name}: expected transition {transition:.4g} s lies outside "
                            f"{SMALLEST_TRANSITION:.0e} to {LARGEST_TRANSITION:.0e} s")
        if self.kind == "fixed":
            return max(self.floor, transition / self.divisions)
        if self.kind == "constant":
            return self.floor
        if self.kind == "bounded":
            span = {"max": max, "min": min, "ramp": lambda r, t: r, "transition": lambda r, t: t}[self.basis]
            return max(self.floor, span(ramp, transition) / self.divisions)
        raise StepError(f"step rule {self.name}: unknown kind {self.kind}")

    def lines(self, ramp, transition, stop):
        """Control lines for one transient that ends at stop."""
        step = self.maximum_step(ramp, transition)
        if self.kind == "fixed":
            tran = f"tran {decks.number(step)} {decks.number(stop)}"
        else:
            tran = f"tran {decks.number(step)} {decks.number(stop)} 0 {decks.number(step)}"

        # the option stays set for later points of the same deck, so every rule sets it
        return [f"* step rule {self.name}", f"option reltol={decks.number(self.reltol)}", tran]


RULES = {rule.name: rule for rule in (
    StepRule("fixed", "fixed", divisions=25, floor=0.2e-12),
    StepRule("reference", "constant", divisions=1, floor=0.05e-12, reltol=1e-5),
)}

# the rule that the tables use, and its measured worst error as a share of the arc bound
DEFAULT = "fixed"
MEASURED_ERROR = {"fixed": None}


def rule(name=None):
    name = name or DEFAULT
    try:
        return RULES[name]
    except KeyError:
        raise StepError(f"no step rule {name}; known: {', '.join(sorted(RULES))}")
