import argparse
import json
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

from . import build, corners, driver, liberty, limits, netlist, options, recognise, spef, steps, tables
from . import three_state_check, wire
from .flow import drive, gather
from .options import UsageError
from .pool import Pool, PoolError, SimulationError

BUDGET_NAMES = ("period", "current_density", "wire_width")
FIGURES = ("three_state_tables",)
# the budget is written with full float precision, so only rounding in the option's text may differ
BUDGET_TOLERANCE = 1e-9
# the lines whose wire-mode fit the bench checks: the kit's met1 and a bundle in its place
BENCH_WIRE = "met1:metal,met1:swcnt"


class VerifyError(Exception):
    pass


def written_limits(path, output):
    """The driver model, max_capacitance and binding limit of one output as the build wrote them, in SI units,
    with the pin capacitance that its loads include (zero for an output that is never Z)."""
    try:
        result = json.loads(Path(path).read_text())
        entry = result["report"]["limits"][output]
        fits = {label: {edge: (values["rout"] * 1e3, values["cout"] * 1e-12) for edge, values in edges.items()}
                for label, edges in entry["fits"].items()}
        [pin] = [pin for pin in result["pins"] if pin["name"] == output]
        own = pin["capacitance"] * 1e-12 if pin.get("three_state") else 0.0
        return fits, entry["max_capacitance"] * 1e-12, entry["binding"], own
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise VerifyError(f"{path}: no driver model for output {output} ({error!r})")


def verify_output(group, fits, maximum, binding, budget):
    """Fresh runs against the written model: loads it never saw, the playback and the direct run at
    max_capacitance."""
    group = [setup for setup in group if setup.kind == "combinational"]
    if not group:
        raise VerifyError("no combinational arc drives the output, so no driver model was written")
    missing = [setup.label for setup in group if setup.label not in fits]
    if missing:
        raise VerifyError(f"no written fit for {', '.join(missing)}")

    # the written Rout and Cout, with the cell's own delays at the fit loads measured again
    loads = driver.fit_loads(maximum, group[0].pin_capacitance)
    results = yield [tables.job(setup, [(tables.FIRST_SLEW, load) for load in loads]) for setup in group]
    model = {}
    for setup, measured in zip(group, results):
        points = [tables.assign(setup, values) for values in measured]
        model[setup.label] = {edge: driver.Fit(fits[setup.label][edge][0], fits[setup.label][edge][1], loads,
                                               [point[f"cell_{edge}"] for point in points])
                              for edge in driver.EDGES}

    unseen = yield from driver.held_out(group, model)
    played = yield from driver.playback(group, model)
    if binding == "time":
        confirmed, _ = yield from limits.confirm_time(group, budget, maximum)
    else:
        settled = yield from limits.rms_at(group, maximum, budget.period)
        confirmed = {"excess": (settled.current / budget.current - 1) * 100}
    return unseen["ratio"], played["ratio"], confirmed["excess"]


def within(figure, bound):
    """A figure meets its bound when it is a number no larger than it; nan never does."""
    return figure <= bound


def written_budget(path):
    """The budget that a built cell's limits were set with: period in ns, J in mA/um, w in um."""
    try:
        written = json.loads(Path(path).read_text())["report"]["budget"]
        return {name: float(written[name]) for name in BUDGET_NAMES}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise VerifyError(f"{path}: no budget of the build ({error!r}); build the cell again")


def same_budget(path, written, args):
    """Refuse a budget other than the one the library was built with."""
    for name in BUDGET_NAMES:
        given = getattr(args, name)
        if not math.isclose(given, written[name], rel_tol=BUDGET_TOLERANCE):
            option = "--" + name.replace("_", "-")
            raise VerifyError(f"{option} {given:g} is not the {written[name]:g} that {path} was built with")


def run(argv):
    parser = argparse.ArgumentParser(prog="atlimitarcs verify",
                                     description="simulate the written driver models, load limits and three-state tables again")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="corner name (default: $SIGNOFF_CORNER)")
    parser.add_argument("--cells", type=options.names, default=build.CELLS)
    parser.add_argument("--built", type=Path, default=Path("build"), help="the --out folder of the lib run")
    parser.add_argument("--cells-dir", type=Path, default=Path("cells"))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--limits", type=Path, default=corners.LIMITS, help="the limits file that holds the corner")
    parser.add_argument("--only", choices=FIGURES, default=None,
                        help="print this figure alone, for a library whose other figures are judged elsewhere")
    parser.add_argument("--at-most", type=float, default=None,
                        help="with --only: exit 1 when the figure exceeds this bound")
    options.scheduler_option(parser)
    options.budget_options(parser)
    wire.wire_options(parser, BENCH_WIRE)
    args = parser.parse_args(argv)
    if not args.corner:
        print("atlimitarcs verify: no corner (--corner or $SIGNOFF_CORNER)", file=sys.stderr)
        return 2
    if args.at_most is not None and args.only is None:
        print("atlimitarcs verify: --at-most needs --only", file=sys.stderr)
        return 2

    # a run folder of its own, which goes afterwards
    own_folder = not os.environ.get("SIGNOFF_DIR")
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="atlimitarcs-verify-"))
    try:
        return verified(args, folder)
    finally:
        if own_folder:
            shutil.rmtree(folder, ignore_errors=True)


def verified(args, folder):
    pool = None
    try:
        options.chosen(args.cells, "--cells", "cell")
        options.jobs(args.jobs)
        options.scheduler(args)
        budget = options.budget(args)
        # a cache of its own beside the built results, apart from the build's, so that every figure comes from
        # runs of verify's own decks while a second verify of the same build, a fault's among them, reuses them
        pool = Pool(jobs=args.jobs, cache=args.built / "verify-cache", run_root=folder / "verify-run",
                    scheduler=args.scheduler)
        options.pool_folders(pool)
        header = liberty.read_kit_header()
        corner = corners.load(args.limits, [args.corner])[0]
        lines, fanout = wire_lines(args, corner)
        limit = float(header["default_max_transition"]) * header["time_scale"]
        thresholds = tables.Thresholds.from_header(header, corner.vdd)
        tasks, names, three_state_tasks, wire_tasks = [], [], [], []
        for name in args.cells:
            results = args.built / "cells" / corner.name / f"{name}.json"
            same_budget(results, written_budget(results), args)
            subckt = netlist.read(args.cells_dir / f"{name}.spice", cell=name)
            netlist.check_sizes(subckt, corner.process)
            cell = recognise.recognise(subckt)
            setups = tables.setups(cell, corner, thresholds)
            driver_outputs = {} if args.only == "three_state_tables" else \
                build._grouped(setups, lambda setup: setup.arc.output)
            for output, group in driver_outputs.items():
                fits, maximum, binding, own = written_limits(results, output)
                for setup in group:
                    setup.pin_capacitance = own
                tasks.append(checked(group, fits, maximum, binding, budget, limit))
                wire_tasks.append(wire_checked(group, fits, own, fanout or written_fanout(results), lines, budget,
                                               limit))
                names.append(f"{name} {output}")
            if any(cell.three_state.get(output) for output in cell.outputs):
                outputs = three_state_check.read_results(results, cell, corner, header)
                three_state_tasks.append(three_state_check.check_outputs(outputs, cell, corner, thresholds))
        outcome = drive(pool, gather(tasks + three_state_tasks + wire_tasks))
        figures, three_state = outcome[:len(tasks)], outcome[len(tasks):len(outcome) - len(wire_tasks)]
        wire_figures = wire_report(corner, names, pool, lines, outcome[len(outcome) - len(wire_tasks):]) \
            if wire_tasks else []

        # a run whose cells have no three-state output prints no three-state figure
        three_state_lines = []
        if three_state:
            seconds = sum(pool.seconds_by_label.get(label, 0.0) for result in three_state
                          for label in result["labels"])
            three_state_lines = three_state_check.report(corner, three_state, seconds)
    except (UsageError, VerifyError, PoolError, SimulationError, corners.CornerError, liberty.LibertyError,
            netlist.NetlistError, recognise.RecognitionError, tables.TablesError, driver.DriverError,
            limits.LimitsError, steps.StepError, three_state_check.ThreeStateError, spef.SpefError,
            wire.WireError) as error:
        print(f"atlimitarcs verify: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"atlimitarcs verify: {options.file_error(error)}", file=sys.stderr)
        return 1
    finally:
        if pool is not None:
            pool.close()

    if args.only == "three_state_tables" and not three_state_lines:
        print(f"atlimitarcs verify: no cell of --cells has a three-state output", file=sys.stderr)
        return 1
    if args.only is None:
        for name, (unseen, played, excess) in zip(names, figures):
            print(f"# {corner.name} {name}: fit_unseen {unseen:.3f}, playback {played:.3f}, "
                  f"limits_confirmed {excess:.3f} %")
        print(f"fit_unseen = {max(figure[0] for figure in figures):.6g}")
        print(f"playback = {max(figure[1] for figure in figures):.6g}")
        print(f"limits_confirmed = {max(figure[2] for figure in figures):.6g}")
    for line in three_state_lines:
        print(line)
    for line in wire_figures:
        print(line)
    if args.at_most is not None:
        figure = three_state_check.worst(entry["worst"] for result in three_state
                                         for entry in result["tables"])["ratio"]
        if not within(figure, args.at_most):
            print(f"atlimitarcs verify: {args.only} = {figure:.6g} at {corner.name} exceeds {args.at_most:g}",
                  file=sys.stderr)
            return 1
    return 0


def checked(group, fits, maximum, binding, budget, limit):
    # the load search only sets each state's expected transition, which sizes the windows and steps
    searched = build.searched_setups(group)
    yield from tables.load_search(searched, limit)
    return (yield from verify_output(group, fits, maximum, binding, budget))


def wire_lines(args, corner):
    """The lines of --wire at the corner and the fanout load of --fanout-load, checked before any run."""
    layers = spef.read_layers(spef.kit_tech_lef())
    choices = wire.choices(args.wire, layers)
    bundle = wire.bundle_inputs(args)
    return [wire.line_at(choice, corner, bundle, layers) for choice in choices], wire.fanout_load(args)


def written_fanout(path):
    """Four times the largest input capacitance that the build wrote for the cell, in F."""
    try:
        pins = json.loads(Path(path).read_text())["pins"]
        largest = max(pin["capacitance"] for pin in pins if pin["direction"] == "input")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise VerifyError(f"{path}: no input capacitance for the fanout load ({error!r})")
    if not largest > 0:
        raise VerifyError(f"{path}: the largest input capacitance {largest!r} pF is no load")
    return wire.FANOUT * largest * 1e-12


def wire_checked(group, fits, own, fanout, lines, budget, limit):
    """The wire-mode fit of one output on every line from its written lumped fits, and equation (3) with it
    against the transistors at lengths the fit never saw."""
    searched = build.searched_setups(group)
    yield from tables.load_search(searched, limit)
    found = yield from wire.output_wires(group, lines, fanout, wire.lumped_start(fits, own), budget.period,
                                         check=True)
    return found


def wire_report(corner, names, pool, lines, found):
    """The printed lines of the wire checks: each line's inputs, each output's longest wire and check, the
    transients and seconds that they took, and wire_unseen."""
    failed = [f"{name}: {entry}" for name, fitted in zip(names, found) for entry in fitted
              if isinstance(entry, wire.WireError)]
    if failed:
        raise VerifyError(f"no wire-mode fit for {len(failed)} outputs and lines: " + "; ".join(failed))
    printed = [f"# {corner.name} {line.describe()}" for line in lines]
    worst = None
    for name, fitted in zip(names, found):
        for entry in fitted:
            unseen, chosen = entry.unseen, entry.longest
            printed.append(f"# {corner.name} {name} {entry.wire.layer}:{entry.wire.material}: longest wire "
                           f"{chosen['length'] * 1e6:.2f} um into {entry.load * 1e15:.2f} fF ({chosen['edge']}, "
                           f"Rout {chosen['rout'] / 1e3:.3f} kohm, Cout {chosen['cout'] * 1e15:.2f} fF, "
                           f"{len(entry.rounds)} rounds), wire_unseen {unseen['ratio']:.3f} at "
                           f"{unseen['length'] * 1e6:.4g} um {unseen['edge']} ({unseen['model'] * 1e12:.1f} ps "
                           f"against {unseen['measured'] * 1e12:.1f} ps)")
            worst = unseen["ratio"] if worst is None else max(worst, unseen["ratio"])
    if worst is None:
        raise VerifyError("no output was checked on a wire")

    # a wire deck serves every line of one state, so its seconds are counted by the deck's label
    transients = sum(entry.transients for fitted in found for entry in fitted)
    seconds = sum(value for label, value in pool.seconds_by_label.items() if label.endswith(" wire"))
    printed.append(f"# {corner.name} wire checks: {transients} transients, {seconds:.1f} s of ngspice")
    printed.append(f"wire_unseen = {worst:.6g}")
    return printed


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
