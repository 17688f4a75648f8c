import argparse
import math
import sys
from pathlib import Path

from . import build, corners, driver, liberty, limits, netlist, options, recognise, spef, steps, tables, wire
from .corners import Corner
from .flow import drive, gather
from .options import UsageError, budget, budget_options
from .pool import Pool, PoolError, SimulationError

MARK = "extrapolated beyond 125 C"
TREND_CORNERS = ("ss_n40C_1v60", "ss_027C_1v60", "ss_125C_1v60")
HIGHEST_SIGNED_OFF = 125.0
LOWEST_SIGNED_OFF = -40.0


class LimitsCommandError(Exception):
    pass


def delays_at_limit(state, slew):
    """The slowest delay over the states and edges of each output at max_capacitance, with an input at the
    top of the corner's slew index."""
    by_output = build._grouped([setup for setup in state["setups"] if setup.kind == "combinational"],
                               lambda setup: setup.arc.output)
    asked = [(output, setup) for output, group in by_output.items() for setup in group]
    results = yield [tables.job(setup, [(slew, state["limits"][output]["max_capacitance"])])
                     for output, setup in asked]
    slowest = {}
    for (output, setup), measured in zip(asked, results):
        values = tables.assign(setup, measured[0])
        slowest[output] = max(slowest.get(output, 0.0), values["cell_rise"], values["cell_fall"])
    return slowest


def rows(found, corner_states, header):
    """One printed row per output: the time-binding state's Rout and Cout and the limits."""
    result = []
    for state, delays in found:
        for output, entry in state["limits"].items():
            timing = entry["time"]
            current = entry["current"]
            # the states of the corners, named without the corner
            fits = {label.replace(f" {state['corner'].name} ", " "): edges for label, edges in entry["fits"].items()}
            result.append({
                "cell": state["cell"].name, "corner": state["corner"].name, "temp": state["corner"].temp,
                "fits": fits,
                "output": output, "rout": timing["rout"], "cout": timing["cout"],
                "c_time": timing["capacitance"], "c_rms": None if current["time_binds"] else current["load"],
                "max_capacitance": entry["max_capacitance"], "binding": entry["binding"],
                "transition": entry["transition"], "delay": delays[output],
                "slew": corner_states[state["corner"].name]})
    return result


def format_row(row, mark=""):
    c_rms = "-" if row["c_rms"] is None else f"{row['c_rms'] * 1e15:.2f}"
    return (f"{row['cell']:<12} {row['corner']:<13} {row['output']:<2} {row['rout'] / 1e3:7.3f} "
            f"{row['cout'] * 1e15:6.2f} {row['c_time'] * 1e15:8.2f} {c_rms:>8} "
            f"{row['max_capacitance'] * 1e15:8.2f} {row['binding']:<7} {row['transition'] * 1e9:7.4f} "
            f"{row['slew'] * 1e9:6.3f} {row['delay'] * 1e9:7.4f}" + (f"  {mark}" if mark else ""))


HEADING = ("cell         corner        pin Rout_k  Cout_f  C_time_f  C_rms_f   maxcap_f binds   trans_ns "
           "slew_ns delay_ns")


def trend(points, temp):
    """The quadratic through three (temperature, value) points, at temp."""
    if len(points) != 3 or len({t for t, _ in points}) != 3:
        raise LimitsCommandError(f"a temperature trend needs three corners at three temperatures, not {points}")
    total = 0.0
    for index, (t_i, v_i) in enumerate(points):
        term = v_i
        for other, (t_j, _) in enumerate(points):
            if other != index:
                term *= (temp - t_j) / (t_i - t_j)
        total += term
    return total


def extrapolate(trend_rows, simulated, period):
    """The time limit of one output at a temperature past the corners: Rout and Cout of every state and
    edge follow the trend of the three ss corners, and the time limit takes them as the flow does."""
    by_temp = sorted((row["temp"], row) for row in trend_rows)
    keys = set(simulated["fits"])
    for _, row in by_temp:
        if set(row["fits"]) != keys:
            raise LimitsCommandError(f"{simulated['cell']} {simulated['output']}: the corners' states differ")
    fits = {}
    for key in sorted(keys):
        fits[key] = {}
        for edge in driver.EDGES:
            rout = trend([(t, row["fits"][key][edge]["rout"]) for t, row in by_temp], simulated["temp"])
            cout = trend([(t, row["fits"][key][edge]["cout"]) for t, row in by_temp], simulated["temp"])
            fits[key][edge] = driver.Fit(rout, cout, [], [])
    chosen = driver.output_time_limit(fits, period)
    return {"rout": chosen["rout"], "cout": chosen["cout"], "c_time": chosen["capacitance"],
            "state": chosen["state"], "edge": chosen["edge"]}


def check_temperature(temp):
    """--temp takes only a temperature above the hottest corner, which the trend of the ss corners reaches."""
    if temp is None:
        return
    if not math.isfinite(temp):
        raise UsageError(f"--temp {temp:g} is not a temperature")
    if LOWEST_SIGNED_OFF <= temp <= HIGHEST_SIGNED_OFF:
        raise UsageError(f"--temp {temp:g} lies within the signed-off corners ({LOWEST_SIGNED_OFF:g} to "
                         f"{HIGHEST_SIGNED_OFF:g} C), and only a temperature above {HIGHEST_SIGNED_OFF:g} C is "
                         f"extrapolated")
    if temp < LOWEST_SIGNED_OFF:
        raise UsageError(f"--temp {temp:g} lies below the coldest corner ({LOWEST_SIGNED_OFF:g} C), and only a "
                         f"temperature above {HIGHEST_SIGNED_OFF:g} C is extrapolated")


def wire_limits(state, lines, fanout, period):
    """The longest wire of every output of one cell at one corner for each line, from the wire-mode fit
    that starts at the output's lumped fits. Without a fanout load given, the load is four times the
    largest input capacitance of the cell."""
    cell, corner, setups = state["cell"], state["corner"], state["setups"]
    if fanout is None:
        thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
        measured = yield from tables.input_capacitance(cell, corner, thresholds, build.capacitance_window(setups),
                                                       pins=cell.inputs)
        fanout = wire.FANOUT * max(max(values["rise"], values["fall"]) for values in measured.values())
    by_output = build._grouped([setup for setup in setups if setup.kind == "combinational"],
                               lambda setup: setup.arc.output)
    tasks = []
    for output, group in by_output.items():
        lumped = {label: {edge: (values["rout"], values["cout"]) for edge, values in edges.items()}
                  for label, edges in state["limits"][output]["fits"].items()}
        start = wire.lumped_start(lumped, group[0].pin_capacitance)
        tasks.append(wire.output_wires(group, lines, fanout, start, period))
    found = yield from gather(tasks)
    return {output: {"fanout": fanout, "wires": lines, "lines": fits} for output, fits in zip(by_output, found)}


WIRE_HEADING = "cell         corner        pin maxcap_f wire         fanout_f Rout_k  Cout_f  longest_um edge rounds"


def wire_rows(states, found):
    """(corner, printed row, whether the fit failed) of every output and line."""
    lines = []
    for state, outputs in zip(states, found):
        for output, entry in outputs.items():
            for line, fitted in zip(entry["wires"], entry["lines"]):
                name = f"{line.layer}:{line.material}"
                text = (f"{state['cell'].name:<12} {state['corner'].name:<13} {output:<3} "
                        f"{state['limits'][output]['max_capacitance'] * 1e15:8.2f} {name:<12} "
                        f"{entry['fanout'] * 1e15:8.2f} ")
                if isinstance(fitted, wire.WireError):
                    text += f"no wire-mode fit: {fitted}"
                else:
                    chosen = fitted.longest
                    text += (f"{chosen['rout'] / 1e3:7.3f} {chosen['cout'] * 1e15:6.2f} {chosen['length'] * 1e6:11.2f} "
                             f"{chosen['edge']:<4} {len(fitted.rounds)}")
                lines.append((state["corner"], text, isinstance(fitted, wire.WireError)))
    return lines


def run(argv):
    parser = argparse.ArgumentParser(prog="atlimitarcs limits",
                                     description="print the driver model and the load limits of each output")
    parser.add_argument("--cells", type=options.names, default=build.CELLS)
    parser.add_argument("--corners", type=options.names, default=None,
                        help="default: every corner of the limits file")
    parser.add_argument("--cells-dir", type=Path, default=Path("cells"))
    parser.add_argument("--jobs", type=int, default=None)
    options.scheduler_option(parser)
    parser.add_argument("--temp", type=float, default=None,
                        help="also simulate ss at 1.60 V and this temperature, above 125 C, and extend the "
                             "trend of the three ss corners to it")
    parser.add_argument("--out", type=Path, default=Path("build"))
    budget_options(parser)
    wire.wire_options(parser)
    args = parser.parse_args(argv)
    pool = None
    try:
        chosen_budget = budget(args)
        choices, bundle, fanout = None, None, None
        if args.wire is not None:
            layers = spef.read_layers(spef.kit_tech_lef())
            choices = wire.choices(args.wire, layers)
            bundle, fanout = wire.bundle_inputs(args), wire.fanout_load(args)
        options.chosen(args.cells, "--cells", "cell")
        if args.corners is not None:
            options.chosen(args.corners, "--corners", "corner")
        options.jobs(args.jobs)
        options.scheduler(args)
        check_temperature(args.temp)
        header = liberty.read_kit_header()
        chosen = corners.load(corners.LIMITS, args.corners)
        extra = None
        if args.temp is not None:
            trend_corners = corners.load(corners.LIMITS, list(TREND_CORNERS))
            chosen += [corner for corner in trend_corners if corner not in chosen]
            base = trend_corners[0]
            extra = Corner(f"ss_{args.temp:03.0f}C_1v60", base.process, base.vdd, args.temp)
            chosen.append(extra)
            options.writable(args.out / "limits", "--out")
        wire_lines = {}
        if choices is not None:
            wire_lines = {corner.name: [wire.line_at(choice, corner, bundle, layers) for choice in choices]
                          for corner in chosen}
        cells = []
        for name in args.cells:
            subckt = netlist.read(args.cells_dir / f"{name}.spice", cell=name)
            for process in sorted({corner.process for corner in chosen}):
                netlist.check_sizes(subckt, process)
            cells.append(recognise.recognise(subckt))
        pool = Pool(jobs=args.jobs, scheduler=args.scheduler)
        options.pool_folders(pool)
        pairs = [(cell, corner) for corner in chosen for cell in cells]
        states = drive(pool, gather(build.characterise_limits(cell, corner, header, chosen_budget, lambda text: None)
                                    for cell, corner in pairs))
        slews = {corner.name: build.corner_transition([state for state in states if state["corner"] is corner],
                                                      header) for corner in chosen}
        delays = drive(pool, gather(delays_at_limit(state, slews[state["corner"].name]) for state in states))
        table = rows(zip(states, delays), slews, header)
        wires = []
        if wire_lines:
            wires = drive(pool, gather(wire_limits(state, wire_lines[state["corner"].name], fanout,
                                                   chosen_budget.period) for state in states))
    except (UsageError, PoolError, SimulationError, corners.CornerError, liberty.LibertyError,
            netlist.NetlistError, recognise.RecognitionError, tables.TablesError, driver.DriverError,
            limits.LimitsError, LimitsCommandError, steps.StepError, spef.SpefError, wire.WireError) as error:
        print(f"atlimitarcs limits: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"atlimitarcs limits: {options.file_error(error)}", file=sys.stderr)
        return 1
    finally:
        if pool is not None:
            pool.close()

    print(f"period {chosen_budget.period * 1e9:g} ns, J w = {chosen_budget.current * 1e3:g} mA")
    print(HEADING)
    for row in table:
        if extra is None or row["corner"] != extra.name:
            print(format_row(row))
    if extra is not None:
        lines = [f"{MARK}: ss at {extra.vdd:g} V and {extra.temp:g} C, never part of the signed-off library",
                 f"{HEADING}  {MARK}"]
        for row in table:
            if row["corner"] != extra.name:
                continue
            lines.append(format_row(row, MARK))
            trend_rows = [other for other in table if other["corner"] in TREND_CORNERS
                          and (other["cell"], other["output"]) == (row["cell"], row["output"])]
            guess = extrapolate(trend_rows, row, chosen_budget.period)
            lines.append(f"  trend of the ss corners to {extra.temp:g} C ({guess['edge']} edge): "
                         f"Rout {guess['rout'] / 1e3:.3f} kohm "
                         f"({(guess['rout'] / row['rout'] - 1) * 100:+.1f}%), Cout {guess['cout'] * 1e15:.2f} fF "
                         f"({(guess['cout'] - row['cout']) * 1e15:+.2f} fF), C_time {guess['c_time'] * 1e15:.2f} fF "
                         f"({(guess['c_time'] / row['c_time'] - 1) * 100:+.1f}%)  {MARK}")
        print("\n".join(lines))
        target = args.out / "limits" / f"{extra.name}.txt"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text("\n".join(lines) + "\n")
        print(f"{MARK}: wrote {target}")
    if wires:
        print(f"longest wire at {driver.ETA:g} T of equation (3) with s = 1, from the wire-mode fit")
        for corner in chosen:
            for line in wire_lines[corner.name]:
                print(f"  {corner.name}: {line.describe()}" + (f"  {MARK}" if corner is extra else ""))
        print(WIRE_HEADING)
        failed = 0
        for corner, text, failure in wire_rows(states, wires):
            print(text + (f"  {MARK}" if corner is extra else ""))
            failed += failure
    print(pool.report_line("limits"))
    if wires and failed:
        print(f"atlimitarcs limits: no wire-mode fit for {failed} outputs and lines, printed above", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
