import argparse
import sys
from pathlib import Path

from . import arcs_command, build, centres, corners, liberty, netlist, recognise, study
from .pool import Pool, PoolError, SimulationError
from .progress import Progress

USAGE = """usage: atlimitarcs COMMAND [OPTIONS]

Characterise sky130 cells from their transistor netlists and write Liberty.

commands:
  arcs     recognise the function and timing arcs of one cell
  lib      characterise cells at corners and write one library per corner
  study    compare step rules against tight-tolerance reference runs
  centres  simulate the cell centres of built tables and compare them with the judge

'atlimitarcs COMMAND --help' describes each command.
"""


class UsageError(Exception):
    pass


def _names(text):
    return [name.strip() for name in text.split(",") if name.strip()]


def lib_parser():
    parser = argparse.ArgumentParser(prog="atlimitarcs lib", description="characterise cells and write Liberty")
    parser.add_argument("--cells", type=_names, default=build.CELLS, help="comma-separated cell names")
    parser.add_argument("--corners", type=_names, default=None,
                        help="comma-separated corner names (default: every corner of the limits file)")
    parser.add_argument("--cells-dir", type=Path, default=Path("cells"))
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--limits", type=Path, default=corners.LIMITS)
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: all cores)")
    return parser


def command_line(args):
    """The command as it would be typed again, with every choice that shapes the results."""
    words = ["atlimitarcs", "lib", "--cells", ",".join(args.cells), "--corners", ",".join(args.corners)]
    if args.cells_dir != Path("cells"):
        words += ["--cells-dir", str(args.cells_dir)]
    if args.limits != corners.LIMITS:
        words += ["--limits", str(args.limits)]
    return " ".join(words)


def lib_options(argv):
    args = lib_parser().parse_args(argv)
    if not args.cells:
        raise UsageError("no cell was named (--cells is empty)")
    if args.corners is None:
        args.corners = [corner.name for corner in corners.load(args.limits)]
    if not args.corners:
        raise UsageError("no corner was named (--corners is empty)")
    if args.jobs is not None and args.jobs < 1:
        raise UsageError(f"--jobs must be at least 1, not {args.jobs}")
    return args


def lib(argv):
    try:
        args = lib_options(argv)
        pool = Pool(jobs=args.jobs, progress=Progress())
        build.run(pool, args.cells, args.corners, args.cells_dir, args.out, args.limits,
                  command=command_line(args))
    except (UsageError, PoolError, build.BuildError, SimulationError, corners.CornerError,
            liberty.LibertyError, netlist.NetlistError, recognise.RecognitionError) as error:
        print(f"atlimitarcs lib: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"lib": lib, "arcs": arcs_command.run, "study": study.run, "centres": centres.run}
    if argv and argv[0] in ("-h", "--help", "help"):
        print(USAGE, end="")
        return 0
    if not argv or argv[0] not in commands:
        print(USAGE, end="", file=sys.stderr)
        if argv:
            print(f"atlimitarcs: unknown command {argv[0]!r}", file=sys.stderr)
        return 2
    return commands[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
