import math
from dataclasses import dataclass

from . import decks

# inputs that a rule takes unless it names its own; a point outside them is refused, never clamped
SHORTEST_RAMP = 1e-12
LONGEST_RAMP = 100e-9
SMALLEST_TRANSITION = 1e-12
LARGEST_TRANSITION = 100e-9

# ngspice's own defaults
DEFAULT_RELTOL = 1e-3
DEFAULT_TRTOL = 7.0
DEFAULT_CHGTOL = 1e-14

# how a measured crossing is read between two time points
CROSSINGS = ("linear", "cubic")


class StepError(Exception):
    pass


@dataclass(frozen=True)
class StepRule:
    """How ngspice steps one transient.

    kind "fixed" gives tran a step of max(floor, transition / divisions), which also caps its own step.
    kind "bounded" lets ngspice choose the step under
    tmax = max(floor, transition / divisions, ramp / ramp_divisions).
    kind "constant" caps the step at floor.
    crossing "linear" takes meas's straight line between the two time points around an output crossing,
    "cubic" the cubic through the four nearest (crossing.py).
    """
    name: str
    kind: str
    divisions: float
    floor: float = 0.0
    ramp_divisions: float = math.inf
    reltol: float = DEFAULT_RELTOL
    trtol: float = DEFAULT_TRTOL
    chgtol: float = DEFAULT_CHGTOL
    shortest_ramp: float = SHORTEST_RAMP
    longest_ramp: float = LONGEST_RAMP
    smallest_transition: float = SMALLEST_TRANSITION
    largest_transition: float = LARGEST_TRANSITION
    crossing: str = "linear"

    def __post_init__(self):
        if self.crossing not in CROSSINGS:
            raise StepError(f"step rule {self.name}: crossing {self.crossing!r} is not one of {', '.join(CROSSINGS)}")

    def maximum_step(self, ramp, transition):
        if not self.shortest_ramp <= ramp <= self.longest_ramp:
            raise StepError(f"step rule {self.name}: input ramp {ramp:.4g} s lies outside "
                            f"{self.shortest_ramp:.4g} to {self.longest_ramp:.4g} s")
        if not self.smallest_transition <= transition <= self.largest_transition:
            raise StepError(f"step rule {self.name}: expected transition {transition:.4g} s lies outside "
                            f"{self.smallest_transition:.4g} to {self.largest_transition:.4g} s")
        if self.kind == "fixed":
            return max(self.floor, transition / self.divisions)
        if self.kind == "constant":
            return self.floor
        if self.kind == "bounded":
            return max(self.floor, transition / self.divisions, ramp / self.ramp_divisions)
        raise StepError(f"step rule {self.name}: unknown kind {self.kind}")

    def lines(self, ramp, transition, stop):
        """Control lines for one transient that ends at stop."""
        step = self.maximum_step(ramp, transition)
        if self.kind == "fixed":
            tran = f"tran {decks.number(step)} {decks.number(stop)}"
        else:
            tran = f"tran {decks.number(step)} {decks.number(stop)} 0 {decks.number(step)}"

        # options stay set for later points of the same deck, so every rule sets all three
        option = (f"option reltol={decks.number(self.reltol)} trtol={decks.number(self.trtol)} "
                  f"chgtol={decks.number(self.chgtol)}")
        return [f"* step rule {self.name}", option, tran]


# ramps and transitions that the flow asks for: slews and output transitions to the 5 ns of the kit's
# slow tables, studied to 5 ns slews and 6.5 ns outputs (doc/time_step.rst)
FLOW_LIMITS = {"shortest_ramp": 10e-12, "longest_ramp": 9e-9,
               "smallest_transition": 5e-12, "largest_transition": 8e-9}

# The fine rules lower reltol to 1e-4, which tightens both the Newton tolerance and the charge error that
# the truncation-error control allows on every node. They can then take a looser trtol and a longer tmax
# than the tight rules.
FINE = {"reltol": 1e-4, "trtol": 0.3, "chgtol": 1e-16}
FINER = {"reltol": 1e-4, "trtol": 0.2, "chgtol": 1e-16}

# The cubic rules read each output crossing off the cubic through the four nearest time points. The
# straight line of meas bends away from the edge by the square of the step, the cubic by its fourth power,
# so these rules leave the step to ngspice's own control at a looser trtol and cap it only at T and R / 5.
CUBIC = {"reltol": 1e-4, "chgtol": 1e-16, "crossing": "cubic"}

# The tight rules lower chgtol from 1e-14 C, which lies far above the charge of a femtofarad output
# node, so that ngspice's own control shortens the step on a light load's edge instead of leaving it to tmax.
RULES = {rule.name: rule for rule in (
    StepRule("fixed", "fixed", divisions=25, floor=0.2e-12),
    StepRule("reference", "constant", divisions=1, floor=0.05e-12, reltol=1e-5),
    StepRule("reference_long", "bounded", divisions=2000, ramp_divisions=20000, floor=0.05e-12, reltol=1e-5),
    StepRule("bounded_50", "bounded", divisions=50, ramp_divisions=50, **FLOW_LIMITS),
    StepRule("edge_50_200", "bounded", divisions=50, ramp_divisions=200, **FLOW_LIMITS),
    StepRule("edge_40_150", "bounded", divisions=40, ramp_divisions=150, **FLOW_LIMITS),
    StepRule("tight_12", "bounded", divisions=12, ramp_divisions=12, trtol=0.07, chgtol=1e-17, **FLOW_LIMITS),
    StepRule("tight_6_50", "bounded", divisions=6, ramp_divisions=50, trtol=0.07, chgtol=1e-17, **FLOW_LIMITS),
    StepRule("tight_6_200", "bounded", divisions=6, ramp_divisions=200, trtol=0.07, chgtol=1e-17, **FLOW_LIMITS),
    StepRule("tight_6_400", "bounded", divisions=6, ramp_divisions=400, trtol=0.07, chgtol=1e-17, **FLOW_LIMITS),
    StepRule("tight_8_400", "bounded", divisions=8, ramp_divisions=400, trtol=0.07, chgtol=1e-17, **FLOW_LIMITS),
    StepRule("tight_10_400", "bounded", divisions=10, ramp_divisions=400, trtol=0.07, chgtol=1e-17, **FLOW_LIMITS),
    StepRule("fine_2_200", "bounded", divisions=2, ramp_divisions=200, **FINE, **FLOW_LIMITS),
    StepRule("fine_3_200", "bounded", divisions=3, ramp_divisions=200, **FINE, **FLOW_LIMITS),
    StepRule("finer_3_200", "bounded", divisions=3, ramp_divisions=200, **FINER, **FLOW_LIMITS),
    StepRule("cubic_07", "bounded", divisions=1, ramp_divisions=5, trtol=0.7, **CUBIC, **FLOW_LIMITS),
    StepRule("cubic_10", "bounded", divisions=1, ramp_divisions=5, trtol=1.0, **CUBIC, **FLOW_LIMITS),
    StepRule("cubic_15", "bounded", divisions=1, ramp_divisions=5, trtol=1.5, **CUBIC, **FLOW_LIMITS),
)}

# the rule that the tables use, and each rule's worst error against the reference as a share of the
# arc bound, delay and slew together, the largest over the runs of the study in doc/time_step.rst
DEFAULT = "cubic_07"
MEASURED_ERROR = {
    "fixed": 0.1310,
    "bounded_50": 2.4050,
    "edge_50_200": 0.1253,
    "edge_40_150": 0.2040,
    "tight_12": 0.3020,
    "tight_6_50": 0.3460,
    "tight_6_200": 0.1155,
    "tight_6_400": 0.1155,
    "tight_8_400": 0.0983,
    "tight_10_400": 0.0900,
    "fine_2_200": 0.1135,
    "fine_3_200": 0.0887,
    "finer_3_200": 0.0701,
    "cubic_07": 0.0873,
    "cubic_10": 0.1115,
    "cubic_15": 0.1378,
}


def rule(name=None):
    name = name or DEFAULT
    try:
        return RULES[name]
    except KeyError:
        raise StepError(f"no step rule {name}; known: {', '.join(sorted(RULES))}")
