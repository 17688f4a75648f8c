import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import kit, netlist, recognise
from . import liberty as liberty_module
from . import options as options_module

FLOW = Path("flows/map.tcl")
DESIGN = Path("designs/adder_bus.v")
TOP = "adder_bus"
FLOW_SECONDS = 600

_CELL_NAME = re.compile(r'^[ \t]*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', re.MULTILINE)
_INSTANCE = re.compile(r"^\s*(\\?\S+)\s+(\\?\S+)\s*\($")
_EQUIV_COUNT = re.compile(r"^Found (\d+) \$equiv cells in (\S+):$", re.MULTILINE)
_EQUIV_PROVEN = re.compile(r"^\s*Of those cells (\d+) are proven and (\d+) are unproven\.$", re.MULTILINE)
_EQUIV_DONE = "Equivalence successfully proven!"


class TechmapError(Exception):
    pass


@dataclass
class Function:
    name: str
    text: str
    inputs: tuple
    value: object


@dataclass
class Match:
    cell: object
    pins: dict
    output: str


def _level(flag):
    return "1" if flag else "0"


FUNCTIONS = {
    "NOT": Function("NOT", "Y = !A", ("A",), lambda v: _level(not v["A"])),
    "NAND3": Function("NAND3", "Y = !(A&B&C)", ("A", "B", "C"), lambda v: _level(not (v["A"] and v["B"] and v["C"]))),
    "AOI3": Function("AOI3", "Y = !((A&B)|C)", ("A", "B", "C"), lambda v: _level(not ((v["A"] and v["B"]) or v["C"]))),
    "MUX": Function("MUX", "Y = S ? B : A", ("A", "B", "S"), lambda v: _level(v["B"] if v["S"] else v["A"])),
    "EBUFN": Function("EBUFN", "Y = A while EN_B is low, else high impedance", ("A", "EN_B"),
                      lambda v: "Z" if v["EN_B"] else _level(v["A"])),
}

# abc can do without these gates, so a library that lacks their function is mapped with NAND and NOT alone
OPTIONAL = {"AOI3", "MUX"}
ABC_GATES = {"NAND3": "NAND", "AOI3": "AOI3", "MUX": "MUX"}

# each internal gate of Yosys, the function it goes onto and the gate port or constant on each function input
GATES = {
    "$_NOT_": ("NOT", ("A",), {"A": "A"}),
    "$_NAND_": ("NAND3", ("A", "B"), {"A": "A", "B": "B", "C": "1'b1"}),
    "$_AOI3_": ("AOI3", ("A", "B", "C"), {"A": "A", "B": "B", "C": "C"}),
    "$_MUX_": ("MUX", ("A", "B", "S"), {"A": "A", "B": "B", "S": "S"}),
    "$_TBUF_": ("EBUFN", ("A", "E"), {"A": "A", "EN_B": None}),
}


def match(cell, function):
    """The binding of the function's inputs to the cell's pins under which the recognised truth table is
    the function, or None."""
    if len(cell.outputs) != 1 or len(cell.inputs) != len(function.inputs):
        return None
    output = cell.outputs[0]
    table = cell.truth[output]
    for order in itertools.permutations(cell.inputs):
        pins = dict(zip(function.inputs, order))
        for vector, found in enumerate(table):
            levels = dict(zip(cell.inputs, recognise.vector_values(vector, len(cell.inputs))))
            if function.value({name: levels[pin] for name, pin in pins.items()}) != found:
                break
        else:
            return Match(cell, pins, output)
    return None


# library

def library_cells(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TechmapError(f"{path}: {error}")
    names = _CELL_NAME.findall(text)
    if not names:
        raise TechmapError(f"{path}: no cell group in the library")
    return text, names


def input_capacitance(path, text, cell_name, pins):
    try:
        cut = kit._cut_cell(path, text, cell_name)
        group = liberty_module.parse(cut, path, first_line=text.count("\n", 0, text.index(cut)) + 1)
    except (kit.KitError, liberty_module.LibertyError) as error:
        raise TechmapError(str(error))
    found = {}
    for pin in group.get_groups("pin"):
        values = pin.get_attributes("capacitance")
        if len(values) == 1:
            found[kit._text(pin.args[0])] = float(kit._text(values[0]))
    missing = [pin for pin in pins if pin not in found]
    if missing:
        raise TechmapError(f"{path}: cell {cell_name} gives no capacitance for {', '.join(missing)}")
    return sum(found[pin] for pin in pins)


# cells

def read_cells(cells_dir, names):
    cells = []
    for name in names:
        path = Path(cells_dir) / f"{name}.spice"
        if not path.is_file():
            raise TechmapError(f"{path}: no netlist for cell {name}")
        try:
            cells.append(recognise.recognise(netlist.read(path, cell=name)))
        except (netlist.NetlistError, recognise.RecognitionError) as error:
            raise TechmapError(f"cell {name}: {error}")
    return cells


def choose(cells, liberty=None):
    """For each function the cell that has it, the one of least input capacitance when a library is given
    and otherwise the first name in sorted order; with the reason for the choice."""
    text = library_cells(liberty)[0] if liberty else None
    chosen = {}
    for key, function in FUNCTIONS.items():
        matches = sorted((found for found in (match(cell, function) for cell in cells) if found),
                         key=lambda found: found.cell.name)
        if not matches and key in OPTIONAL:
            continue
        if not matches:
            names = ", ".join(cell.name for cell in cells) or "none"
            gate = next(gate for gate, entry in GATES.items() if entry[0] == key)
            raise TechmapError(f"no cell has the function {function.name} ({function.text}) that {gate} maps onto; "
                               f"cells: {names}")
        if text is None:
            reason = "first name in sorted order"
            if len(matches) > 1:
                reason += f" of {', '.join(found.cell.name for found in matches)}"
        else:
            loads = {found.cell.name: input_capacitance(liberty, text, found.cell.name, found.pins.values())
                     for found in matches}
            matches.sort(key=lambda found: (loads[found.cell.name], found.cell.name))
            summed = "input capacitance" if len(function.inputs) == 1 else "summed input capacitance"
            reason = f"{summed} {loads[matches[0].cell.name]:.6g} pF"
            if len(matches) > 1:
                others = ", ".join(f"{found.cell.name} {loads[found.cell.name]:.6g} pF" for found in matches[1:])
                reason += f", the least; {others}"
        chosen[key] = (matches[0], reason)
    return chosen


# techmap text

def _instance(found, name, connections):
    ports = [f".{pin}({connections[pin]})" for pin in found.cell.inputs]
    ports.append(f".{found.output}({connections[found.output]})")
    return f"    {found.cell.name} {name} ({', '.join(ports)});"


def render(chosen, command=None):
    lines = [f"// generated by atlimitarcs: {command}", ""] if command else []
    inverter = chosen["NOT"][0]
    for gate, (key, ports, sources) in GATES.items():
        if key not in chosen:
            continue
        found = chosen[key][0]
        lines.append(f"module \\{gate} ({', '.join(ports + ('Y',))});")
        lines.append(f"    input {', '.join(ports)};")
        lines.append("    output Y;")
        connections = {found.pins[name]: source for name, source in sources.items() if source}
        connections[found.output] = "Y"
        if gate == "$_TBUF_":
            # Yosys has no tri-state gate with a low enable, so the enable goes through the inverter
            lines.append("    wire enable_low;")
            lines.append(_instance(inverter, "enable_inverter",
                                   {inverter.pins["A"]: "E", inverter.output: "enable_low"}))
            connections[found.pins["EN_B"]] = "enable_low"
        lines.append(_instance(found, "_TECHMAP_REPLACE_", connections))
        lines.append("endmodule")
        lines.append("")
    return "\n".join(lines)


def write(path, chosen, command=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(chosen, command))


# mapping flow

def netlist_cells(path):
    """The count of each cell type instantiated in a written netlist; any logic left in an assign is refused."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TechmapError(f"{path}: {error}")
    counts = Counter()
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("assign ") and re.search(r"[~&|^?!]", stripped):
            raise TechmapError(f"{path}: logic outside the library's cells: {stripped}")
        found = _INSTANCE.match(line)
        if found:
            counts[found.group(1)] += 1
    if not counts:
        raise TechmapError(f"{path}: no cell instance in the netlist")
    return counts


def proof_summary(log):
    counts = _EQUIV_COUNT.findall(log)
    proven = _EQUIV_PROVEN.findall(log)
    if not counts or not proven or len(counts) != len(proven):
        raise TechmapError("the log holds no equivalence summary, so the proof is undecided")
    total = int(counts[-1][0])
    done, left = (int(value) for value in proven[-1])
    if total == 0 or done != total or left:
        raise TechmapError(f"equivalence not proven: {done} of {total} $equiv cells proven, {left} unproven")
    if _EQUIV_DONE not in log:
        raise TechmapError(f"the log does not end the proof with {_EQUIV_DONE!r}")
    return total


def techmap_gates(path):
    """The gate list of abc -g for a written techmap: the functions that it maps."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TechmapError(f"{path}: {error}")
    mapped = {GATES[gate][0] for gate in GATES if f"module \\{gate} (" in text}
    if "NAND3" not in mapped:
        raise TechmapError(f"{path}: the techmap maps no $_NAND_, so abc has no gate to map onto")
    return ",".join(gate for key, gate in ABC_GATES.items() if key in mapped)


def map_design(liberty, techmap, mapped, design=DESIGN, top=TOP, flow=FLOW, log=None):
    """Maps the design onto the library by the flow, proves it equal to the design and returns the cell
    counts of the mapped netlist and the number of proven $equiv cells."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise TechmapError("yosys is not on PATH")
    for what, path in (("library", liberty), ("techmap", techmap), ("design", design), ("flow", flow)):
        if not Path(path).is_file():
            raise TechmapError(f"{path}: no such {what}")
    names = set(library_cells(liberty)[1])
    gates = techmap_gates(techmap)

    mapped = Path(mapped)
    mapped.parent.mkdir(parents=True, exist_ok=True)
    mapped.unlink(missing_ok=True)
    log = Path(log) if log else mapped.with_suffix(".log")
    environment = dict(os.environ, MAP_DESIGN=str(design), MAP_TOP=top, MAP_LIBERTY=str(liberty),
                       MAP_TECHMAP=str(techmap), MAP_NETLIST=str(mapped), MAP_GATES=gates)
    try:
        result = subprocess.run([yosys, "-c", str(flow)], env=environment, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=FLOW_SECONDS)
    except subprocess.TimeoutExpired:
        raise TechmapError(f"yosys did not finish {flow} within {FLOW_SECONDS} s")
    log.write_text(result.stdout)

    errors = [line for line in result.stdout.splitlines() if line.startswith("ERROR")]
    if result.returncode or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise TechmapError(f"yosys {flow} failed ({detail}); log in {log}")
    proven = proof_summary(result.stdout)

    counts = netlist_cells(mapped)
    foreign = sorted(set(counts) - names)
    if foreign:
        raise TechmapError(f"{mapped}: cells not in {liberty}: {', '.join(foreign)}")
    return counts, proven


# command

def parser():
    arguments = argparse.ArgumentParser(
        prog="atlimitarcs techmap",
        description="Write a Yosys techmap from the recognised functions of a library's cells, "
                    "and optionally map a design onto the library and prove the result equal to it.")
    arguments.add_argument("--cells-dir", type=Path, default=Path("cells"),
                           help="folder of the cell netlists, one CELL.spice a cell (default %(default)s)")
    arguments.add_argument("--cells", type=options_module.names, default=None,
                           help="comma-separated cell names (default: the cells of --liberty, "
                                "or every netlist in --cells-dir)")
    arguments.add_argument("--liberty", type=Path, default=None,
                           help="library whose input capacitances choose among cells of one function")
    arguments.add_argument("--out", type=Path, required=True, help="techmap file to write")
    arguments.add_argument("--map", type=Path, default=None, metavar="NETLIST",
                           help="run the flow and write the mapped netlist here, its log beside it")
    arguments.add_argument("--design", type=Path, default=DESIGN, help="design to map (default %(default)s)")
    arguments.add_argument("--top", default=TOP, help="top module of the design (default %(default)s)")
    arguments.add_argument("--flow", type=Path, default=FLOW, help="Yosys Tcl flow (default %(default)s)")
    return arguments


def _command(argv):
    return " ".join(["atlimitarcs", "techmap", *argv])


def run(argv):
    try:
        options = parser().parse_args(argv)
    except SystemExit as error:
        return error.code

    try:
        if options.map and not options.liberty:
            raise TechmapError("--map needs --liberty")
        if options.cells is not None:
            options_module.chosen(options.cells, "--cells", "cell")
        options_module.writable_file(options.out, "--out")
        if options.map:
            options_module.writable_file(options.map, "--map")
        names = options.cells
        if names is None:
            if options.liberty:
                names = library_cells(options.liberty)[1]
            else:
                names = sorted(path.stem for path in Path(options.cells_dir).glob("*.spice"))
        if not names:
            raise TechmapError(f"no cell was named and {options.cells_dir} holds no netlist")

        chosen = choose(read_cells(options.cells_dir, names), options.liberty)
        write(options.out, chosen, _command(argv))
        for gate, (key, _, _) in GATES.items():
            if key not in chosen:
                print(f"{gate:8} {FUNCTIONS[key].name:6} no cell, so abc maps without it")
                continue
            found, reason = chosen[key]
            print(f"{gate:8} {FUNCTIONS[key].name:6} {found.cell.name} ({reason})")
        print(f"techmap written to {options.out}")

        if options.map:
            counts, proven = map_design(options.liberty, options.out, options.map, options.design, options.top,
                                        options.flow)
            for name, count in sorted(counts.items()):
                print(f"{name:24} {count}")
            print(f"cells {sum(counts.values())}; {proven} $equiv cells proven; netlist written to {options.map}")
    except (TechmapError, options_module.UsageError) as error:
        print(f"atlimitarcs techmap: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"atlimitarcs techmap: {options_module.file_error(error)}", file=sys.stderr)
        return 1
    return 0
