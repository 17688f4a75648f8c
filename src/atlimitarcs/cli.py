import argparse
import sys
from pathlib import Path

from . import (arcs_command, build, centres, compare, corners, driver, liberty, limits, limits_command, netlist,
               options, paths, pending, recognise, spef, sta, steps, study, techmap, verify)
from .options import UsageError, budget, budget_options
from .pool import Pool, PoolError, SimulationError
from .progress import Progress

USAGE = """usage: atlimitarcs COMMAND [OPTIONS]

Characterise sky130 cells from their transistor netlists and write Liberty.

commands:
  arcs     recognise the function and timing arcs of one cell
  lib      characterise cells at corners and write one library per corner
  limits   print the driver model and the load limits of each output; --temp 150 extrapolates
  study    compare step rules against tight-tolerance reference runs
  centres  simulate the cell centres of built tables and compare them with the judge
  verify   simulate the written driver models, load limits and three-state tables again, for the sign-off
  compare  compare the kit reference library with the kit's tables at the kit's index points; --models binned
           compares the combined and the binned model sets there
  techmap  write a Yosys techmap from the recognised functions and map designs/adder_bus.v with it
  spef     write the wires of a mapped netlist as SPEF from the kit's technology LEF
  sta      read a library, a mapped netlist and its SPEF in OpenSTA, write SDF and read it back
  paths    time the paths of designs/adder_bus.paths in OpenSTA and in ngspice and print the worst error

'atlimitarcs COMMAND --help' describes each command.
"""


def lib_parser():
    parser = argparse.ArgumentParser(prog="atlimitarcs lib", description="characterise cells and write Liberty")
    parser.add_argument("--cells", type=options.names, default=build.CELLS, help="comma-separated cell names")
    parser.add_argument("--corners", type=options.names, default=None,
                        help="comma-separated corner names (default: every corner of the limits file)")
    parser.add_argument("--cells-dir", type=Path, default=Path("cells"))
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--limits", type=Path, default=corners.LIMITS)
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: all cores)")
    options.scheduler_option(parser)
    parser.add_argument("--library", default="atlimitarcs", help="library name, written as NAME__CORNER")
    parser.add_argument("--lib-folder", default="lib",
                        help="folder of the libraries under --out ('' puts OUT/CORNER/NAME__CORNER.lib)")
    parser.add_argument("--kit-index", action="store_true",
                        help="start each table from the index values of the kit's library for the same cell")
    parser.add_argument("--unconditional-only", action="store_true",
                        help="write one group an arc, the slowest state, as the kit does, without state groups")
    parser.add_argument("--keep-going", action="store_true",
                        help="leave a refused cell or a missed arc out of its library with its reason, and exit 0 "
                             "(for a library of cells that the project does not design)")
    parser.add_argument("--pending", type=Path, default=None,
                        help="with --keep-going, fail unless every part left out has a row in this list and "
                             "every row of a built cell still holds")
    budget_options(parser)
    return parser


def command_line(args):
    """The command as it would be typed again, with every choice that shapes the results."""
    words = ["atlimitarcs", "lib", "--cells", ",".join(args.cells), "--corners", ",".join(args.corners),
             "--period", f"{args.period:g}", "--current-density", f"{args.current_density:g}",
             "--wire-width", f"{args.wire_width:g}"]
    if args.cells_dir != Path("cells"):
        words += ["--cells-dir", str(args.cells_dir)]
    if args.limits != corners.LIMITS:
        words += ["--limits", str(args.limits)]
    if args.out != Path("build"):
        words += ["--out", str(args.out)]
    if args.library != "atlimitarcs":
        words += ["--library", args.library]
    if args.lib_folder != "lib":
        words += ["--lib-folder", repr(args.lib_folder) if not args.lib_folder else args.lib_folder]
    words += ["--kit-index"] * args.kit_index + ["--unconditional-only"] * args.unconditional_only
    words += ["--keep-going"] * args.keep_going
    if args.pending is not None:
        words += ["--pending", str(args.pending)]
    return " ".join(words)


def lib_options(argv):
    args = lib_parser().parse_args(argv)
    options.chosen(args.cells, "--cells", "cell")
    if args.corners is None:
        try:
            args.corners = [corner.name for corner in corners.load(args.limits)]
        except corners.CornerError as error:
            raise UsageError(str(error))
    options.chosen(args.corners, "--corners", "corner")
    if args.pending is not None and not args.keep_going:
        raise UsageError("--pending needs --keep-going, without which any part left out stops the run")
    options.jobs(args.jobs)
    options.scheduler(args)
    budget(args)
    return args


def check_cells(names, cells_dir, chosen):
    """Read every cell and hold its device sizes to the bins of each corner's models, before any simulation."""
    for name in names:
        subckt = netlist.read(Path(cells_dir) / f"{name}.spice", cell=name)
        for process in sorted({corner.process for corner in chosen}):
            netlist.check_sizes(subckt, process)


def lib(argv):
    pool = None
    try:
        args = lib_options(argv)
        check_cells(args.cells, args.cells_dir, corners.load(args.limits, args.corners))
        options.writable(args.out, "--out")
        pool = Pool(jobs=args.jobs, progress=Progress(), scheduler=args.scheduler)
        options.pool_folders(pool)
        library = build.Library(args.library, args.lib_folder, args.kit_index, not args.unconditional_only)
        build.run(pool, args.cells, args.corners, args.cells_dir, args.out, args.limits,
                  command=command_line(args), budget=budget(args), library=library, keep_going=args.keep_going,
                  pending=args.pending)
    except (UsageError, PoolError, build.BuildError, pending.PendingError, SimulationError, corners.CornerError,
            liberty.LibertyError, netlist.NetlistError, recognise.RecognitionError, limits.LimitsError,
            driver.DriverError, steps.StepError) as error:
        print(f"atlimitarcs lib: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"atlimitarcs lib: {options.file_error(error)}", file=sys.stderr)
        return 1
    finally:
        if pool is not None:
            pool.close()
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"lib": lib, "arcs": arcs_command.run, "study": study.run, "centres": centres.run,
                "verify": verify.run, "limits": limits_command.run, "compare": compare.run,
                "techmap": techmap.run, "spef": spef.run, "sta": sta.run, "paths": paths.run}
    if argv and argv[0] in ("-h", "--help", "help"):
        print(USAGE, end="")
        return 0
    if not argv or argv[0] not in commands:
        print(USAGE, end="", file=sys.stderr)
        if argv:
            print(f"atlimitarcs: unknown command {argv[0]!r}", file=sys.stderr)
        return 2

    # every command but compare writes what the sign-off reads, which it simulates with the combined set
    if argv[0] != "compare" and any(word == "--models" or word.startswith("--models=") for word in argv[1:]):
        print(f"atlimitarcs {argv[0]}: --models is an option of compare only; the sign-off simulates the "
              f"combined set, so every other command characterises with it", file=sys.stderr)
        return 2
    return commands[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
