import argparse
import sys
from pathlib import Path

from . import arcs_command, build, corners, liberty, netlist, recognise
from .pool import Pool, SimulationError


def _names(text):
    return [name for name in text.split(",") if name]


def lib(argv):
    parser = argparse.ArgumentParser(prog="atlimitarcs lib", description="characterise cells and write Liberty")
    parser.add_argument("--cells", type=_names, default=build.CELLS, help="comma-separated cell names")
    parser.add_argument("--corners", type=_names, default=build.CORNERS, help="comma-separated corner names")
    parser.add_argument("--cells-dir", type=Path, default=Path("cells"))
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--limits", type=Path, default=corners.LIMITS)
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: all cores)")
    args = parser.parse_args(argv)
    pool = Pool(jobs=args.jobs)
    try:
        build.run(pool, args.cells, args.corners, args.cells_dir, args.out, args.limits)
    except (build.BuildError, SimulationError, corners.CornerError, liberty.LibertyError,
            netlist.NetlistError, recognise.RecognitionError) as error:
        print(f"atlimitarcs lib: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"lib": lib, "arcs": arcs_command.run}
    if not argv or argv[0] not in commands:
        print(f"usage: atlimitarcs {{{','.join(sorted(commands))}}} ...", file=sys.stderr)
        return 2
    return commands[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
