import argparse
import json
import sys
from pathlib import Path

from . import build, corners, liberty, netlist, options, recognise, steps, tables
from .flow import drive, gather
from .interpolate import bilinear
from .options import UsageError
from .pool import Pool, PoolError, SimulationError


class CentresError(Exception):
    pass


def centre_errors(pool, cell, corner, header, result):
    """Simulate every cell centre of each final table and compare it with the bilinear lookup."""
    thresholds = tables.Thresholds.from_header(header, corner.vdd)
    limit = float(header["default_max_transition"]) * header["time_scale"]
    time_scale, cap_scale = header["time_scale"], header["cap_scale"]
    setups = tables.setups(cell, corner, thresholds)
    by_output = build._grouped(setups, lambda setup: setup.arc.output)

    # the load search sets each state's expected transition, as in the flow
    drive(pool, gather(tables.load_search(group, limit) for group in by_output.values()))

    lines = []
    groups = {(pin["name"], group["related_pin"], group["timing_type"]): group
              for pin in result["pins"] if pin["direction"] == "output"
              for group in pin["timing"] if group["when"] is None}
    report = {line["arc"]: line for line in result["report"]["tables"]}
    for setup in setups:
        group = groups[(setup.arc.output, setup.arc.input, setup.kind)]
        slews = [value * time_scale for value in group["index_1"]]
        loads = [value * cap_scale for value in group["index_2"]]
        keys = [(s, c) for s in tables.midpoints(slews) for c in tables.midpoints(loads)]
        measured = pool.run([tables.job(setup, keys)])[0]
        worst = (0.0, None)
        for (slew, load), values in zip(keys, measured):
            actual = tables.assign(setup, values)
            for name in setup.names():
                table = [[value * time_scale for value in row] for row in group[name]]
                error = abs(bilinear(slews, loads, table, slew, load) - actual[name])
                ratio = error / max(tables.BOUND_FRACTION * abs(actual[name]), tables.BOUND_TIME)
                worst = max(worst, (ratio, (name, slew / time_scale, load / cap_scale)))
        suffix = "" if setup.kind == "combinational" else " " + setup.kind.replace("three_state_", "")
        estimate = report[f"{setup.arc.input}->{setup.arc.output}{suffix}"]["worst"]["ratio"]
        where = worst[1]
        lines.append(f"{setup.label}: {len(keys)} centres, worst {worst[0]:.2f} of the bound "
                     f"({where[0]} at slew {where[1]:.4g} ns, load {where[2]:.4g} pF), "
                     f"judged estimate {estimate:.2f}")
    return lines


def built_result(built, corner, name):
    """The cell's result from the lib run, which holds its final tables."""
    path = Path(built) / "cells" / corner.name / f"{name}.json"
    again = f"atlimitarcs lib --cells {name} --corners {corner.name} --out {built}"
    try:
        result = json.loads(path.read_text())
    except FileNotFoundError:
        raise CentresError(f"{path}: no such file, so {name} is not built at {corner.name} ({again} builds it)")
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise CentresError(f"{path}: cannot be read ({error}), and {again} builds it again")
    if not isinstance(result, dict) or result.get("excluded"):
        reason = result.get("excluded") if isinstance(result, dict) else "not a cell result"
        raise CentresError(f"{path}: {name} has no tables at {corner.name} ({reason})")
    return result


def run(argv):
    parser = argparse.ArgumentParser(
        prog="atlimitarcs centres",
        description="simulate the cell centres of built tables, which the probes leave out, and compare them "
                    "with the judge's estimate")
    parser.add_argument("--cells", type=options.names, required=True)
    parser.add_argument("--corners", type=options.names, required=True)
    parser.add_argument("--built", type=Path, default=Path("build"), help="the --out folder of the lib run")
    parser.add_argument("--cells-dir", type=Path, default=Path("cells"))
    parser.add_argument("--jobs", type=int, default=None)
    options.scheduler_option(parser)
    args = parser.parse_args(argv)
    pool = None
    try:
        options.chosen(args.cells, "--cells", "cell")
        options.chosen(args.corners, "--corners", "corner")
        options.jobs(args.jobs)
        options.scheduler(args)
        header = liberty.read_kit_header()
        work = []
        for corner in corners.load(corners.LIMITS, args.corners):
            for name in args.cells:
                subckt = netlist.read(args.cells_dir / f"{name}.spice", cell=name)
                netlist.check_sizes(subckt, corner.process)
                work.append((recognise.recognise(subckt), corner, built_result(args.built, corner, name)))
        pool = Pool(jobs=args.jobs, scheduler=args.scheduler)
        options.pool_folders(pool)
        for cell, corner, result in work:
            for line in centre_errors(pool, cell, corner, header, result):
                print(line)
    except (CentresError, UsageError, PoolError, SimulationError, corners.CornerError, liberty.LibertyError,
            netlist.NetlistError, recognise.RecognitionError, tables.TablesError, steps.StepError) as error:
        print(f"atlimitarcs centres: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"atlimitarcs centres: {options.file_error(error)}", file=sys.stderr)
        return 1
    finally:
        if pool is not None:
            pool.close()
    print(pool.report_line("centres"))
    return 0


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
