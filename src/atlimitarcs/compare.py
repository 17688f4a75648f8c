import argparse
import json
import statistics
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from . import corners, kit, liberty, model_compare, netlist, options, recognise, tables
from .options import UsageError
from .pool import PoolError, SimulationError

KIT_LIMITS = Path("signoff/kitref.limits.toml")

# a kit value this close to zero (a disable delay at its sign change) has no meaningful relative error
SMALLEST_VALUE = 2e-3


class CompareError(Exception):
    pass


def kit_tables(corner_name, cell_name):
    """The kit's table values of one cell, for the comparison only: {(pin, related_pin, timing_type,
    sense): {table: (index_1, index_2, rows)}}."""
    path = kit.kit_library_path(corner_name)
    group = parse_liberty(kit._cut_cell(path, path.read_text(), cell_name))
    found = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            key = (kit._text(pin.args[0]), kit._text(timing["related_pin"]), kit._text(timing["timing_type"]),
                   kit._text(timing["timing_sense"]) if timing.get("timing_sense") else None)
            entry = found.setdefault(key, {})
            for name in tables.TABLE_NAMES:
                for table in timing.get_groups(name):
                    if not table.get_attributes("index_1"):
                        continue
                    index_1 = [float(value) for value in table.get_array("index_1").flatten()]
                    index_2 = [float(value) for value in table.get_array("index_2").flatten()]
                    rows = table.get_array("values").tolist()
                    entry[name] = (index_1, index_2, rows)
    return found


def errors(ours, theirs):
    """Relative errors of our table against the kit's at every kit index point, and the count left out: kit
    values near zero, and kit loads below our first load, which a three-state output whose own pin
    capacitance exceeds the kit's cannot see (tables.loads_above_pin)."""
    slews, loads, rows = ours
    kit_slews, kit_loads, kit_rows = theirs
    found, left_out = [], 0
    for i, slew in enumerate(kit_slews):
        for j, load in enumerate(kit_loads):
            if load < loads[0] * (1 - 1e-9):
                left_out += 1
                continue
            try:
                value = rows[_position(slews, slew)][_position(loads, load)]
            except ValueError:
                raise CompareError(f"the kit's index point {slew:g} ns, {load:g} pF is not on our index")
            reference = kit_rows[i][j]
            if abs(reference) < SMALLEST_VALUE:
                left_out += 1
                continue
            found.append(abs(value - reference) / abs(reference))
    return found, left_out


def _position(index, value):
    for k, entry in enumerate(index):
        if abs(entry - value) <= 1e-9 * max(abs(value), 1e-12):
            return k
    raise ValueError(value)


def matching(kit_groups, output, group):
    """The kit's groups of the same output, pin and type; the same sense where the kit has it."""
    same = {key: value for key, value in kit_groups.items()
            if key[:3] == (output, group["related_pin"], group["timing_type"])}
    sensed = {key: value for key, value in same.items() if key[3] == group["timing_sense"]}
    return list((sensed or same).values())


def compare_cell(result, corner_name):
    kit_groups = kit_tables(corner_name, result["cell"])
    lines, pooled, left_out = [], [], 0
    for pin in result["pins"]:
        for group in pin.get("timing") or []:
            for theirs in matching(kit_groups, pin["name"], group):
                for name in tables.TABLE_NAMES:
                    if name not in group or name not in theirs:
                        continue
                    found, skipped = errors((group["index_1"], group["index_2"], group[name]), theirs[name])
                    pooled += found
                    left_out += skipped
    states = []
    for state in result.get("report", {}).get("states", []):
        found = []
        for theirs in matching(kit_groups, state["output"], state):
            for name in tables.TABLE_NAMES:
                if name in state and name in theirs:
                    found += errors((state["index_1"], state["index_2"], state[name]), theirs[name])[0]
        if found:
            states.append((state["related_pin"], state["when"], statistics.median(found)))
    return pooled, left_out, states


def run(argv):
    parser = argparse.ArgumentParser(prog="atlimitarcs compare",
                                     description="compare a reference library with the kit's tables at the "
                                                 "kit's own index points, or, with --models binned, the kit "
                                                 "cells under the combined and the binned model sets")
    parser.add_argument("--built", type=Path, default=Path("build/kitref"))
    parser.add_argument("--corners", type=options.names, default=None,
                        help="comma-separated corner names (default: the kit reference corners, or with "
                             "--models the corners " + ",".join(model_compare.DEFAULT_CORNERS) + ")")
    parser.add_argument("--limits", type=Path, default=None,
                        help=f"limits file whose corners --corners names (default {KIT_LIMITS}, or with --models "
                             f"the comparison's own list of kit corners)")
    parser.add_argument("--models", default=None,
                        help="binned: characterise the kit cells at the kit's index points under the combined "
                             "and the binned set of libs.tech/ngspice, for the comparison only")
    parser.add_argument("--cells", type=options.names, default=model_compare.KIT_CELLS,
                        help="with --models, comma-separated kit cell names")
    parser.add_argument("--cells-dir", type=Path, default=Path("build/extracted"),
                        help="with --models, the folder of the extracted kit cells")
    parser.add_argument("--folder", type=Path, default=Path("build/models"),
                        help="with --models, the folder of the comparison's cache and runs")
    parser.add_argument("--jobs", type=int, default=None, help="with --models, ngspice runs at once")
    options.scheduler_option(parser)
    args = parser.parse_args(argv)
    try:
        if args.models is not None:
            model_compare.run(args)
            return 0
        corner_names = args.corners or ["tt_025C_1v80", "tt_100C_1v80", "ss_n40C_1v60", "ss_100C_1v60"]
        options.chosen(corner_names, "--corners", "corner")
        corners.load(args.limits or KIT_LIMITS, corner_names)
        for corner_name in corner_names:
            files = sorted((args.built / "cells" / corner_name).glob("*.json"))
            if not files:
                raise CompareError(f"{args.built / 'cells' / corner_name}: no cell results")
            pooled = []
            for file in files:
                result = json.loads(file.read_text())
                if result.get("excluded"):
                    print(f"{corner_name} {result['cell']}: left out of the library ({result['excluded'][:120]})")
                    continue
                found, left_out, states = compare_cell(result, corner_name)
                if not found:
                    raise CompareError(f"{file}: no table matched the kit's")
                pooled += found
                print(f"{corner_name} {result['cell']}: median {statistics.median(found) * 100:.1f}%, worst "
                      f"{max(found) * 100:.1f}% over {len(found)} points ({left_out} kit values under "
                      f"{SMALLEST_VALUE * 1e3:g} ps or below our first load left out)")
                for related, when, median in states:
                    print(f"    {related} when {when}: median {median * 100:.1f}%")
            if not pooled:
                raise CompareError(f"{corner_name}: no cell of the library to compare")
            print(f"{corner_name}: median {statistics.median(pooled) * 100:.1f}% over {len(pooled)} points of the "
                  f"kit's index")
    except (CompareError, UsageError, corners.CornerError, kit.KitError, netlist.NetlistError,
            recognise.RecognitionError, tables.TablesError, PoolError, SimulationError, liberty.LibertyError,
            ValueError, KeyError) as error:
        print(f"atlimitarcs compare: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"atlimitarcs compare: {options.file_error(error)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
