import json
import math
import os
import re
import tempfile
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, parse_liberty

KIT_HEADER = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)

SUPPLIES = (
    ("VPWR", "primary_power", 1),
    ("VGND", "primary_ground", 0),
    ("VPB", "nwell", 1),
    ("VNB", "pwell", 0),
)

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")
SENSES = ("positive_unate", "negative_unate", "non_unate")

PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class LibertyError(Exception):
    pass


def parse(text, path, first_line=1):
    """parse_liberty, with a failure given at its line of the file. first_line is the file's line of the text's
    first line, for a group cut out of a library."""
    if not text.strip():
        raise LibertyError(f"{path}: cannot parse the Liberty file, it is empty")
    try:
        return parse_liberty(text)
    except ExceptionWithLineNum as error:
        # the parser counts the newlines it has read, and it reads one token past the fault
        line = first_line + error.line_num - (1 if error.char_num == 0 and error.line_num else 0)
        cause = error.e
        actual = getattr(cause, "actual", "")
        if actual is None or type(cause).__name__ == "UnexpectedEndOfFile":
            reason = "the file ends unexpectedly"
        elif actual:
            reason = f"{actual!r} is not expected there"
        else:
            reason = type(cause).__name__
        raise LibertyError(f"{path}:{line}: cannot parse the Liberty file, {reason}")
    except Exception as error:
        raise LibertyError(f"{path}: cannot parse the Liberty file, {error}")


def kit_header_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set, so the kit header cannot be found")
    return Path(root) / KIT_HEADER


# kit header

def _scale(path, name, text, base):
    match = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([munpf]?)" + base + r"\s*", text, re.IGNORECASE)
    try:
        number = float(match.group(1) or 1.0)
        return number * PREFIXES[match.group(2).lower()]
    except (AttributeError, ValueError):
        raise LibertyError(f"{path}: {name} {text!r} cannot be read as a unit")


def _attribute(path, library, name):
    values = library.get_attributes(name)
    if not values:
        raise LibertyError(f"{path}: no {name} in the header")
    if len(values) > 1:
        raise LibertyError(f"{path}: {name} is given {len(values)} times")
    return values[0]


def _number(path, library, name):
    value = _attribute(path, library, name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{path}: {name} {value!r} is not a number")
    return float(value)


def read_kit_header(path=None):
    path = Path(path) if path is not None else kit_header_path()
    try:
        text = path.read_text()
    except (FileNotFoundError, IsADirectoryError):
        raise LibertyError(f"{path}: no such kit header")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: {error}")

    # cut at the first cell and close the library group again, because
    # liberty-parser takes about 17 s over the whole kit library
    first_cell = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if first_cell:
        text = text[:first_cell.start()] + "\n}\n"
    library = parse(text, path)
    if getattr(library, "group_name", None) != "library":
        raise LibertyError(f"{path}: no library group")

    header = {}
    for name in UNITS:
        value = _attribute(path, library, name)
        header[name] = str(getattr(value, "value", value))

    load_unit = _attribute(path, library, "capacitive_load_unit")
    try:
        number, unit = load_unit
        header["capacitive_load_unit"] = (float(number), str(getattr(unit, "value", unit)))
    except (TypeError, ValueError):
        raise LibertyError(f"{path}: capacitive_load_unit {load_unit!r} is not (number, unit)")

    for name in THRESHOLDS:
        value = _number(path, library, name)
        if not 0.0 < value < 100.0:
            raise LibertyError(f"{path}: {name} {value} is not a percentage")
        header[name] = value
    for edge in ("rise", "fall"):
        if header[f"slew_lower_threshold_pct_{edge}"] >= header[f"slew_upper_threshold_pct_{edge}"]:
            raise LibertyError(f"{path}: slew_lower_threshold_pct_{edge} is not below slew_upper_threshold_pct_{edge}")

    header["slew_derate_from_library"] = _number(path, library, "slew_derate_from_library")
    header["default_max_transition"] = _number(path, library, "default_max_transition")
    if header["slew_derate_from_library"] <= 0 or header["default_max_transition"] <= 0:
        raise LibertyError(f"{path}: slew_derate_from_library and default_max_transition must be positive")

    # figures for the characteriser
    header["time_scale"] = _scale(path, "time_unit", header["time_unit"], "s")
    number, unit = header["capacitive_load_unit"]
    header["cap_scale"] = number * _scale(path, "capacitive_load_unit", unit, "f")
    for edge in ("rise", "fall"):
        header[f"input_threshold_{edge}"] = header[f"input_threshold_pct_{edge}"] / 100.0
        header[f"output_threshold_{edge}"] = header[f"output_threshold_pct_{edge}"] / 100.0
        header[f"slew_lower_{edge}"] = header[f"slew_lower_threshold_pct_{edge}"] / 100.0
        header[f"slew_upper_{edge}"] = header[f"slew_upper_threshold_pct_{edge}"] / 100.0
    return header


# cell checks

def _fail(cell, text):
    raise LibertyError(f"cell {cell.get('cell', '?')}: {text}")


def _finite(cell, what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        _fail(cell, f"{what} is {value!r}, not a number")
    return float(value)


def _string(cell, what, value):
    if not isinstance(value, str) or not value.strip() or '"' in value:
        _fail(cell, f"{what} is {value!r}, not a string")
    return value


def _table_size(cell, where, group):
    index_1 = group.get("index_1")
    index_2 = group.get("index_2")
    if not isinstance(index_1, list) or not index_1 or not isinstance(index_2, list) or not index_2:
        _fail(cell, f"{where}: index_1 and index_2 must be lists")
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        numbers = [_finite(cell, f"{where} {name}", value) for value in index]
        if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
            _fail(cell, f"{where}: {name} is not increasing")
    tables = [name for name in TABLES if group.get(name) is not None]
    if not tables:
        _fail(cell, f"{where}: no table")
    for name in tables:
        rows = group[name]
        if not isinstance(rows, list) or len(rows) != len(index_1):
            _fail(cell, f"{where} {name}: {len(index_1)} rows expected")
        for row in rows:
            if not isinstance(row, list) or len(row) != len(index_2):
                _fail(cell, f"{where} {name}: rows of {len(index_2)} expected")
            for value in row:
                _finite(cell, f"{where} {name}", value)
    return len(index_1), len(index_2)


def _check_cell(corner, cell):
    if not isinstance(cell, dict):
        raise LibertyError(f"cell result {cell!r} is not an object")
    _string(cell, "cell name", cell.get("cell"))
    if cell.get("corner") != corner.name:
        _fail(cell, f"corner {cell.get('corner')!r} is not {corner.name}")
    if _finite(cell, "area", cell.get("area")) <= 0:
        _fail(cell, "area is not positive")

    rails = cell.get("rails")
    expected = {name: level for name, _, level in SUPPLIES}
    if rails != expected:
        _fail(cell, f"rails {rails!r} are not {expected!r}")

    pins = cell.get("pins")
    if not isinstance(pins, list) or not pins:
        _fail(cell, "no pins")
    names = [pin.get("name") if isinstance(pin, dict) else None for pin in pins]
    for name in names:
        _string(cell, "pin name", name)
    if len(set(names)) != len(names):
        _fail(cell, "a pin is listed twice")
    inputs = {pin["name"] for pin in pins if pin.get("direction") == "input"}

    sizes = set()
    for pin in pins:
        where = f"pin {pin['name']}"
        direction = pin.get("direction")
        if direction == "input":
            for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if _finite(cell, f"{where} {name}", pin.get(name)) <= 0:
                    _fail(cell, f"{where} {name} is not positive")
            if pin.get("timing"):
                _fail(cell, f"{where}: an input has no timing groups here")
            continue
        if direction != "output":
            _fail(cell, f"{where}: direction {direction!r}")
        _string(cell, f"{where} function", pin.get("function"))
        if pin.get("three_state") is not None:
            _string(cell, f"{where} three_state", pin["three_state"])
            _finite(cell, f"{where} capacitance", pin.get("capacitance"))
        for name in ("capacitance", "max_capacitance", "max_transition"):
            if pin.get(name) is not None and _finite(cell, f"{where} {name}", pin[name]) <= 0:
                _fail(cell, f"{where} {name} is not positive")

        for group in pin.get("timing") or []:
            related = group.get("related_pin")
            place = f"{where} from {related}"
            if related not in inputs:
                _fail(cell, f"{place}: related_pin is not an input")
            if group.get("timing_type") not in TIMING_TYPES:
                _fail(cell, f"{place}: timing_type {group.get('timing_type')!r}")
            if group["timing_type"] != "combinational" and pin.get("three_state") is None:
                _fail(cell, f"{place}: {group['timing_type']} on a pin without three_state")
            if group.get("timing_sense") not in SENSES:
                _fail(cell, f"{place}: timing_sense {group.get('timing_sense')!r}")
            when, sdf_cond = group.get("when"), group.get("sdf_cond")
            if (when is None) != (sdf_cond is None):
                _fail(cell, f"{place}: when and sdf_cond must come together")
            if when is not None:
                _string(cell, f"{place} when", when)
                _string(cell, f"{place} sdf_cond", sdf_cond)
            sizes.add(_table_size(cell, place, group))
    return sizes


# writing

def _format(value):
    text = "%.6g" % value
    return "0" if text == "-0" else text


def _row(values):
    return '"' + ", ".join(_format(value) for value in values) + '"'


def _template(size):
    return f"del_{size[0]}x{size[1]}"


class _Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("    " * self.depth + text)

    def attribute(self, name, value):
        if isinstance(value, str):
            self.line(f'{name} : "{value}";')
        else:
            self.line(f"{name} : {_format(value)};")

    def open(self, name, argument=None):
        self.line(f'{name} ("{argument}") {{' if argument is not None else f"{name} () {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")


def _header_group(out, corner, header, sizes, max_transition):
    out.line('technology ("cmos");')
    out.attribute("delay_model", "table_lookup")
    for name in UNITS:
        out.attribute(name, header[name])
    number, unit = header["capacitive_load_unit"]
    out.line(f'capacitive_load_unit ({_format(number)}, "{unit}");')
    for name in THRESHOLDS:
        out.attribute(name, header[name])
    out.attribute("slew_derate_from_library", header["slew_derate_from_library"])
    out.attribute("default_max_transition", max_transition)

    out.attribute("nom_process", 1.0)
    out.attribute("nom_voltage", corner.vdd)
    out.attribute("nom_temperature", corner.temp)
    out.open("operating_conditions", corner.name)
    out.attribute("process", 1.0)
    out.attribute("voltage", corner.vdd)
    out.attribute("temperature", corner.temp)
    out.attribute("tree_type", "balanced_tree")
    out.close()
    out.attribute("default_operating_conditions", corner.name)

    for name, _, level in SUPPLIES:
        out.line(f'voltage_map ("{name}", {_format(corner.vdd if level else 0.0)});')

    for size in sorted(sizes):
        out.open("lu_table_template", _template(size))
        out.attribute("variable_1", "input_net_transition")
        out.attribute("variable_2", "total_output_net_capacitance")
        out.line(f"index_1 ({_row(range(1, size[0] + 1))});")
        out.line(f"index_2 ({_row(range(1, size[1] + 1))});")
        out.close()


def _cell_group(out, cell):
    out.open("cell", cell["cell"])
    out.attribute("area", cell["area"])
    for name, pg_type, _ in SUPPLIES:
        out.open("pg_pin", name)
        out.attribute("pg_type", pg_type)
        out.attribute("voltage_name", name)
        out.close()

    for pin in cell["pins"]:
        out.open("pin", pin["name"])
        out.attribute("direction", pin["direction"])
        out.attribute("related_power_pin", "VPWR")
        out.attribute("related_ground_pin", "VGND")
        if pin["direction"] == "input":
            for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
                out.attribute(name, pin[name])
            if pin.get("max_transition") is not None:
                out.attribute("max_transition", pin["max_transition"])
            out.close()
            continue

        out.attribute("function", pin["function"])
        if pin.get("three_state") is not None:
            out.attribute("three_state", pin["three_state"])
        for name in ("capacitance", "max_capacitance", "max_transition"):
            if pin.get(name) is not None:
                out.attribute(name, pin[name])
        for group in pin.get("timing") or []:
            out.open("timing")
            out.attribute("related_pin", group["related_pin"])
            out.attribute("timing_sense", group["timing_sense"])
            out.attribute("timing_type", group["timing_type"])
            if group.get("when") is not None:
                out.attribute("when", group["when"])
                out.attribute("sdf_cond", group["sdf_cond"])
            template = _template((len(group["index_1"]), len(group["index_2"])))
            for name in TABLES:
                if group.get(name) is None:
                    continue
                out.open(name, template)
                out.line(f"index_1 ({_row(group['index_1'])});")
                out.line(f"index_2 ({_row(group['index_2'])});")
                rows = group[name]
                if len(rows) == 1:
                    out.line(f"values ({_row(rows[0])});")
                else:
                    out.line(f"values ({_row(rows[0])}, \\")
                    for row in rows[1:-1]:
                        out.line(f"    {_row(row)}, \\")
                    out.line(f"    {_row(rows[-1])});")
                out.close()
            out.close()
        out.close()
    out.close()


def render(corner, cells, header, command=None, name="atlimitarcs"):
    sizes = set()
    for cell in cells:
        sizes |= _check_cell(corner, cell)
    names = [cell["cell"] for cell in cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"corner {corner.name}: a cell is given twice")
    missing = [name for name in UNITS + ("capacitive_load_unit",) + THRESHOLDS
               + ("slew_derate_from_library", "default_max_transition") if name not in header]
    if missing:
        raise LibertyError(f"kit header lacks {', '.join(missing)}")

    out = _Writer()
    command = command or f"atlimitarcs lib --corners {corner.name}"
    out.line(f"/* generated by atlimitarcs: {command} */")
    for cell in cells:
        if cell.get("command") not in (None, command):
            out.line(f"/* {cell['cell']} comes from an earlier run: {cell['command']} */")
        for entry in (cell.get("report") or {}).get("left_out_arcs") or []:
            out.line(f"/* {cell['cell']} {entry['arc']} is left out: {entry['reason']} */")
    # the library's default is the largest slew that its cells' tables cover
    pin_limits = [pin["max_transition"] for cell in cells for pin in cell["pins"]
                  if pin.get("max_transition") is not None]
    max_transition = max(pin_limits) if pin_limits else header["default_max_transition"]
    out.open("library", f"{name}__{corner.name}")
    _header_group(out, corner, header, sizes, max_transition)
    for cell in cells:
        _cell_group(out, cell)
    out.close()
    return "\n".join(out.lines) + "\n"


def _replace(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)

        # mkstemp makes the file private; a library is for every user
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def write_library(corner, cells, path, header, command=None, name="atlimitarcs"):
    _replace(path, render(corner, list(cells), header, command, name))


def _load_cells(corner, cells_dir):
    cells_dir = Path(cells_dir)
    files = sorted(cells_dir.glob("*.json"))
    if not files:
        raise LibertyError(f"{cells_dir}: no cell results")
    results = {}
    for file in files:
        try:
            cell = json.loads(file.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise LibertyError(f"{file}: {error}")
        if not isinstance(cell, dict) or not isinstance(cell.get("cell"), str):
            raise LibertyError(f"{file}: no cell name")
        if cell.get("corner") != corner.name:
            raise LibertyError(f"{file}: corner {cell.get('corner')!r} is not {corner.name}")
        if cell["cell"] in results:
            raise LibertyError(f"{file}: cell {cell['cell']} is also in {results[cell['cell']][0]}")
        results[cell["cell"]] = (file, cell)
    return [results[name] for name in sorted(results)]


def assemble(corner, cells_dir, path, header=None, command=None, name="atlimitarcs"):
    if header is None:
        header = read_kit_header()
    written, excluded, cells = [], [], []
    for file, cell in _load_cells(corner, cells_dir):
        if cell.get("excluded") is not None:
            if not isinstance(cell["excluded"], str) or not cell["excluded"].strip():
                raise LibertyError(f"{file}: excluded without a reason")
            excluded.append(cell["cell"])
            continue
        try:
            _check_cell(corner, cell)
        except LibertyError as error:
            raise LibertyError(f"{file}: {error}")
        cells.append(cell)
        written.append(cell["cell"])
    write_library(corner, cells, path, header, command, name)
    return written, excluded
