import argparse
import os
import re
import sys
import time
from dataclasses import dataclass, field
from importlib import metadata
from pathlib import Path

from . import liberty
from .options import UsageError, file_error, writable_file

TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
DIRECTIONS = {"input": "I", "output": "O", "inout": "B"}


class SpefError(Exception):
    pass


def kit_tech_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpefError("PDK_ROOT is not set, so the kit's technology LEF cannot be found")
    return Path(root) / TECH_LEF


# routing layers of the technology LEF

# per um of a minimum-width wire, with WIDTH in um:
#   R = RPERSQ / WIDTH ohm, as one um of length holds 1 / WIDTH squares of RPERSQ ohm each
#   C = CPERSQDIST * WIDTH + 2 * EDGECAPACITANCE pF, the area term in pF/um^2 over WIDTH um plus the
#       fringe in pF/um on both edges; times 1000 gives fF, the SPEF's capacitance unit
@dataclass(frozen=True)
class Layer:
    name: str
    width: float
    rpersq: float
    cpersqdist: float
    edge_capacitance: float
    thickness: float | None = None

    @property
    def ohms_per_um(self):
        return self.rpersq / self.width

    @property
    def femtofarads_per_um(self):
        return (self.cpersqdist * self.width + 2 * self.edge_capacitance) * 1e3


def _lef_statements(text):
    text = re.sub(r'"[^"]*"', '""', text)
    text = re.sub(r"#[^\n]*", "", text)
    return [statement.split() for statement in text.split(";") if statement.split()]


def read_layers(path):
    """Routing layers of a technology LEF with their resistance and capacitance. The LEF gives RPERSQ in
    ohms a square, WIDTH in um, CPERSQDIST in pF/um^2 and EDGECAPACITANCE in pF/um."""
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"{path}: no such technology LEF")

    units, layers, layer, wanted = {}, {}, None, {}
    for words in _lef_statements(path.read_text()):
        # an END line carries no semicolon, so it opens the next statement
        while words and words[0] == "END" and len(words) >= 2:
            if layer is not None and words[1] == layer:
                layers[layer] = wanted
                layer = None
            words = words[2:]
        if not words:
            continue

        if words[0] == "UNITS" or (layer is None and words[0] in ("CAPACITANCE", "RESISTANCE")):
            words = words[1:] if words[0] == "UNITS" else words
            if len(words) == 3 and words[0] in ("CAPACITANCE", "RESISTANCE"):
                units[words[0]] = (words[1], words[2])
        elif words[0] == "LAYER" and len(words) == 4 and words[2] == "TYPE" and layer is None:
            # a via's LAYER line ends in a semicolon, a layer's own opens its block without one
            layer, wanted = words[1], {"TYPE": words[3]}
        elif layer is not None:
            key = {("WIDTH",): "WIDTH", ("RESISTANCE", "RPERSQ"): "RPERSQ",
                   ("CAPACITANCE", "CPERSQDIST"): "CPERSQDIST",
                   ("EDGECAPACITANCE",): "EDGECAPACITANCE", ("THICKNESS",): "THICKNESS"}.get(tuple(words[:-1]))
            if key:
                wanted[key] = words[-1]

    if units.get("CAPACITANCE") != ("PICOFARADS", "1") or units.get("RESISTANCE") != ("OHMS", "1"):
        raise SpefError(f"{path}: UNITS must give CAPACITANCE PICOFARADS 1 and RESISTANCE OHMS 1, not {units}")

    routing = {}
    for name, values in layers.items():
        if values.get("TYPE") != "ROUTING":
            continue
        needed = ("WIDTH", "RPERSQ", "CPERSQDIST", "EDGECAPACITANCE")
        missing = [key for key in needed if key not in values]
        if missing:
            raise SpefError(f"{path}: routing layer {name} gives no {', '.join(missing)}")
        try:
            numbers = [float(values[key]) for key in needed]
        except ValueError:
            raise SpefError(f"{path}: routing layer {name} has a value that is not a number: {values}")
        if not all(number > 0 for number in numbers):
            raise SpefError(f"{path}: routing layer {name} has a value that is not positive: {values}")
        thickness = None
        if "THICKNESS" in values:
            try:
                thickness = float(values["THICKNESS"])
            except ValueError:
                raise SpefError(f"{path}: routing layer {name} has a THICKNESS that is not a number: "
                                f"{values['THICKNESS']!r}")
            if not thickness > 0:
                raise SpefError(f"{path}: routing layer {name} has a THICKNESS that is not positive: {thickness:g}")
        routing[name] = Layer(name, *numbers, thickness)
    if not routing:
        raise SpefError(f"{path}: no routing layer with resistance and capacitance")
    return routing


# gate netlist

@dataclass(frozen=True)
class Bit:
    name: str
    index: int | None = None

    def __str__(self):
        return self.name if self.index is None else f"{self.name}[{self.index}]"


@dataclass
class Netlist:
    module: str
    ports: dict = field(default_factory=dict)
    vectors: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    aliases: list = field(default_factory=list)
    # pins tied to a constant, {(instance, pin): "0" | "1" | "x" | "z"}
    constants: dict = field(default_factory=dict)


_TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+|[()\[\]{}:;,.=#]|\S")
_CONSTANT = re.compile(r"(\d*)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ_?]+)|\d+")


class _Tokens:
    def __init__(self, path, text):
        text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.DOTALL)
        text = re.sub(r"//[^\n]*", "", text)
        self.path = path
        self.words = _TOKEN.findall(text)
        self.position = 0

    def peek(self):
        return self.words[self.position] if self.position < len(self.words) else None

    def take(self, expected=None):
        word = self.peek()
        if word is None:
            raise SpefError(f"{self.path}: the netlist ends early")
        if expected is not None and word != expected:
            raise SpefError(f"{self.path}: expected {expected!r} but found {word!r} near "
                            f"{' '.join(self.words[max(self.position - 6, 0):self.position + 3])}")
        self.position += 1
        return word

    def name(self):
        word = self.take()
        if word.startswith("\\"):
            return word[1:]
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", word):
            raise SpefError(f"{self.path}: expected a name but found {word!r}")
        return word

    def number(self):
        word = self.take()
        if not word.isdigit():
            raise SpefError(f"{self.path}: expected a number but found {word!r}")
        return int(word)


def _range(tokens):
    if tokens.peek() != "[":
        return None
    tokens.take("[")
    first = tokens.number()
    tokens.take(":")
    last = tokens.number()
    tokens.take("]")
    return first, last


def _span(first, last):
    step = 1 if last >= first else -1
    return list(range(first, last + step, step))


def _constant_width(word):
    match = _CONSTANT.fullmatch(word)
    if match is None:
        return None
    if match.lastindex is None:
        return 32
    size, base, digits = match.groups()
    if size:
        return int(size)
    return len(digits.replace("_", "")) * {"b": 1, "o": 3, "h": 4}.get(base.lower(), 32)


def constant_levels(word):
    """The bits of a Verilog constant, most significant first, as '0', '1', 'x' or 'z'."""
    match = _CONSTANT.fullmatch(word)
    if match is None:
        return None
    if match.lastindex is None:
        return list(f"{int(word):032b}")
    size, base, digits = match.groups()
    digits = digits.replace("_", "").lower().replace("?", "z")
    width = {"b": 1, "o": 3, "h": 4}.get(base.lower())
    if width is None:
        if not digits.isdigit():
            return None
        levels = list(f"{int(digits):b}")
    else:
        levels = []
        for digit in digits:
            levels += [digit] * width if digit in "xz" else list(f"{int(digit, 16):0{width}b}")
    if size:
        size = int(size)
        pad = levels[0] if levels[0] in "xz" else "0"
        levels = ([pad] * size + levels)[-size:]
    return levels


def _bits(tokens, netlist):
    """The bits of one expression, most significant first; a constant bit is None."""
    word = tokens.peek()
    if word == "{":
        tokens.take("{")
        bits = _bits(tokens, netlist)
        while tokens.peek() == ",":
            tokens.take(",")
            bits += _bits(tokens, netlist)
        tokens.take("}")
        return bits
    width = _constant_width(word or "")
    if width is not None:
        tokens.take()
        return [None] * width

    name = tokens.name()
    vector = netlist.vectors.get(name)
    if tokens.peek() != "[":
        if vector is None:
            return [Bit(name)]
        return [Bit(name, index) for index in vector]
    tokens.take("[")
    first = tokens.number()
    last = first
    if tokens.peek() == ":":
        tokens.take(":")
        last = tokens.number()
    tokens.take("]")
    indices = _span(first, last)
    if vector is None or any(index not in vector for index in indices):
        raise SpefError(f"{tokens.path}: {name}[{first}{'' if last == first else f':{last}'}] "
                        f"is not a declared vector bit")
    return [Bit(name, index) for index in indices]


def _declaration(tokens, netlist, kind):
    while tokens.peek() in ("wire", "reg", "signed", "tri"):
        tokens.take()
    bounds = _range(tokens)
    while True:
        name = tokens.name()
        if bounds is not None:
            netlist.vectors[name] = _span(*bounds)
        if kind in DIRECTIONS:
            bits = [Bit(name)] if bounds is None else [Bit(name, index) for index in _span(*bounds)]
            for bit in bits:
                netlist.ports[bit] = DIRECTIONS[kind]
        word = tokens.take()
        if word == ";":
            return
        if word != ",":
            raise SpefError(f"{tokens.path}: expected ',' or ';' in a declaration but found {word!r}")


def _instance(tokens, netlist, cell):
    if tokens.peek() == "#":
        raise SpefError(f"{tokens.path}: cell {cell} is given parameters, which a gate netlist does not have")
    name = tokens.name()
    tokens.take("(")
    pins = {}
    while tokens.peek() != ")":
        tokens.take(".")
        pin = tokens.name()
        tokens.take("(")
        if tokens.peek() != ")":
            word = tokens.peek()
            bits = _bits(tokens, netlist)
            if len(bits) != 1:
                raise SpefError(f"{tokens.path}: pin {name}.{pin} is given {len(bits)} bits, not one")
            if bits[0] is not None:
                pins[pin] = bits[0]
            else:
                levels = constant_levels(word)
                if not levels or len(levels) != 1:
                    raise SpefError(f"{tokens.path}: pin {name}.{pin} is given the constant {word!r}, "
                                    f"not one bit")
                netlist.constants[(name, pin)] = levels[0]
        tokens.take(")")
        if tokens.peek() == ",":
            tokens.take(",")
    tokens.take(")")
    tokens.take(";")
    netlist.instances.append((name, cell, pins))


def _header(tokens, netlist):
    if tokens.peek() == "#":
        raise SpefError(f"{tokens.path}: module {netlist.module} has parameters, which a gate netlist does not have")
    if tokens.peek() == "(":
        tokens.take("(")
        kind = bounds = None
        while tokens.peek() != ")":
            if tokens.peek() in DIRECTIONS:
                # a port list with declarations in it, as some writers give it
                kind = tokens.take()
                while tokens.peek() in ("wire", "reg", "signed", "tri"):
                    tokens.take()
                bounds = _range(tokens)
            name = tokens.name()
            if kind is not None:
                if bounds is not None:
                    netlist.vectors[name] = _span(*bounds)
                for index in ([None] if bounds is None else _span(*bounds)):
                    netlist.ports[Bit(name, index)] = DIRECTIONS[kind]
            if tokens.peek() == ",":
                tokens.take(",")
        tokens.take(")")
    tokens.take(";")


def read_netlist(path, module):
    """The ports, instances and net aliases of one module of a flat gate netlist."""
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"{path}: no such netlist")
    tokens = _Tokens(path, path.read_text())

    while tokens.peek() is not None:
        if tokens.take() == "module" and tokens.name() == module:
            break
    else:
        raise SpefError(f"{path}: no module {module}")
    netlist = Netlist(module)
    _header(tokens, netlist)

    while True:
        word = tokens.peek()
        if word is None:
            raise SpefError(f"{path}: module {module} has no endmodule")
        if word == "endmodule":
            break
        tokens.take()
        if word in ("input", "output", "inout", "wire", "tri"):
            _declaration(tokens, netlist, word)
        elif word == "assign":
            left = _bits(tokens, netlist)
            tokens.take("=")
            right = _bits(tokens, netlist)
            tokens.take(";")
            if len(left) != len(right):
                raise SpefError(f"{path}: an assign of {len(right)} bits to {len(left)} bits")
            netlist.aliases += [(a, b) for a, b in zip(left, right) if a is not None and b is not None]
        elif re.fullmatch(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*", word):
            _instance(tokens, netlist, word.lstrip("\\"))
        else:
            raise SpefError(f"{path}: cannot read {word!r} in module {module}")

    return netlist


# pin directions

def pin_directions(liberty_path, cells):
    """{cell: {pin: 'I' | 'O' | 'B'}} from the Liberty file, for the named cells."""
    liberty_path = Path(liberty_path)
    if not liberty_path.is_file():
        raise SpefError(f"{liberty_path}: no such Liberty file")
    try:
        library = liberty.parse(liberty_path.read_text(), liberty_path)
    except (OSError, UnicodeDecodeError) as error:
        raise SpefError(f"{liberty_path}: cannot be read ({error})")
    except liberty.LibertyError as error:
        raise SpefError(str(error))
    found = {}
    for group in library.get_groups("cell"):
        name = str(group.args[0]).strip('"')
        if name not in cells:
            continue
        found[name] = {}
        for pin in group.get_groups("pin"):
            direction = str(pin["direction"]).strip('"')
            if direction not in DIRECTIONS:
                raise SpefError(f"{liberty_path}: pin {name}.{pin.args[0]} has direction {direction!r}")
            found[name][str(pin.args[0]).strip('"')] = DIRECTIONS[direction]
    missing = sorted(set(cells) - set(found))
    if missing:
        raise SpefError(f"{liberty_path}: no cell {', '.join(missing)} in the Liberty file")
    return found


# nets and their connections

@dataclass
class Net:
    name: Bit
    bits: list
    connections: list = field(default_factory=list)


def nets(netlist, directions):
    """The nets of the netlist after its assigns, each with its ports (instance None) and instance pins."""
    parent = {}

    def root(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for left, right in netlist.aliases:
        parent[root(left)] = root(right)

    groups = {}
    for bit, direction in netlist.ports.items():
        groups.setdefault(root(bit), []).append((None, bit, direction))
    for name, cell, pins in netlist.instances:
        for pin, bit in pins.items():
            if pin not in directions[cell]:
                raise SpefError(f"instance {name}: cell {cell} has no pin {pin}")
            groups.setdefault(root(bit), []).append((name, pin, directions[cell][pin]))

    members = {}
    for bit in set(parent) | set(groups):
        members.setdefault(root(bit), set()).add(bit)
    found = []
    for key, connections in groups.items():
        bits = sorted(members.get(key, {key}), key=lambda bit: (bit.name, bit.index or 0))
        ports = [bit for bit in bits if bit in netlist.ports]
        # OpenSTA finds a net joined by an assign under any of its names
        name = ports[0] if ports else key
        found.append(Net(name, bits, connections))
    return found


# wires file

@dataclass(frozen=True)
class Wire:
    length: float
    layer: str


def read_wires(path, layers):
    """{net name or 'default': Wire} from a wires file: lines of NET LENGTH_UM LAYER, '#' comments."""
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"{path}: no such wires file")
    wires = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) != 3:
            raise SpefError(f"{where}: expected NET LENGTH_UM LAYER, not {line.strip()!r}")
        name, length, layer = words
        try:
            length = float(length)
        except ValueError:
            raise SpefError(f"{where}: length {length!r} is not a number")
        if not 0 < length < float("inf"):
            raise SpefError(f"{where}: length {length:g} um is not a positive length")
        if layer not in layers:
            raise SpefError(f"{where}: {layer} is not a routing layer of the technology LEF "
                            f"({', '.join(sorted(layers))})")
        if name in wires:
            raise SpefError(f"{where}: net {name} is given twice")
        wires[name] = Wire(length, layer)
    if "default" not in wires:
        raise SpefError(f"{path}: no default line for the nets it does not name")
    return wires


def wire_of_each_net(wires, found, path="wires file"):
    """The Wire of each net; a vector's name stands for all of its bits."""
    names = {}
    for net in found:
        for bit in net.bits:
            names.setdefault(str(bit), []).append(net)
            if bit.index is not None:
                names.setdefault(bit.name, []).append(net)
    vectors = {bit.name for net in found for bit in net.bits if bit.index is not None}
    chosen = {}
    # a line for one bit wins over the line for its whole vector
    for name in sorted(set(wires) - {"default"}, key=lambda name: name not in vectors):
        if name not in names:
            raise SpefError(f"{path}: net {name} is not in the netlist")
        for net in names[name]:
            chosen[str(net.name)] = wires[name]
    return {str(net.name): chosen.get(str(net.name), wires["default"]) for net in found}


# spef

def escape(name):
    return re.sub(r"([^A-Za-z0-9_])", r"\\\1", name)


def spef_name(bit):
    return escape(bit.name) if bit.index is None else f"{escape(bit.name)}[{bit.index}]"


def _node(connection):
    instance, pin, _ = connection
    return spef_name(pin) if instance is None else f"{escape(instance)}:{escape(pin)}"


def rc_network(net, wire, layer):
    """Capacitors and resistors of one net, in fF and ohms. The wire's length is shared equally by a star of
    branches from one centre node to each pin, and each branch is a pi of half its capacitance at each end."""
    centre = f"{spef_name(net.name)}:1"
    count = len(net.connections)
    branch = wire.length / count
    branch_r = layer.ohms_per_um * branch
    branch_c = layer.femtofarads_per_um * branch
    capacitors = [(centre, branch_c / 2 * count)]
    capacitors += [(_node(connection), branch_c / 2) for connection in net.connections]
    resistors = [(centre, _node(connection), branch_r) for connection in net.connections]
    return capacitors, resistors


def write(netlist, found, wires, layers, path, program="atlimitarcs spef"):
    try:
        version = metadata.version("atlimitarcs")
    except metadata.PackageNotFoundError:
        version = "unknown"
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{netlist.module}"',
             f'*DATE "{time.strftime("%a %b %d %H:%M:%S %Y")}"', '*VENDOR "atlimitarcs"',
             f'*PROGRAM "{program}"', f'*VERSION "{version}"', '*DESIGN_FLOW "PIN_CAP NONE"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]

    lines.append("*PORTS")
    lines += [f"{spef_name(bit)} {direction}" for bit, direction in netlist.ports.items()]
    lines.append("")

    for net in found:
        wire = wires[str(net.name)]
        capacitors, resistors = rc_network(net, wire, layers[wire.layer])
        total = sum(value for _, value in capacitors)
        lines.append(f"*D_NET {spef_name(net.name)} {total:.6g}")
        lines.append("*CONN")
        for connection in net.connections:
            kind = "*P" if connection[0] is None else "*I"
            lines.append(f"{kind} {_node(connection)} {connection[2]}")
        lines.append("*CAP")
        lines += [f"{index} {node} {value:.6g}" for index, (node, value) in enumerate(capacitors, 1)]
        lines.append("*RES")
        lines += [f"{index} {a} {b} {value:.6g}" for index, (a, b, value) in enumerate(resistors, 1)]
        lines += ["*END", ""]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def build(netlist_path, liberty_path, wires_path, out, module, lef_path=None):
    layers = read_layers(lef_path or kit_tech_lef())
    netlist = read_netlist(netlist_path, module)
    directions = pin_directions(liberty_path, {cell for _, cell, _ in netlist.instances})
    found = [net for net in nets(netlist, directions) if net.connections]
    wires = wire_of_each_net(read_wires(wires_path, layers), found, wires_path)
    write(netlist, found, wires, layers, out)
    return found, wires, layers


def parser():
    parser = argparse.ArgumentParser(prog="atlimitarcs spef",
                                     description="write the SPEF of a gate netlist from a wires file and the "
                                                 "kit's technology LEF")
    parser.add_argument("netlist", type=Path, help="gate netlist (Verilog)")
    parser.add_argument("--liberty", type=Path, required=True, help="Liberty file of the cells, for pin directions")
    parser.add_argument("--wires", type=Path, required=True, help="length and layer of each net")
    parser.add_argument("--design", default="adder_bus", help="module name (default %(default)s)")
    parser.add_argument("--lef", type=Path, default=None, help="technology LEF (default: the kit's nominal one)")
    parser.add_argument("--out", type=Path, required=True, help="SPEF to write")
    return parser


def run(argv):
    try:
        options = parser().parse_args(argv)
    except SystemExit as error:
        return error.code
    try:
        writable_file(options.out, "--out")
        found, wires, layers = build(options.netlist, options.liberty, options.wires, options.out, options.design,
                                     options.lef)
    except (SpefError, UsageError) as error:
        print(f"atlimitarcs spef: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"atlimitarcs spef: {file_error(error)}", file=sys.stderr)
        return 1
    used = sorted({wire.layer for wire in wires.values()})
    for name in used:
        layer = layers[name]
        print(f"{name}: {layer.ohms_per_um:.6g} ohm/um, {layer.femtofarads_per_um:.6g} fF/um "
              f"at width {layer.width:g} um")
    print(f"wrote {options.out}: {len(found)} nets")
    return 0


# reading a spef back

CAPACITANCE_UNITS = {"FF": 1e-15, "PF": 1e-12}
RESISTANCE_UNITS = {"OHM": 1.0, "KOHM": 1e3}


@dataclass
class ReadNet:
    name: str
    total: float
    connections: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)


@dataclass
class Parasitics:
    design: str
    ports: dict
    nets: dict


def _spef_number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise SpefError(f"{where}: {word!r} is not a number")
    if not 0 <= value < float("inf"):
        raise SpefError(f"{where}: {word} is not a value of zero or more")
    return value


def read_spef(path):
    """The ports and the RC networks of a spef as this project writes it: capacitors to ground in farads and
    resistors in ohms, each net with its connections as written (PORT or INSTANCE:PIN)."""
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"{path}: no such spef")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SpefError(f"{path}: cannot be read ({error})")

    header, ports, nets = {}, {}, {}
    section, net = "header", None
    for number, line in enumerate(lines, 1):
        words = line.split("//", 1)[0].split()
        where = f"{path}:{number}"
        if not words:
            continue
        keyword = words[0]
        if keyword == "*D_NET":
            if net is not None:
                raise SpefError(f"{where}: *D_NET {net.name} has no *END")
            if len(words) != 3:
                raise SpefError(f"{where}: expected *D_NET NAME TOTAL, not {line.strip()!r}")
            if words[1] in nets:
                raise SpefError(f"{where}: net {words[1]} is given twice")
            if not {"c", "r"} <= set(header):
                raise SpefError(f"{where}: *C_UNIT and *R_UNIT must come before the nets")
            net = ReadNet(words[1], _spef_number(words[2], where) * header["c"])
            nets[net.name] = net
            section = "net"
        elif keyword == "*END":
            if net is None:
                raise SpefError(f"{where}: *END outside a *D_NET")
            net, section = None, "between"
        elif keyword in ("*CONN", "*CAP", "*RES"):
            if net is None:
                raise SpefError(f"{where}: {keyword} outside a *D_NET")
            section = keyword
        elif keyword == "*PORTS":
            section = "ports"
        elif keyword == "*NAME_MAP":
            raise SpefError(f"{where}: a name map is not read")
        elif keyword in ("*C_UNIT", "*R_UNIT", "*DESIGN"):
            if keyword == "*DESIGN":
                header["design"] = " ".join(words[1:]).strip('"')
                continue
            units = CAPACITANCE_UNITS if keyword == "*C_UNIT" else RESISTANCE_UNITS
            if len(words) != 3 or words[2].upper() not in units:
                raise SpefError(f"{where}: {keyword} must give a number and one of {', '.join(units)}")
            header["c" if keyword == "*C_UNIT" else "r"] = _spef_number(words[1], where) * units[words[2].upper()]
        elif keyword.startswith("*") and section == "header":
            continue
        elif section == "ports":
            if len(words) != 2 or words[1] not in ("I", "O", "B"):
                raise SpefError(f"{where}: expected PORT DIRECTION, not {line.strip()!r}")
            ports[words[0]] = words[1]
        elif section == "*CONN" and keyword in ("*P", "*I"):
            if len(words) < 3 or words[2] not in ("I", "O", "B"):
                raise SpefError(f"{where}: expected {keyword} NODE DIRECTION, not {line.strip()!r}")
            net.connections.append((words[1], keyword, words[2]))
        elif section == "*CAP":
            if len(words) == 4:
                raise SpefError(f"{where}: coupling capacitance between {words[1]} and {words[2]} is not read")
            if len(words) != 3:
                raise SpefError(f"{where}: expected INDEX NODE VALUE, not {line.strip()!r}")
            net.capacitors.append((words[1], _spef_number(words[2], where) * header["c"]))
        elif section == "*RES":
            if len(words) != 4:
                raise SpefError(f"{where}: expected INDEX NODE NODE VALUE, not {line.strip()!r}")
            net.resistors.append((words[1], words[2], _spef_number(words[3], where) * header["r"]))
        else:
            raise SpefError(f"{where}: cannot read {line.strip()!r}")

    if net is not None:
        raise SpefError(f"{path}: *D_NET {net.name} has no *END")
    if not nets:
        raise SpefError(f"{path}: no *D_NET")
    return Parasitics(header.get("design", ""), ports, nets)
