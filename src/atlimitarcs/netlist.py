import re
from dataclasses import dataclass, field
from pathlib import Path

from . import corners

HIGH_RAILS = ("VPWR", "VDD", "VPB")
LOW_RAILS = ("VGND", "VSS", "GND", "VNB")

# sa, sb and sd are BSIM4's diffusion lengths for the stress effect, in the same unit as w and l
DEVICE_PARAMETERS = ("w", "l", "m", "nf", "ad", "as", "pd", "ps", "sa", "sb", "sd")
PARAMETER_ALIASES = {"mult": "m"}

SCALE = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)")
NAME = re.compile(r"[A-Za-z_][\w.]*")
INCLUDE_DEPTH = 16
KIT_SECTION = "tt"


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    kind: str
    params: dict
    path: str
    line: int


@dataclass
class Element:
    name: str
    kind: str
    nodes: tuple
    value: float
    path: str
    line: int


@dataclass
class Subckt:
    name: str
    pins: list
    devices: list
    elements: list
    path: str
    line: int = 0
    rails: dict = field(default_factory=dict)

    @property
    def signal_pins(self):
        return [pin for pin in self.pins if pin not in self.rails]


@dataclass
class _Models:
    kinds: dict
    source: str
    kit: bool = False


@dataclass
class _Block:
    name: str
    pins: list
    path: str
    line: int
    body: list
    params: dict


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    suffix = match.group(2).lower()
    scale = 1e6 if suffix.startswith("meg") else SCALE.get(suffix[:1], 1.0)
    # round off the binary noise of the scaling, so 650000u reads back as exactly 0.65
    return float(f"{float(match.group(1)) * scale:.12g}")


def _where(path, line):
    return f"{path}:{line}: "


def _value(text, params, path, line):
    value = number(text)
    if value is not None:
        return value
    name = text[1:-1].strip() if text.startswith("{") and text.endswith("}") else text
    if NAME.fullmatch(name) and name.lower() in params:
        return params[name.lower()]
    raise NetlistError(_where(path, line) + f"{text!r} is not a number or a known .param")


def _logical_lines(path, text):
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r";|(?:^|\s)\$", stripped, maxsplit=1)[0].strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(_where(path, index) + "continuation line with no line to continue")
            lines[-1][1] += " " + stripped[1:].strip()
            continue
        if stripped:
            lines.append([index, stripped])
    return lines


def _assignments(text):
    return re.sub(r"\s*=\s*", "=", text).split()


def _parse_params(tokens, params, path, line):
    values = {}
    for token in tokens:
        name, equals, value = token.partition("=")
        if not equals or not NAME.fullmatch(name) or not value:
            raise NetlistError(_where(path, line) + f"cannot read .param assignment {token!r}")
        values[name.lower()] = _value(value, {**params, **values}, path, line)
    return values


def _scan(path, blocks, params, stack):
    path = Path(path)
    where = stack[-1] if stack else (path, 0)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(_where(*where) + f"cannot open {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise NetlistError(_where(*where) + f"{path} is not a text file")

    open_block = None
    for line, text_line in _logical_lines(path, text):
        tokens = text_line.split()
        card = tokens[0].lower()

        if open_block is not None:
            if card == ".ends":
                blocks.setdefault(open_block.name, open_block)
                open_block = None
            elif card == ".subckt":
                raise NetlistError(_where(path, line) + f".subckt inside .subckt {open_block.name}")
            elif card in (".include", ".inc", ".end"):
                raise NetlistError(_where(path, line) + f"{tokens[0]} inside .subckt {open_block.name}")
            else:
                open_block.body.append((line, text_line))
            continue

        if card == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(_where(path, line) + ".subckt without a name")
            pins = tokens[2:]
            if any("=" in pin or pin.lower() == "params:" for pin in pins):
                raise NetlistError(_where(path, line) + "subcircuit parameters are not supported")
            if len(set(pins)) != len(pins):
                raise NetlistError(_where(path, line) + f".subckt {tokens[1]} lists a pin twice")
            if tokens[1] in blocks:
                raise NetlistError(_where(path, line) + f".subckt {tokens[1]} is defined twice")
            open_block = _Block(tokens[1], pins, str(path), line, [], params)
        elif card in (".include", ".inc"):
            if len(tokens) != 2:
                raise NetlistError(_where(path, line) + f"{tokens[0]} takes one file name")
            target = path.parent / tokens[1].strip("\"'")
            opened = {outer.resolve() for outer, _ in stack} | {path.resolve()}
            if len(stack) >= INCLUDE_DEPTH or target.resolve() in opened:
                raise NetlistError(_where(path, line) + f"{tokens[1]} is included recursively")
            _scan(target, blocks, params, stack + [(path, line)])
        elif card == ".param":
            params.update(_parse_params(_assignments(text_line)[1:], params, path, line))
        elif card == ".end":
            break
        elif card == ".ends":
            raise NetlistError(_where(path, line) + ".ends without .subckt")
        elif card.startswith("."):
            raise NetlistError(_where(path, line) + f"unknown card {tokens[0]}")
        else:
            raise NetlistError(_where(path, line) + f"{tokens[0]} lies outside any .subckt")

    if open_block is not None:
        raise NetlistError(_where(path, open_block.line) + f".subckt {open_block.name} has no .ends")


def _device(tokens, params, path, line, models):
    split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    positional, assignments = tokens[:split], tokens[split:]
    name = positional[0]
    if len(positional) < 3:
        raise NetlistError(_where(path, line) + f"{name} has too few nodes")
    model = positional[-1]
    nodes = positional[1:-1]
    kind = models.kinds.get(model.lower())
    if kind is None:
        raise NetlistError(
            _where(path, line) + f"{name}: model {model} is not a 4-terminal MOSFET defined in {models.source}"
        )
    if len(nodes) < 4:
        raise NetlistError(_where(path, line) + f"{name} has too few nodes ({len(nodes)}, a MOSFET needs 4)")
    if len(nodes) > 4:
        raise NetlistError(_where(path, line) + f"{name} has too many nodes ({len(nodes)}, a MOSFET needs 4)")

    values = {}
    for token in assignments:
        key, equals, text = token.partition("=")
        key = key.lower()
        key = PARAMETER_ALIASES.get(key, key)
        if not equals or not text:
            raise NetlistError(_where(path, line) + f"cannot read {token!r}")
        if key not in DEVICE_PARAMETERS:
            raise NetlistError(_where(path, line) + f"{name}: unknown parameter {key}")
        if key in values:
            raise NetlistError(_where(path, line) + f"{name}: {key} is given twice")
        values[key] = _value(text, params, path, line)

    drain, gate, source, bulk = nodes
    return Device(name, drain, gate, source, bulk, model, kind, values, str(path), line)


def _element(tokens, params, path, line):
    name = tokens[0]
    if len(tokens) < 4:
        raise NetlistError(_where(path, line) + f"{name} has too few nodes")
    if len(tokens) > 4:
        raise NetlistError(_where(path, line) + f"cannot read {' '.join(tokens)!r}")
    value = _value(tokens[3], params, path, line)
    return Element(name, name[0].upper(), (tokens[1], tokens[2]), value, str(path), line)


def _check_gates(subckt):
    anchored = set(subckt.pins)
    for device in subckt.devices:
        anchored.update((device.drain, device.source))

    # resistors carry a net onward, capacitors do not
    neighbours = {}
    for element in subckt.elements:
        if element.kind == "R":
            first, second = element.nodes
            neighbours.setdefault(first, []).append(second)
            neighbours.setdefault(second, []).append(first)
    pending = list(anchored)
    while pending:
        for other in neighbours.get(pending.pop(), ()):
            if other not in anchored:
                anchored.add(other)
                pending.append(other)

    for device in subckt.devices:
        if device.gate not in anchored:
            raise NetlistError(
                _where(device.path, device.line) + f"gate of {device.name} is tied to nothing (net {device.gate})"
            )


def _rails(pins, extra, path, line):
    rails = {}
    for pin in pins:
        if pin.upper() in HIGH_RAILS:
            rails[pin] = 1
        elif pin.upper() in LOW_RAILS:
            rails[pin] = 0
    for name, level in (extra or {}).items():
        if name not in pins:
            raise NetlistError(_where(path, line) + f"rail {name} is not a pin of the subcircuit")
        if level not in (0, 1):
            raise NetlistError(_where(path, line) + f"rail {name} must be 0 or 1, not {level!r}")
        rails[name] = level
    return rails


def _build(block, models, rails=None):
    params = dict(block.params)
    devices, elements = [], []
    for line, text in block.body:
        tokens = _assignments(text)
        letter = tokens[0][0].upper()
        if tokens[0].lower() == ".param":
            params.update(_parse_params(tokens[1:], params, block.path, line))
        elif letter in ("M", "X"):
            devices.append(_device(tokens, params, block.path, line, models))
        elif letter in ("C", "R"):
            elements.append(_element(tokens, params, block.path, line))
        elif letter == ".":
            raise NetlistError(_where(block.path, line) + f"unknown card {tokens[0]}")
        else:
            raise NetlistError(_where(block.path, line) + f"cannot read {text!r}")

    subckt = Subckt(block.name, list(block.pins), devices, elements, block.path, block.line)
    subckt.rails = _rails(subckt.pins, rails, block.path, block.line)
    _check_gates(subckt)
    return subckt


def _blocks(path):
    blocks = {}
    _scan(Path(path), blocks, {}, [])
    return blocks


def _models(path, models):
    if models is not None:
        kinds = {name.lower(): kind for name, kind in models.items()}
        for name, kind in kinds.items():
            if kind not in ("n", "p"):
                raise NetlistError(f"given model {name} must be of kind n or p, not {kind!r}")
        return _Models(kinds, "the given model list")
    # a kit that cannot be read is no fault of the netlist, so the message does not name it
    try:
        kinds = corners.mosfet_models(KIT_SECTION)
    except corners.CornerError as error:
        raise NetlistError(f"cannot read the kit's device models: {error}")
    return _Models(kinds, f"the kit's {KIT_SECTION} model section", kit=True)


def _size(value):
    return f"{value:.6g}"


def check_sizes(subckt, process=KIT_SECTION):
    """Refuse a device whose length, or width of one finger, lies in no bin of its kit model. ngspice stops on
    such a device with a message that names neither the netlist nor its line."""
    for device in subckt.devices:
        where = _where(device.path, device.line) + f"{device.name}: "
        try:
            bins = corners.device_bins(process, device.model)
        except corners.CornerError as error:
            raise NetlistError(where + f"cannot check its size against the kit's {device.model}: {error}")
        values = {**bins.defaults, **device.params}
        if "l" not in values or "w" not in values:
            raise NetlistError(where + f"gives no {'l' if 'l' not in values else 'w'}, and the kit's "
                                       f"{device.model} has no default for it")
        length, width, fingers = values["l"], values["w"], values.get("nf", 1.0)
        if not fingers >= 1:
            raise NetlistError(where + f"nf = {_size(fingers)} is not a count of fingers")
        finger = width / fingers
        if not bins.sizes:
            if not (length > 0 and finger > 0):
                raise NetlistError(where + f"l = {_size(length)} um and w = {_size(width)} um must both be "
                                           f"positive")
            continue
        if bins.holds(length, finger):
            continue

        (short, long), (narrow, wide) = bins.span()
        width_text = f"w = {_size(width)} um" if fingers == 1 else \
            f"w/nf = {_size(finger)} um (w = {_size(width)} um, nf = {_size(fingers)})"
        if not corners.within(finger, narrow, wide):
            found = f"{width_text} lies outside"
        elif not corners.within(length, short, long):
            found = f"l = {_size(length)} um lies outside"
        else:
            found = f"{width_text} with l = {_size(length)} um falls in none of"
        raise NetlistError(where + f"{found} the bins of {device.model} in the kit's {process} section "
                                   f"(w {_size(narrow)} to {_size(wide)} um a finger, l {_size(short)} to "
                                   f"{_size(long)} um, model {bins.model} in {bins.path})")


def read(path, cell=None, rails=None, models=None):
    """One cell of a SPICE file; models maps each allowed device model to "n" or "p", by default the kit's."""
    blocks = _blocks(path)
    models = _models(path, models)
    if cell is None:
        if len(blocks) != 1:
            names = ", ".join(blocks) or "none"
            raise NetlistError(
                _where(path, 0) + f"expected exactly one .subckt, found {len(blocks)} ({names}); name the cell"
            )
        block = next(iter(blocks.values()))
    else:
        block = blocks.get(cell)
        if block is None:
            matches = [value for key, value in blocks.items() if key.lower() == cell.lower()]
            if len(matches) != 1:
                raise NetlistError(_where(path, 0) + f"no .subckt {cell}")
            block = matches[0]
    subckt = _build(block, models, rails)
    if models.kit:
        check_sizes(subckt)
    return subckt


def read_all(path, models=None):
    blocks = _blocks(path)
    models = _models(path, models)
    found = {name: _build(block, models) for name, block in blocks.items()}
    if models.kit:
        for subckt in found.values():
            check_sizes(subckt)
    return found
