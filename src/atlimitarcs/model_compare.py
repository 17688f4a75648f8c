import dataclasses
import os
import statistics
from importlib import resources
from pathlib import Path

from . import build, compare, corners, interpolate, liberty, netlist, options, recognise, tables
from .flow import drive, gather
from .options import UsageError
from .pool import Pool

CORNERS = Path(str(resources.files(__package__).joinpath("model_corners.toml")))
DEFAULT_CORNERS = ["tt_025C_1v80", "ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95"]
KIT_CELLS = ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__inv_1",
             "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__nand3_1"]
SETS = ("combined", "binned")
BASE = "tt_025C_1v80"
SLOW = "ss_100C_1v60"

# (slew, load) positions of the ratio study in the slow corner's kit index; they lie inside the typical
# corner's index, whose kit table is interpolated there and never extrapolated
POSITIONS = ((1, 2), (1, 5), (4, 2), (4, 5))

# the build's first load probe expects a 0.1 ns output transition, a window that the binned set's
# mux2_1 outlasts at ss_n40C_1v60 (a 0.68 ns fall at 1 fF), so both sets take 1 ns at either probe
GUESSES = (1.0e-9, 1.0e-9)

# folders that the sign-off reads or that the characterisation caches into
SIGNED_OFF = ("build/lib", "build/kitref", "build/cache", "build/extracted", "signoff")


def arc_key(arc):
    return (arc.input, arc.output, arc.kind)


def guarded_folder(folder):
    """The folder of the comparison's cache and runs, refused where it is or lies in one that the sign-off
    reads, so that no result of the binned set sits among the signed-off flow's files."""
    folder = Path(folder)
    forbidden = [Path(name) for name in SIGNED_OFF]
    if os.environ.get("ATLIMITARCS_CACHE"):
        forbidden.append(Path(os.environ["ATLIMITARCS_CACHE"]))
    resolved = folder.resolve()
    for other in forbidden:
        other = other.resolve()
        if resolved == other or other in resolved.parents or resolved in other.parents:
            raise UsageError(f"--folder {folder} overlaps {other}, which the sign-off reads; the model "
                             f"comparison keeps its runs apart")
    return folder


def spinit_settings(models):
    path = corners.models_dir(models) / "spinit"
    try:
        text = path.read_text()
    except OSError as error:
        raise compare.CompareError(f"{path}: {error.strerror}")
    return [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def same_spinit():
    """The pool writes the combined set's spinit as every run folder's .spiceinit, which serves the binned
    set only while the two files set the same options."""
    combined, binned = spinit_settings("combined"), spinit_settings("binned")
    if combined != binned:
        raise compare.CompareError(f"the spinit of libs.tech/ngspice sets {binned}, that of libs.tech/combined "
                                   f"{combined}, so the binned set cannot run with the pool's .spiceinit")


def ratio_points(cell_name, header, positions=POSITIONS):
    """The (slew, load) of each position in the slow corner's kit index of a cell, in seconds and farads,
    each inside the span of the typical corner's index."""
    slews, loads = build.kit_first_index(SLOW, cell_name, header, 0.0)
    try:
        points = [(slews[i], loads[j]) for i, j in positions]
    except IndexError:
        raise compare.CompareError(f"{cell_name}: a ratio position {positions} lies outside the kit's "
                                   f"{len(slews)} by {len(loads)} index at {SLOW}")
    base_slews, base_loads = build.kit_first_index(BASE, cell_name, header, 0.0)
    for slew, load in points:
        if not (base_slews[0] <= slew <= base_slews[-1] and base_loads[0] <= load <= base_loads[-1]):
            raise compare.CompareError(f"{cell_name}: the ratio point {slew * 1e9:.4g} ns, {load * 1e15:.4g} fF "
                                       f"lies outside the kit's index at {BASE}")
    return points


def measure(cell, corner, header, extra=(), grid=True):
    """Every table of every arc at the kit's index points of the corner, and the first arc at the extra
    (slew, load) points, each the slowest over the side states as the reference library writes it. The
    setups are sized by the build's load search, from longer first guesses (GUESSES).
    Returns the arcs, each arc's index and {arc: {(slew, load): {table: seconds}}}."""
    thresholds = tables.Thresholds.from_header(header, corner.vdd)
    limit = float(header["default_max_transition"]) * header["time_scale"]
    setups, _, _ = yield from build.sized_setups(cell, corner, thresholds, limit, GUESSES)

    groups = build._grouped(setups, lambda setup: arc_key(setup.arc))
    arcs, grids, asked = {}, {}, []
    for key, group in groups.items():
        arcs[key] = group[0].arc
        slews, loads = build.kit_first_index(corner.name, cell.name, header, group[0].pin_capacitance)
        points = [(slew, load) for slew in slews for load in loads] if grid else []
        if grid:
            grids[key] = (slews, loads)
        if key == arc_key(cell.arcs[0]):
            points += [point for point in extra if point not in points]
        if points:
            asked += [(key, setup, points) for setup in group]
    results = yield [tables.job(setup, points) for _, setup, points in asked]

    found = [(key, point, tables.assign(setup, values))
             for (key, setup, points), measured in zip(asked, results)
             for point, values in zip(points, measured)]
    return arcs, grids, slowest(found)


def slowest(found):
    """The largest value of each table at each point of an arc over its side states, from (arc, point,
    {table: value}) entries: {arc: {point: {table: value}}}."""
    values = {}
    for key, point, measured in found:
        entry = values.setdefault(key, {}).setdefault(point, {})
        for name, value in measured.items():
            entry[name] = max(entry.get(name, value), value)
    return values


def library_result(cell_name, arcs, grids, values, header):
    """The measured tables in the form of a reference library's cell result, for compare.compare_cell."""
    time_scale, cap_scale = header["time_scale"], header["cap_scale"]
    pins = {}
    for key, (slews, loads) in grids.items():
        arc = arcs[key]
        entry = {"related_pin": arc.input, "timing_type": arc.kind, "timing_sense": arc.sense,
                 "index_1": [slew / time_scale for slew in slews], "index_2": [load / cap_scale for load in loads]}
        for name in tables.TABLE_NAMES:
            if all(name in values[key][(slew, load)] for slew in slews for load in loads):
                entry[name] = [[values[key][(slew, load)][name] / time_scale for load in loads] for slew in slews]
        pins.setdefault(arc.output, []).append(entry)
    return {"cell": cell_name, "pins": [{"name": output, "timing": groups} for output, groups in pins.items()]}


def kit_first_arc(corner_name, cell_name, arc):
    """The kit's tables of the arc, {table: (index_1, index_2, rows)}, from its one matching group."""
    found = compare.matching(compare.kit_tables(corner_name, cell_name), arc.output,
                             {"related_pin": arc.input, "timing_type": arc.kind, "timing_sense": arc.sense})
    if len(found) != 1:
        raise compare.CompareError(f"{cell_name}: {len(found)} kit groups at {corner_name} match "
                                   f"{arc.input}->{arc.output}, not one")
    return found[0]


def kit_ratio(slow_table, base_table, slew, load):
    """The kit's slow value at its own index point over its typical value interpolated at the same point."""
    slews, loads, rows = slow_table
    try:
        slow = rows[compare._position(slews, slew)][compare._position(loads, load)]
    except ValueError:
        raise compare.CompareError(f"{slew:g} ns, {load:g} pF is not a point of the kit's slow index")
    base_slews, base_loads, base_rows = base_table
    if not (base_slews[0] <= slew <= base_slews[-1] and base_loads[0] <= load <= base_loads[-1]):
        raise compare.CompareError(f"{slew:g} ns, {load:g} pF lies outside the kit's typical index, whose "
                                   f"table would be extrapolated")
    return slow / interpolate.bilinear(base_slews, base_loads, base_rows, slew, load)


def ratio_rows(cell, points, measured, header):
    """For the first arc of a cell at each point: the table, the kit's ratio of the slow corner to the
    typical one, and each set's ratio from its runs. measured[models][corner] holds measure's values."""
    arc = cell.arcs[0]
    key = arc_key(arc)
    time_scale, cap_scale = header["time_scale"], header["cap_scale"]
    kit_slow, kit_base = kit_first_arc(SLOW, cell.name, arc), kit_first_arc(BASE, cell.name, arc)
    rows = []
    for slew, load in points:
        for name in tables.TABLE_NAMES:
            if name not in kit_slow or name not in kit_base:
                continue
            ratios = {}
            for models in SETS:
                try:
                    slow = measured[models][SLOW][key][(slew, load)][name]
                    base = measured[models][BASE][key][(slew, load)][name]
                except KeyError:
                    raise compare.CompareError(f"{cell.name} {arc.input}->{arc.output}: no {models} {name} at "
                                               f"{slew * 1e9:.4g} ns, {load * 1e15:.4g} fF at both corners")
                ratios[models] = slow / base
            kit = kit_ratio(kit_slow[name], kit_base[name], slew / time_scale, load / cap_scale)
            rows.append({"cell": cell.name, "arc": f"{arc.input}->{arc.output}", "slew": slew, "load": load,
                         "table": name, "kit": kit, **ratios})
    return rows


def percent(value):
    return f"{value * 100:.1f}%"


def run(args):
    if args.models != "binned":
        raise UsageError(f"--models takes binned, which is measured beside the combined set, not {args.models!r}")
    corner_names = args.corners or DEFAULT_CORNERS
    options.chosen(corner_names, "--corners", "corner")
    options.chosen(args.cells, "--cells", "cell")
    options.jobs(args.jobs)
    options.scheduler(args)
    for needed in (BASE, SLOW):
        if needed not in corner_names:
            raise UsageError(f"the ratio study divides {SLOW} by {BASE}, so --corners must name {needed}")
    chosen = corners.load(args.limits or CORNERS, corner_names)
    folder = guarded_folder(args.folder)
    same_spinit()

    header = liberty.read_kit_header()
    cells = [recognise.recognise(netlist.read(Path(args.cells_dir) / f"{name}.spice", cell=name))
             for name in args.cells]
    points = {cell.name: ratio_points(cell.name, header) for cell in cells}
    with Pool(jobs=args.jobs, cache=folder / "cache", run_root=folder / "run", scheduler=args.scheduler) as pool:
        options.pool_folders(pool)
        asked = [(models, corner, cell) for models in SETS for corner in chosen for cell in cells]
        found = drive(pool, gather(
            measure(cell, dataclasses.replace(corner, models=models), header,
                    points[cell.name] if corner.name == BASE else ())
            for models, corner, cell in asked))
    measured = {}
    for (models, corner, cell), (arcs, grids, values) in zip(asked, found):
        measured.setdefault(models, {}).setdefault(corner.name, {})[cell.name] = (arcs, grids, values)

    print(f"models: combined {corners.models_dir('combined') / 'sky130.lib.spice'}, binned "
          f"{corners.models_dir('binned') / 'sky130.lib.spice'}; every arc at the kit's index points, the "
          f"slowest side state")
    for corner in chosen:
        pooled = {models: [] for models in SETS}
        for cell in cells:
            words = []
            for models in SETS:
                arcs, grids, values = measured[models][corner.name][cell.name]
                errors, left_out, _ = compare.compare_cell(
                    library_result(cell.name, arcs, grids, values, header), corner.name)
                if not errors:
                    raise compare.CompareError(f"{corner.name} {cell.name}: no {models} table matched the kit's")
                pooled[models] += errors
                words.append(f"{models} {percent(statistics.median(errors))} over {len(errors)} points "
                             f"({left_out} left out)")
            print(f"{corner.name} {cell.name}: " + ", ".join(words))
        print(f"{corner.name}: " + ", ".join(f"{models} {percent(statistics.median(pooled[models]))} over "
                                             f"{len(pooled[models])} points" for models in SETS))

    print(f"ratio {SLOW} / {BASE}, first arc of each cell, kit's typical table interpolated at the slow index "
          f"point:")
    rows = []
    for cell in cells:
        by_set = {models: {name: measured[models][name][cell.name][2] for name in (BASE, SLOW)}
                  for models in SETS}
        for row in ratio_rows(cell, points[cell.name], by_set, header):
            rows.append(row)
            print(f"{row['cell']} {row['arc']} slew {row['slew'] * 1e9:.4g} ns load {row['load'] * 1e15:.4g} fF "
                  f"{row['table']}: kit {row['kit']:.3f}, "
                  + ", ".join(f"{models} {row[models]:.3f} ({row[models] / row['kit'] - 1:+.1%})" for models in SETS))
    for models in SETS:
        for kind, names in (("delay", ("cell_rise", "cell_fall")), ("slew", ("rise_transition", "fall_transition"))):
            off = [row[models] / row["kit"] - 1 for row in rows if row["table"] in names]
            print(f"{models} {kind} ratios against the kit's: {min(off):+.1%} to {max(off):+.1%}, median "
                  f"{statistics.median(off):+.1%} over {len(off)}")
    print(pool.report_line(f"compare --models binned {len(cells)} cells x {len(chosen)} corners x 2 sets"))
