import functools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import corners, decks, driver, spef, steps, tables
from .pool import Job

MATERIALS = ("metal", "swcnt")

# distributed line of equation (3) of "Design of n-Tier Multilevel Interconnect Architectures by Using Carbon
# Nanotube Interconnects" (Section II), one driver (s = 1)
DISTRIBUTED = 0.38
SEGMENTS = 20
FIT_LENGTHS = 3
FIT_ROUNDS = 4
FANOUT = 4
GROWTH_STEPS = 60
BISECTION_STEPS = 100
BISECTION_SHARE = 1e-9
FIRST_GUESS = 1e-6
FAR = "wire_far"
# ngspice refuses a zero resistor and sets it to 1e-12 ohm with a warning, so a line without resistance
# (metal contacts, a bundle no longer than its mean free path) takes 1 uohm, under 1e-20 s on any delay
LEAST_RESISTANCE = 1e-6

# bundle defaults: Table II of the n-tier document (d = 1 nm, beta = 1 and 1/3, lambda = 1.27 um at 300 K);
# the smaller metallic share is taken, as the bundle's resistance then is the larger
TUBE_DIAMETER = 1e-9
METALLIC_SHARE = 1 / 3
FREE_PATH = 1.27e-6
FREE_PATH_KELVIN = 300.0

# equations (4), (7) and the text after them: two conducting channels a metallic tube, with which equation (4)
# gives the 83.8 ohm of the example in Section III over its 77 tubes; c_q in F/m; 10 kohm of contact a tube
CHANNELS = 2
QUANTUM_RESISTANCE = 12.9e3
QUANTUM_CAPACITANCE = 193.7e-12
CONTACT_RESISTANCE = 10e3

# mean free path by equations (11) to (15) of the n-tier document (Section III, used again in Section VI)
ACOUSTIC_LENGTH = 4e5
OPTICAL_LENGTH = 56.0531
PHONON_ENERGY = 0.18
BOLTZMANN = 8.617333262e-5
ZERO_CELSIUS = 273.15

TOLERANCE = 1e-9


class WireError(Exception):
    pass


# inputs

@dataclass(frozen=True)
class Choice:
    layer: str
    material: str

    def __str__(self):
        return f"{self.layer}:{self.material}"


@dataclass(frozen=True)
class Bundle:
    """The bundle's inputs in SI units; the mean free path is the one at 300 K."""
    diameter: float = TUBE_DIAMETER
    share: float = METALLIC_SHARE
    free_path: float = FREE_PATH


def choices(text, layers):
    """LAYER:MATERIAL items of --wire, comma-separated, each once."""
    found = []
    for item in [word.strip() for word in text.split(",") if word.strip()]:
        layer, colon, material = item.partition(":")
        if not colon or not layer or not material:
            raise WireError(f"--wire {item}: expected LAYER:MATERIAL, for example li1:metal")
        if layer not in layers:
            raise WireError(f"--wire {item}: {layer} is not a routing layer of the kit's technology LEF "
                            f"({', '.join(sorted(layers))})")
        if material not in MATERIALS:
            raise WireError(f"--wire {item}: material {material!r} is not one of {', '.join(MATERIALS)}")
        choice = Choice(layer, material)
        if choice in found:
            raise WireError(f"--wire names {choice} twice")
        found.append(choice)
    if not found:
        raise WireError("--wire names no LAYER:MATERIAL")
    return found


def wire_options(parser, default=None):
    parser.add_argument("--wire", default=default,
                        help="LAYER:MATERIAL[,...], material metal or swcnt: the longest wire at the fanout load"
                             + (" (default %(default)s)" if default else ""))
    parser.add_argument("--tube-diameter", type=float, default=TUBE_DIAMETER * 1e9,
                        help="SWCNT diameter in nm (default %(default)g)")
    parser.add_argument("--metallic-share", type=float, default=METALLIC_SHARE,
                        help="share of metallic tubes in the bundle (default %(default).4g)")
    parser.add_argument("--mean-free-path", type=float, default=FREE_PATH * 1e6,
                        help="SWCNT mean free path at 300 K in um (default %(default)g)")
    parser.add_argument("--fanout-load", type=float, default=None,
                        help="load at the far end in fF (default: four times the largest input capacitance of "
                             "the output's own cell)")


def bundle_inputs(args):
    for option, value in (("--tube-diameter", args.tube_diameter), ("--metallic-share", args.metallic_share),
                          ("--mean-free-path", args.mean_free_path)):
        if not (value > 0 and math.isfinite(value)):
            raise WireError(f"{option} must be a positive number, not {value:g}")
    if args.metallic_share > 1:
        raise WireError(f"--metallic-share {args.metallic_share:g} is more than every tube")
    if args.fanout_load is not None and not (args.fanout_load > 0 and math.isfinite(args.fanout_load)):
        raise WireError(f"--fanout-load must be a positive number, not {args.fanout_load:g}")
    return Bundle(args.tube_diameter * 1e-9, args.metallic_share, args.mean_free_path * 1e-6)


def fanout_load(args):
    return None if args.fanout_load is None else args.fanout_load * 1e-15


# the bundle

def tube_count(width, thickness, diameter):
    """Tubes of a densely packed bundle (inter-tube distance x = d) by equations (9) to (12) of "Analysis of
    Single Wall Carbon Nanotube Interconnects & Comparison with Copper Interconnects at Different Technology
    Nodes" (Section 3.4). The counts along each axis are whole tubes, so (9) and (10) are rounded down."""
    pitch = diameter
    across = math.floor((width - diameter) / pitch + TOLERANCE)
    rows = math.floor(2 * (thickness - diameter) / (math.sqrt(3) * pitch) + 1 + TOLERANCE)

    # every other row holds one tube less: N_z / 2 of them for even N_z, (N_z - 1) / 2 for odd
    count = across * rows - rows // 2 if across >= 1 and rows >= 1 else 0
    if count < 1:
        raise WireError(f"a bundle {width * 1e6:g} um wide and {thickness * 1e6:g} um thick holds no tube of "
                        f"{diameter * 1e9:g} nm (N_x = {across}, N_z = {rows})")
    return count, across, rows


def quantum_resistance(metallic):
    """Equation (4): R_Q = 12.9 kohm / (N_ch N_CNT)."""
    return QUANTUM_RESISTANCE / (CHANNELS * metallic)


def contact_resistance(metallic):
    """R_C = 10 kohm / N_CNT, the n-tier document's text after equation (7)."""
    return CONTACT_RESISTANCE / metallic


def quantum_capacitance(metallic):
    """Equation (7): c_q = 193.7 N_ch N_CNT, in F/m."""
    return QUANTUM_CAPACITANCE * CHANNELS * metallic


def series(first, second):
    """Equation (6): c = (c_q^-1 + c_e^-1)^-1."""
    return 1 / (1 / first + 1 / second)


def low_bias_path(diameter, kelvin):
    """The mean free path of a tube in metres at a temperature in kelvin.

    The low-bias path of equation (11) combines the acoustic path (13) with the optical absorption and
    emission paths (14) and (15); the field-driven emission path (16) grows without bound as the bias goes
    to zero and drops out. At d = 1 nm this gives 1.276 um at 300 K, the 1.27 um of Table II, and 23.7% more
    at 250 K, where Section VI finds 23%.
    """
    ratio = PHONON_ENERGY / (BOLTZMANN * kelvin)
    acoustic = ACOUSTIC_LENGTH * diameter / kelvin
    absorption = OPTICAL_LENGTH * diameter * math.expm1(ratio)
    emission = 2 * OPTICAL_LENGTH * diameter * math.sinh(ratio)
    return 1 / (1 / acoustic + 1 / absorption + 1 / emission)


def free_path_ratio(diameter, kelvin):
    """The mean free path at a temperature over the one at 300 K."""
    return low_bias_path(diameter, kelvin) / low_bias_path(diameter, FREE_PATH_KELVIN)


# the kit's metal

RESISTOR_MODEL = re.compile(r"^\.model\s+(\S+)\s+r\s+(.*)$", re.IGNORECASE | re.MULTILINE)
MODEL_FIELD = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


def resistor_model(layer):
    """The kit's resistor model of a routing layer: li1 is sky130_fd_pr__res_generic_l1, metN ..._mN."""
    match = re.fullmatch(r"li1|met(\d)", layer)
    if not match:
        raise WireError(f"{layer}: no resistor model of the kit is known for this layer")
    return f"sky130_fd_pr__res_generic_{'l1' if layer == 'li1' else 'm' + match.group(1)}"


def temperature_terms(layer, process="tt"):
    """tc1, tc2 and tref of the layer's resistor model, read from the files of the kit's model section."""
    name = resistor_model(layer)
    _, includes = corners.model_section(process)
    return _terms(name, tuple(includes))


@functools.cache
def _terms(name, includes):
    for path in includes:
        text = Path(path).read_text(errors="replace")
        for model, rest in RESISTOR_MODEL.findall(text):
            if model.lower() != name:
                continue
            fields = {key.lower(): value for key, value in MODEL_FIELD.findall(rest)}
            try:
                return tuple(_value(fields[key], text, path, name) for key in ("tc1", "tc2", "tref"))
            except KeyError as error:
                raise WireError(f"{path}: model {name} gives no {error.args[0]}")
    raise WireError(f"no model {name} in the kit's model files ({', '.join(str(path) for path in includes)})")


def _value(word, text, path, model):
    word = word.strip("{}").strip()
    try:
        return float(word)
    except ValueError:
        pass
    match = re.search(rf"^\s*\.param\s+{re.escape(word)}\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise WireError(f"{path}: model {model} names {word}, which no .param of the file sets")
    try:
        return float(match.group(1))
    except ValueError:
        raise WireError(f"{path}: .param {word} = {match.group(1)} is not a number")


def temperature_factor(tc1, tc2, tref, celsius):
    delta = celsius - tref
    return 1 + tc1 * delta + tc2 * delta ** 2


# the line at a corner

@dataclass(frozen=True)
class Line:
    """Per-unit-length r (ohm/m, beyond the free path for a bundle) and c (F/m) of one layer and material
    at one temperature, with the contact resistance R_Q + R_C of a bundle."""
    layer: str
    material: str
    r: float
    c: float
    contact: float = 0.0
    free_path: float | None = None
    inputs: dict = field(default_factory=dict, compare=False)

    def resistance(self, length):
        """Equation (5): a bundle no longer than its mean free path has no resistance along its length."""
        if self.free_path is not None and length <= self.free_path:
            return 0.0
        return self.r

    def delay(self, rout, cout, length, load):
        """Equation (3) with s = 1 and the fanout load in the place of C_I s."""
        r = self.resistance(length)
        return (driver.ELMORE * (rout * cout + (rout + self.contact / 2) * self.c * length
                                 + (rout + self.contact + r * length) * load)
                + DISTRIBUTED * r * self.c * length ** 2)

    def known(self, length, load):
        """The part of equation (3) that does not hold Rout."""
        r = self.resistance(length)
        return (driver.ELMORE * (self.contact / 2 * self.c * length + (self.contact + r * length) * load)
                + DISTRIBUTED * r * self.c * length ** 2)

    def elements(self, length):
        """Values of the deck's line: R/N a segment, C/N a node and C/2N at both ends, the contacts halved."""
        resistance = self.resistance(length) * length / SEGMENTS
        capacitance = self.c * length / SEGMENTS
        values = {"r.xline.rcontact_near": self.contact / 2, "r.xline.rcontact_far": self.contact / 2}
        for k in range(SEGMENTS + 1):
            values[f"c.xline.cnode{k}"] = capacitance / 2 if k in (0, SEGMENTS) else capacitance
        for k in range(1, SEGMENTS + 1):
            values[f"r.xline.rsegment{k}"] = resistance
        return {name: max(value, LEAST_RESISTANCE) if name.startswith("r.") else value
                for name, value in values.items()}

    def describe(self):
        text = (f"{self.layer}:{self.material} r {self.r * 1e-6:.4g} ohm/um, c {self.c * 1e9:.4g} fF/um")
        inputs = self.inputs
        if not inputs:
            return text
        if self.material == "swcnt":
            text += (f", d {inputs['diameter'] * 1e9:g} nm, metallic share {inputs['share']:.4g}, "
                     f"{inputs['tubes']} tubes ({inputs['metallic']:.1f} metallic), R_Q {inputs['quantum']:.4g} ohm, "
                     f"R_C {inputs['contact']:.4g} ohm, c_q {inputs['c_q'] * 1e9:.4g} fF/um, "
                     f"mean free path {self.free_path * 1e6:.4g} um ({inputs['free_path'] * 1e6:g} um at 300 K)")
        else:
            text += (f", {inputs['factor']:.4f} times the LEF's r by tc1 {inputs['tc1']:g}, tc2 {inputs['tc2']:g} "
                     f"about {inputs['tref']:g} C")
        return text


def line_at(choice, corner, bundle=Bundle(), layers=None):
    """The line of one LAYER:MATERIAL at a corner's temperature."""
    layers = layers if layers is not None else spef.read_layers(spef.kit_tech_lef())
    if choice.layer not in layers:
        raise WireError(f"{choice.layer} is not a routing layer of the kit's technology LEF")
    layer = layers[choice.layer]
    r_lef = layer.ohms_per_um * 1e6
    c_lef = layer.femtofarads_per_um * 1e-9
    if choice.material == "metal":
        tc1, tc2, tref = temperature_terms(choice.layer, corner.process)
        factor = temperature_factor(tc1, tc2, tref, corner.temp)
        if not factor > 0:
            raise WireError(f"{choice}: the kit's tc1 {tc1:g} and tc2 {tc2:g} give no resistance at "
                            f"{corner.temp:g} C")
        return Line(choice.layer, "metal", r_lef * factor, c_lef,
                    inputs={"tc1": tc1, "tc2": tc2, "tref": tref, "factor": factor})
    if choice.material != "swcnt":
        raise WireError(f"material {choice.material!r} is not one of {', '.join(MATERIALS)}")
    if layer.thickness is None:
        raise WireError(f"{choice}: the kit's technology LEF gives {choice.layer} no THICKNESS")

    try:
        tubes, across, rows = tube_count(layer.width * 1e-6, layer.thickness * 1e-6, bundle.diameter)
    except WireError as error:
        raise WireError(f"{choice}: {error}")
    metallic = bundle.share * tubes
    if metallic < 1:
        raise WireError(f"{choice}: {tubes} tubes at a metallic share of {bundle.share:g} hold "
                        f"{metallic:.3g} metallic tubes, fewer than one")
    quantum, contact = quantum_resistance(metallic), contact_resistance(metallic)
    c_q = quantum_capacitance(metallic)
    c = series(c_q, c_lef)
    free_path = bundle.free_path * free_path_ratio(bundle.diameter, corner.temp + ZERO_CELSIUS)
    return Line(choice.layer, "swcnt", quantum / free_path, c, quantum + contact, free_path,
                inputs={"diameter": bundle.diameter, "share": bundle.share, "tubes": tubes, "across": across,
                        "rows": rows, "metallic": metallic, "quantum": quantum, "contact": contact, "c_q": c_q,
                        "c_e": c_lef, "free_path": bundle.free_path})


# the longest wire

def longest_wire(wire, rout, cout, load, budget):
    """The longest length whose equation (3) delay stays within the budget. The delay grows with length,
    with a step up where a bundle passes its mean free path."""
    if wire.delay(rout, cout, 0.0, load) > budget:
        raise WireError(f"{wire.layer}:{wire.material}: no wire meets {budget * 1e12:.4g} ps, the driver alone "
                        f"takes {wire.delay(rout, cout, 0.0, load) * 1e12:.4g} ps into "
                        f"{load * 1e15:.4g} fF")
    low, high = 0.0, FIRST_GUESS
    for _ in range(GROWTH_STEPS):
        if wire.delay(rout, cout, high, load) > budget:
            break
        low, high = high, 2 * high
    else:
        raise WireError(f"{wire.layer}:{wire.material}: the delay stays within {budget * 1e12:.4g} ps up to "
                        f"{high * 1e6:.4g} um")
    for _ in range(BISECTION_STEPS):
        if high - low <= BISECTION_SHARE * high:
            break
        middle = (low + high) / 2
        if wire.delay(rout, cout, middle, load) > budget:
            high = middle
        else:
            low = middle
    return low


def output_longest(wire, fits, load, budget):
    """The least longest wire over the states and edges of one output: {length, state, edge, rout, cout}."""
    found = None
    for label, edges in fits.items():
        for edge in driver.EDGES:
            rout, cout = edges[edge]
            length = longest_wire(wire, rout, cout, load, budget)
            if found is None or length < found["length"]:
                found = {"length": length, "state": label, "edge": edge, "rout": rout, "cout": cout}
    if found is None:
        raise WireError("no fits for a longest wire")
    return found


# decks

def line_lines(output, title):
    sections = []
    for k in range(SEGMENTS + 1):
        if k:
            sections.append(f"rsegment{k} node{k - 1} node{k} 1")
        sections.append(f"cnode{k} node{k} 0 1e-18")
    text = decks.template("wire_line.sp").substitute(title=title, sections=SEGMENTS, output=output, far=FAR,
                                                    sections_lines="\n".join(sections))
    return text.rstrip("\n").splitlines()


def label(setup):
    return f"{setup.label} wire"


def point(setup, wire, length, load, estimate, delay, rule=None):
    """One transient of the cell driving the line into the fanout load, both output edges measured at the
    far end, at the first index slew."""
    rule = rule or steps.rule()
    levels = setup.thresholds
    ramp, start, second, stop = tables.window(levels.ramp(tables.FIRST_SLEW), estimate, delay)
    first_edge, second_edge = setup.edges()
    input_pin = setup.arc.input
    lines = [
        *tables.stimulus(input_pin, 0, levels.vdd, ramp, start, second, {FAR: load}),
        *[f"alter {name} = {decks.number(value)}" for name, value in wire.elements(length).items()],
        *rule.lines(ramp, estimate, stop),
    ]
    windows = ((0.0, second), (second, stop))
    for number, (input_edge, output_edge, at) in enumerate(
            (("rise", first_edge, second), ("fall", second_edge, stop - tables.SETTLE_MARGIN)), start=1):
        lines += tables.crossings(number, input_pin, FAR, input_edge, output_edge, windows[number - 1], levels,
                                  rule.crossing == "cubic")
        lines.append(f"meas tran settle_{number} find v({FAR}) at={decks.number(at)}")
    lines += [f'echo "{name} = $&{name}"' for name in tables.NAMES]
    lines.append("destroy all")
    return tables.measured(lines, tables.NAMES, f"{wire.layer}:{wire.material} length {length * 1e6:.4g} um, "
                           f"load {load * 1e15:.4g} fF", rule, tables.refinement((1, 2)))


def job(setup, requests, load, rule=None):
    """The points of one setup for every (line, lengths, model) request. The line's values are set by each
    point, so one deck serves every layer and material. model gives the expected delays that size each
    point's window."""
    fixed, includes = tables.fixed_deck(setup.cell, setup.arc.input, setup.state, setup.corner, [FAR],
                                        label(setup), setup.start(), line_lines(setup.arc.output, label(setup)))
    points = []
    for wire, lengths, model in requests:
        for length in lengths:
            delay = max(wire.delay(*model[edge], length, load) for edge in driver.EDGES)

            # a single pole's 20% to 80% time is twice its 50% delay
            estimate = max(setup.transition(setup.pin_capacitance + wire.c * length + load), 2 * delay)
            points.append(point(setup, wire, length, load, estimate, delay, rule))
    return Job(fixed, points, includes, label(setup), setup.corner.name)


def measure(group, requests, load, rule=None):
    """Far-end delays of every setup for every (line, lengths, models) request, models by state:
    {label: [[{cell_rise, cell_fall, ...}, one a length], one a request]}."""
    jobs = [job(setup, [(wire, lengths, models[setup.label]) for wire, lengths, models in requests], load, rule)
            for setup in group]
    results = yield jobs
    if results is None or len(results) != len(jobs):
        raise WireError(f"{len(jobs)} wire jobs asked, {0 if results is None else len(results)} results received")
    measured = {}
    for setup, asked, values in zip(group, jobs, results):
        if values is None or len(values) != len(asked.points):
            raise WireError(f"{asked.label}: {len(asked.points)} points asked, "
                            f"{0 if values is None else len(values)} received")
        points = [tables.assign(setup, point_values) for point_values in values]
        measured[setup.label] = []
        for _, lengths, _ in requests:
            measured[setup.label].append(points[:len(lengths)])
            points = points[len(lengths):]
    return measured


# fit

def fit_edge(wire, lengths, delays, load):
    """Rout and Cout by least squares on equation (3): the delay less its wire-only part is
    0.69 Rout (Cout + c l + C_L), a line in the capacitance c l + C_L. Each point's residual is taken over
    its delay, because the bound is a share of the delay and the delays of a fit span a factor of up to ten."""
    if len(lengths) != len(delays):
        raise driver.DriverError(f"{len(lengths)} lengths but {len(delays)} delays")
    if len(lengths) < 2:
        raise driver.DriverError(f"a fit needs two points or more, got {len(lengths)}")
    delays = [driver._finite("delay", delay) for delay in delays]
    if min(delays) <= 0:
        raise driver.DriverError(f"delays {', '.join(f'{delay:.4g}' for delay in delays)} s are not all positive")
    loads = [wire.c * length + load for length in lengths]
    rest = [delay - wire.known(length, load) for length, delay in zip(lengths, delays)]
    weights = [1 / delay ** 2 for delay in delays]

    total = sum(weights)
    mean_load = sum(w * x for w, x in zip(weights, loads)) / total
    mean_rest = sum(w * y for w, y in zip(weights, rest)) / total
    spread = sum(w * (x - mean_load) ** 2 for w, x in zip(weights, loads))
    if spread <= 0:
        raise driver.DriverError(f"all {len(loads)} loads are {mean_load:.4g} F")
    slope = sum(w * (x - mean_load) * (y - mean_rest) for w, x, y in zip(weights, loads, rest)) / spread
    intercept = mean_rest - slope * mean_load
    if slope <= 0:
        raise driver.DriverError(f"the delay less the wire's own part of equation (3) falls or stays level as the "
                                 f"line's capacitance grows (slope {slope:.4g} s/F), so no Rout fits")
    rout, cout = slope / driver.ELMORE, intercept / slope
    if cout < 0:
        raise driver.DriverError(f"Cout {cout:.4g} F is negative (Rout {rout:.4g} ohm, intercept {intercept:.4g} s)")
    return driver.Fit(rout, cout, loads, delays)


def fit_lengths(wire, longest, load):
    """Lengths from zero to the longest wire at which the line's capacitance with the fanout load runs
    geometrically from the fanout load alone to the longest wire's, as the lumped fit's loads do."""
    return [(total - load) / wire.c for total in tables.geometric(load, load + wire.c * longest, FIT_LENGTHS)]


@dataclass
class WireFit:
    """Rout and Cout of every state and edge fitted on the line, the lengths of the last round, the longest
    wire that they give and the check at lengths the fit never saw."""
    wire: Line
    load: float
    fits: dict
    lengths: list
    longest: dict
    rounds: list
    unseen: dict | None = None
    transients: int = 0


def unseen_lengths(wire, lengths, load, longest):
    """The longest wire and two lengths between the fit lengths, where the line's capacitance with the load
    is the geometric middle of the fit's: in the upper interval, and in the lower for a metal or at half the
    mean free path for a bundle."""
    def middle(low, high):
        return (math.sqrt((load + wire.c * low) * (load + wire.c * high)) - load) / wire.c

    short = wire.free_path / 2 if wire.free_path is not None else middle(lengths[0], lengths[1])
    return [longest, middle(lengths[-2], lengths[-1]), short]


def output_wires(group, wires, load, start, period, check=False, eta=driver.ETA, rule=None):
    """The wire-mode fit of one output for every line, and with check the check at unseen lengths.

    Each line starts from the longest wire of the lumped fits (start, {state: {edge: (Rout, Cout)}}), runs
    the transistors at lengths from zero to the longest wire and fits again until the longest wire moves by
    less than 1% (four rounds at most). The lines run side by side, so each round is one deck a state for
    all of them. Returns one WireFit a line, or the WireError that stopped the line.
    """
    group = [setup for setup in group if setup.kind == "combinational"]
    if not group:
        raise WireError("no combinational arc drives the output, so no driver can be fitted")
    budget = eta * period
    progress = []
    for wire in wires:
        entry = {"wire": wire, "model": start, "rounds": [], "found": None, "error": None, "transients": 0}
        try:
            entry["longest"] = output_longest(wire, start, load, budget)
        except WireError as error:
            entry["error"] = WireError(f"{group[0].label} {wire.layer}:{wire.material}: {error}")
        progress.append(entry)

    while True:
        requests, entries = [], []
        for entry in progress:
            wire = entry["wire"]
            if entry["error"] is not None:
                continue
            if entry["found"] is None:
                requests.append((wire, fit_lengths(wire, entry["longest"]["length"], load), entry["model"]))
                entries.append(entry)
            elif check and entry["found"].unseen is None:
                found = entry["found"]
                requests.append((wire, unseen_lengths(wire, found.lengths, load, found.longest["length"]),
                                 found.fits))
                entries.append(entry)
        if not requests:
            for entry in progress:
                if entry["found"] is not None:
                    entry["found"].transients = entry["transients"]
            return [entry["error"] or entry["found"] for entry in progress]

        measured = yield from measure(group, requests, load, rule)
        for number, ((wire, lengths, _), entry) in enumerate(zip(requests, entries)):
            points = {setup.label: measured[setup.label][number] for setup in group}
            entry["transients"] += len(group) * len(lengths)
            try:
                if entry["found"] is not None:
                    entry["found"].unseen = judge(group, entry["found"], lengths, points)
                else:
                    refit(group, entry, lengths, points, load, budget)
            except WireError as error:
                entry["error"] = error


def refit(group, entry, lengths, points, load, budget):
    """One round of the wire-mode fit: Rout and Cout of every state and edge, the longest wire they give
    and, once it moves by less than 1%, the WireFit."""
    wire = entry["wire"]
    fitted = {}
    for setup in group:
        fitted[setup.label] = {}
        for edge in driver.EDGES:
            try:
                found = fit_edge(wire, lengths, [values[f"cell_{edge}"] for values in points[setup.label]], load)
            except driver.DriverError as error:
                raise WireError(f"{setup.label} {wire.layer}:{wire.material} {edge}: {error}")
            fitted[setup.label][edge] = (found.rout, found.cout)
    following = output_longest(wire, fitted, load, budget)
    entry["rounds"].append({"lengths": lengths, "longest": following["length"]})
    done = driver.converged(entry["longest"]["length"], following["length"])
    entry["model"], entry["longest"] = fitted, following
    if done:
        entry["found"] = WireFit(wire, load, fitted, lengths, following, entry["rounds"])
    elif len(entry["rounds"]) == FIT_ROUNDS:
        moves = ", ".join(f"{item['longest'] * 1e6:.4g}" for item in entry["rounds"])
        raise WireError(f"{group[0].label} {wire.layer}:{wire.material}: the longest wire still moved by more than "
                        f"{driver.CONVERGENCE:.0%} after {FIT_ROUNDS} rounds ({moves} um)")


# check at lengths the fit never saw

def judge(group, found, lengths, points):
    """Equation (3) with the wire-mode fit against the transistors, as the worst error over the arc bound."""
    rows = []
    for setup in group:
        for length, values in zip(lengths, points[setup.label]):
            for edge in driver.EDGES:
                model = found.wire.delay(*found.fits[setup.label][edge], length, found.load)
                actual = values[f"cell_{edge}"]
                rows.append({"state": setup.label, "edge": edge, "length": length, "model": model,
                             "measured": actual, "ratio": driver.ratio(model, actual)})
    return worst(rows)


def worst(rows):
    if not rows:
        raise WireError("no wire points to judge")
    found = None
    for row in rows:
        if not math.isfinite(row["ratio"]):
            raise WireError(f"{row['state']} {row['edge']}: ratio {row['ratio']!r} at {row['length'] * 1e6:.4g} um")
        if found is None or row["ratio"] > found["ratio"]:
            found = row
    return {**found, "points": len(rows), "rows": rows}


def lumped_start(fits, own):
    """The lumped fits as the start of the wire fit: their Cout takes the output's own pin capacitance,
    which the lumped loads include and the line's capacitance does not."""
    return {label: {edge: (values[0], values[1] + own) for edge, values in edges.items()}
            for label, edges in fits.items()}
