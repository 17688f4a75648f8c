import copy
import math
import os
import re
from pathlib import Path

from liberty.parser import parse_liberty

from . import liberty

KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"

_TOKENS = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.DOTALL)
_CELL_START = re.compile(r"^[ \t]*cell\s*\(", re.MULTILINE)

_cache = {}


class KitError(liberty.LibertyError):
    pass


def kit_library_path(corner_name):
    if not isinstance(corner_name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", corner_name):
        raise KitError(f"{corner_name!r} is not a corner name")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit library cannot be found")
    path = Path(root) / KIT_LIBRARY.format(corner=corner_name)
    if not path.is_file():
        raise KitError(f"{path}: no such kit library")
    return path


def _text(value):
    return str(getattr(value, "value", value))


# cell group

def _cut_cell(path, text, cell_name):
    pattern = r"^[ \t]*cell\s*\(\s*\"?" + re.escape(cell_name) + r"\"?\s*\)\s*\{"
    starts = list(re.finditer(pattern, text, re.MULTILINE))
    if not starts:
        raise KitError(f"{path}: no cell {cell_name} in the kit library")
    if len(starts) > 1:
        raise KitError(f"{path}: cell {cell_name} is given {len(starts)} times")

    start = starts[0]
    depth = 0
    for token in _TOKENS.finditer(text, start.end() - 1):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                group = text[start.start():token.end()]
                break
    else:
        raise KitError(f"{path}: the group of cell {cell_name} is not closed")

    # a lost brace lets the count run on over the next cells, which would then parse as part of this one
    if _CELL_START.search(group, start.end() - start.start()):
        raise KitError(f"{path}: the group of cell {cell_name} does not close before the next cell")
    return group


def _one(where, group, name):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise KitError(f"{where}: {len(values)} {name} attributes, not one")
    return _text(values[0])


def _axis(where, table, name):
    try:
        array = table.get_array(name)
        values = tuple(float(value) for value in array.flatten())
    except Exception as error:
        raise KitError(f"{where}: {name} cannot be read: {error}")
    if not values:
        raise KitError(f"{where}: {name} is empty")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise KitError(f"{where}: {name} {values} holds a value that is not a positive number")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise KitError(f"{where}: {name} {values} does not increase")
    return values


def _table(where, table):
    template = _text(table.args[0]) if table.args else ""
    present = [name for name in ("index_1", "index_2") if table.get_attributes(name)]
    if not present and template == "scalar":
        return {"index_1": (), "index_2": ()}
    if len(present) != 2:
        # the template's own index is outside the cut, so a table must carry both of its axes
        raise KitError(f"{where}: template {template!r} without both index_1 and index_2")
    for name in present:
        if len(table.get_attributes(name)) != 1:
            raise KitError(f"{where}: {name} is given more than once")
    return {name: _axis(where, table, name) for name in present}


def _read_cell(path, cell_name):
    try:
        header = liberty.read_kit_header(path)
    except liberty.LibertyError as error:
        raise KitError(str(error))
    if not math.isclose(header["time_scale"], 1e-9) or not math.isclose(header["cap_scale"], 1e-12):
        raise KitError(f"{path}: units {header['time_unit']} and {header['capacitive_load_unit']} "
                       "are not ns and pF")

    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: {error}")
    group_text = _cut_cell(path, text, cell_name)
    try:
        cell = parse_liberty(group_text)
    except Exception as error:
        raise KitError(f"{path}: the group of cell {cell_name} cannot be parsed: {error}")
    if getattr(cell, "group_name", None) != "cell" or [_text(arg) for arg in cell.args] != [cell_name]:
        raise KitError(f"{path}: the group of cell {cell_name} is not a cell group of that name")

    outputs = {}
    for pin in cell.get_groups("pin"):
        if len(pin.args) != 1:
            raise KitError(f"{path}: cell {cell_name} has a pin group named {pin.args}")
        pin_name = _text(pin.args[0])
        where = f"{path}: cell {cell_name} pin {pin_name}"
        if _one(where, pin, "direction") != "output":
            continue

        groups = []
        for timing in pin.get_groups("timing"):
            related_pin = _one(where, timing, "related_pin")
            where_group = f"{where} timing from {related_pin}"
            timing_type = _one(where_group, timing, "timing_type")
            senses = timing.get_attributes("timing_sense")
            if len(senses) > 1:
                raise KitError(f"{where_group}: {len(senses)} timing_sense attributes")

            tables = {}
            for name in liberty.TABLES:
                found = timing.get_groups(name)
                if len(found) > 1:
                    raise KitError(f"{where_group} ({timing_type}): {name} is given {len(found)} times")
                if found:
                    tables[name] = _table(f"{where_group} ({timing_type}) {name}", found[0])
            if not tables:
                raise KitError(f"{where_group} ({timing_type}): no delay or transition table")
            groups.append({"related_pin": related_pin, "timing_type": timing_type,
                           "timing_sense": _text(senses[0]) if senses else None, "tables": tables})
        if groups:
            outputs[pin_name] = groups

    if not outputs:
        raise KitError(f"{path}: cell {cell_name} has no timing group on an output pin")
    return outputs


# kit index

def kit_index(corner_name, cell_name):
    """For each output pin, its timing groups as the kit writes them: related_pin, timing_type, timing_sense,
    and the index_1 (ns) and index_2 (pF) of each delay and transition table; a scalar table has empty
    axes. No table value is read."""
    path = kit_library_path(corner_name)
    key = (str(path), cell_name)
    if key not in _cache:
        _cache[key] = _read_cell(path, cell_name)
    return copy.deepcopy(_cache[key])


def kit_cell_index(corner_name, cell_name):
    """The union of all index_1 values and of all index_2 values of the cell's delay and transition
    tables, each sorted and without repeats."""
    slews, loads = set(), set()
    for groups in kit_index(corner_name, cell_name).values():
        for group in groups:
            for table in group["tables"].values():
                slews.update(table["index_1"])
                loads.update(table["index_2"])
    if not slews or not loads:
        raise KitError(f"{kit_library_path(corner_name)}: cell {cell_name} has only scalar tables")
    return sorted(slews), sorted(loads)
