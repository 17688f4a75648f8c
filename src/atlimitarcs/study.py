import argparse
import csv
import datetime
import math
import sys
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

from . import corners, liberty, netlist, options, recognise, steps, tables
from .flow import drive, gather
from .options import UsageError
from .pool import Job, Point, Pool, PoolError, SimulationError

SLEW_POINTS = 8
LOAD_POINTS = 5
PASS_SHARE = 0.1
SETTLED_SHARE = 0.01
DELAYS = ("cell_rise", "cell_fall")
SLEWS = ("rise_transition", "fall_transition")


class StudyError(Exception):
    pass


@dataclass
class Arc:
    label: str
    setups: list
    slews: list
    loads: list

    def keys(self):
        return [(slew, load) for slew in self.slews for load in self.loads]

    def corners(self):
        return [(slew, load) for slew in (self.slews[0], self.slews[-1]) for load in (self.loads[0], self.loads[-1])]


def _grouped(items, key):
    groups = {}
    for item in items:
        groups.setdefault(key(item), []).append(item)
    return groups


def arcs(pool, cells, chosen, header, limit=None, slew_top=None):
    """Every arc of the cells at the corners, over the table range that the flow would index: slews to
    slew_top (the kit header's default_max_transition) and loads to the one whose output reaches limit."""
    default = float(header["default_max_transition"]) * header["time_scale"]
    slew_top = slew_top or default
    limit = limit or default
    outputs = []
    for corner in chosen:
        thresholds = tables.Thresholds.from_header(header, corner.vdd)
        for cell in cells:
            setups = tables.setups(cell, corner, thresholds)
            outputs += _grouped(setups, lambda setup: setup.arc.output).values()

    # grouped by output as in build.characterise, so an arc's top load is the one its tables would get
    searches = drive(pool, gather(tables.load_search(group, limit) for group in outputs))

    result = []
    for group, (top_load, _) in zip(outputs, searches):
        for setups in _grouped(group, lambda setup: (setup.arc.input, setup.arc.kind)).values():
            first = setups[0]
            label = f"{first.cell.name} {first.corner.name} {first.arc.input}->{first.arc.output}"
            result.append(Arc(label, setups, tables.geometric(tables.FIRST_SLEW, slew_top, SLEW_POINTS),
                              tables.geometric(tables.FIRST_LOAD, top_load, LOAD_POINTS)))
    return result


def own_pool(jobs, folder, scheduler=None):
    """A pool on an empty cache of its own. With a scheduler the cluster's workers set the runs at once."""
    return Pool(jobs=None if scheduler else jobs, cache=Path(folder) / "cache", run_root=Path(folder) / "run",
                scheduler=scheduler)


def measure(arcs_, rule, jobs, folder, keys=Arc.keys, scheduler=None):
    """Table values of every point under one rule, on an empty cache of its own."""
    asked = [(arc, setup) for arc in arcs_ for setup in arc.setups]
    with own_pool(jobs, folder, scheduler) as pool:
        results = pool.run([tables.job(setup, keys(arc), rule=rule) for arc, setup in asked])
    values = {}
    for (arc, setup), measured in zip(asked, results):
        for key, point in zip(keys(arc), measured):
            values[(setup.label, key)] = tables.assign(setup, point)
    return values, pool.stats["ngspice_seconds"], pool.stats["transients"]


def floor(arcs_, jobs, folder, scheduler=None):
    """ngspice seconds of the same decks with the transients left out: start-up and the stimulus of a point."""
    asked = []
    for arc in arcs_:
        for setup in arc.setups:
            points = []
            for slew, load in arc.keys():
                lines = tables.point(setup, slew, load).lines
                if "\n* step rule " not in lines:
                    raise StudyError(f"{setup.label}: a table point has no step rule line")
                points.append(Point(lines.split("\n* step rule ")[0] + '\necho "stimulus = 1"', ["stimulus"]))
            asked.append(Job(setup.fixed, points, setup.includes, setup.label))
    with own_pool(jobs, folder, scheduler) as pool:
        pool.run(asked)
    return pool.stats["ngspice_seconds"]


def worst(values, reference, names):
    """Largest error against the reference as a share of the arc bound, over the named tables."""
    result = None
    for (label, key), expected in reference.items():
        for name in names:
            try:
                wanted = float(expected[name])
                found = float(values[(label, key)][name])
            except KeyError:
                raise StudyError(f"{label}: no {name} at slew {key[0]:.4g} s, load {key[1]:.4g} F")
            except (TypeError, ValueError):
                raise StudyError(f"{label}: {name} at slew {key[0]:.4g} s, load {key[1]:.4g} F is not a number")
            if not (math.isfinite(wanted) and math.isfinite(found)):
                raise StudyError(f"{label}: {name} at slew {key[0]:.4g} s, load {key[1]:.4g} F is not finite")
            error = abs(found - wanted)
            share = error / max(tables.BOUND_FRACTION * abs(wanted), tables.BOUND_TIME)
            if result is None or share > result["share"]:
                result = {"share": share, "error": error, "value": wanted, "table": name,
                          "label": label, "slew": key[0], "load": key[1]}
    if result is None:
        raise StudyError("no points to compare")
    return result


def choose(summary):
    """The cheapest rule whose delay and slew errors both stay within the pass share."""
    passing = [line for line in summary if line.get("failure") is None
               and max(line["delay"]["share"], line["slew"]["share"]) <= PASS_SHARE]
    if not passing:
        return None
    return min(passing, key=lambda line: line["seconds"])["rule"]


def decide(outcome):
    """No rule while the reference still moves at half its step, else the cheapest passing rule."""
    if outcome["settled"]["share"] > SETTLED_SHARE:
        return None
    return choose([line for line in outcome["summary"] if not line["rule"].startswith("reference")])


def halved(rule):
    return replace(rule, name=f"{rule.name}_half", floor=rule.floor / 2, divisions=rule.divisions * 2,
                   ramp_divisions=rule.ramp_divisions * 2)


def where(result):
    return (f"{result['label']} {result['table']} at {result['slew'] * 1e9:.4g} ns, "
            f"{result['load'] * 1e15:.4g} fF")


def study(cells, chosen, header, jobs, rules, folder, log=print, limit=None, reference="reference",
          slew_top=None, scheduler=None):
    reference_rule = steps.rule(reference)
    folder = Path(folder)
    with own_pool(jobs, folder / "search", scheduler) as search_pool:
        arcs_ = arcs(search_pool, cells, chosen, header, limit, slew_top)
    points = sum(len(arc.keys()) * len(arc.setups) for arc in arcs_)
    log(f"{len(arcs_)} arcs, {points} points, load search ngspice {search_pool.stats['ngspice_seconds']:.1f} s")
    for arc in arcs_:
        log(f"  {arc.label}: top load {arc.loads[-1] * 1e15:.2f} fF")

    reference, seconds, transients = measure(arcs_, reference_rule, jobs, folder / reference_rule.name,
                                             scheduler=scheduler)
    log(f"{reference_rule.name}: ngspice {seconds:.1f} s over {transients} transients")
    summary = [{"rule": reference_rule.name, "seconds": seconds, "transients": transients, "failure": None,
                "delay": worst(reference, reference, DELAYS), "slew": worst(reference, reference, SLEWS)}]

    # the reference at half its step, on the corners of every table
    finer_rule = halved(reference_rule)
    finer, finer_seconds, _ = measure(arcs_, finer_rule, jobs, folder / finer_rule.name, keys=Arc.corners,
                                      scheduler=scheduler)
    subset = {key: reference[key] for key in finer}
    settled = worst(subset, finer, DELAYS + SLEWS)
    settled["seconds"] = finer_seconds
    log(f"{finer_rule.name}: largest move {settled['error'] * 1e12:.4f} ps, "
        f"{settled['share']:.4f} of the bound ({where(settled)})")

    for rule in rules:
        try:
            values, seconds, transients = measure(arcs_, rule, jobs, folder / rule.name, scheduler=scheduler)
        except (SimulationError, steps.StepError, tables.TablesError) as error:
            log(f"{rule.name}: failed: {error}")
            summary.append({"rule": rule.name, "failure": str(error).splitlines()[0]})
            continue
        line = {"rule": rule.name, "seconds": seconds, "transients": transients, "failure": None,
                "delay": worst(values, reference, DELAYS), "slew": worst(values, reference, SLEWS)}
        log(f"{rule.name}: ngspice {seconds:.1f} s, delay {line['delay']['share']:.3f}, "
            f"slew {line['slew']['share']:.3f} of the bound")
        summary.append(line)
    floor_seconds = floor(arcs_, jobs, folder / "floor", scheduler)
    log(f"decks without transients: ngspice {floor_seconds:.1f} s")
    return {"arcs": arcs_, "points": points, "summary": summary, "settled": settled, "floor": floor_seconds}


def report(outcome, choice, command, day):
    summary = outcome["summary"]
    settled = outcome["settled"]
    lines = [f"time-step study, {day}: {command}",
             f"{len(outcome['arcs'])} arcs, {outcome['points']} points, errors against rule reference",
             "",
             f"{'rule':<16} {'delay ps':>9} {'share':>6} {'slew ps':>9} {'share':>6} {'ngspice s':>10}"]
    for line in summary:
        if line["failure"]:
            lines.append(f"{line['rule']:<16} failed: {line['failure']}")
            continue
        lines.append(f"{line['rule']:<16} {line['delay']['error'] * 1e12:9.3f} {line['delay']['share']:6.3f} "
                     f"{line['slew']['error'] * 1e12:9.3f} {line['slew']['share']:6.3f} {line['seconds']:10.1f}")
    lines.append("")
    for line in summary:
        if not line["failure"] and not line["rule"].startswith("reference"):
            lines.append(f"{line['rule']}: worst delay {where(line['delay'])}, worst slew {where(line['slew'])}")
    lines.append(f"the same decks without their transients: ngspice {outcome['floor']:.1f} s")
    lines.append(f"reference at half its step: largest move {settled['error'] * 1e12:.4f} ps, "
                 f"{settled['share']:.4f} of the bound, {where(settled)}, ngspice {settled['seconds']:.1f} s")
    if settled["share"] > SETTLED_SHARE:
        lines.append(f"the reference moves by more than {SETTLED_SHARE} of the bound, so no rule is chosen")
    elif choice is None:
        lines.append(f"no rule stays within {PASS_SHARE} of the bound")
    else:
        chosen = next(line for line in summary if line["rule"] == choice)
        lines.append(f"chosen: {choice}, worst {max(chosen['delay']['share'], chosen['slew']['share']):.3f} "
                     f"of the bound, ngspice {chosen['seconds']:.1f} s")
        today = next((line for line in summary if line["rule"] == "fixed" and not line["failure"]), None)
        if today:
            ratio = today["seconds"] / chosen["seconds"]
            lines.append(f"rule fixed over rule {choice} in ngspice seconds: {ratio:.2f}")
    return "\n".join(lines) + "\n"


def write_csv(path, summary):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["rule", "delay_ps", "delay_share", "delay_at", "slew_ps", "slew_share", "slew_at",
                         "ngspice_s", "transients", "failure"])
        for line in summary:
            if line["failure"]:
                writer.writerow([line["rule"]] + [""] * 8 + [line["failure"]])
                continue
            writer.writerow([line["rule"],
                             f"{line['delay']['error'] * 1e12:.4f}", f"{line['delay']['share']:.4f}",
                             where(line["delay"]),
                             f"{line['slew']['error'] * 1e12:.4f}", f"{line['slew']['share']:.4f}",
                             where(line["slew"]),
                             f"{line['seconds']:.2f}", line["transients"], ""])


# the cells and corners of the run that chose the rule in use
STUDIED_CELLS = ["ala_inv_1", "ala_inv_4", "ala_nand3_1"]
STUDIED_CORNERS = ["tt_027C_1v80", "ss_125C_1v60"]
STUDY_JOBS = 4


def run(argv):
    parser = argparse.ArgumentParser(prog="atlimitarcs study",
                                     description="measure each time-step rule against the reference")
    parser.add_argument("--cells", type=options.names, default=STUDIED_CELLS, help="comma-separated cell names")
    parser.add_argument("--corners", type=options.names, default=STUDIED_CORNERS,
                        help="comma-separated corner names")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default 4)")
    options.scheduler_option(parser)
    parser.add_argument("--out", type=Path, default=Path("build/study"), help="folder for the report")
    parser.add_argument("--limit", type=float, default=None,
                        help="output transition in ns at the top load (default: the kit header's 1.5 ns)")
    parser.add_argument("--reference", default="reference", help="the reference rule")
    parser.add_argument("--slew-limit", type=float, default=None,
                        help="largest input slew in ns (default: the kit header's 1.5 ns)")
    args = parser.parse_args(argv)
    command = " ".join(["atlimitarcs study"] + list(argv))
    day = datetime.date.today().isoformat()
    try:
        options.chosen(args.cells, "--cells", "cell")
        options.chosen(args.corners, "--corners", "corner")
        options.jobs(args.jobs)
        options.scheduler(args)
        options.positive(args.limit, "--limit")
        options.positive(args.slew_limit, "--slew-limit")
        steps.rule(args.reference)
        options.writable(args.out, "--out")
        header = liberty.read_kit_header()
        chosen = corners.load(corners.LIMITS, args.corners)
        cells = []
        for name in args.cells:
            subckt = netlist.read(Path("cells") / f"{name}.spice", cell=name)
            for process in sorted({corner.process for corner in chosen}):
                netlist.check_sizes(subckt, process)
            cells.append(recognise.recognise(subckt))
        rules = [rule for name, rule in steps.RULES.items() if not name.startswith("reference")]
        limit = args.limit * 1e-9 if args.limit is not None else None
        slew_top = args.slew_limit * 1e-9 if args.slew_limit is not None else None
        with tempfile.TemporaryDirectory(prefix="atlimitarcs-study-") as folder:
            outcome = study(cells, chosen, header, args.jobs or STUDY_JOBS, rules, folder, limit=limit,
                            reference=args.reference, slew_top=slew_top, scheduler=args.scheduler)
    except (StudyError, UsageError, PoolError, SimulationError, steps.StepError, tables.TablesError,
            corners.CornerError, liberty.LibertyError, netlist.NetlistError, recognise.RecognitionError) as error:
        print(f"atlimitarcs study: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"atlimitarcs study: {options.file_error(error)}", file=sys.stderr)
        return 1

    choice = decide(outcome)
    text = report(outcome, choice, command, day)
    print(text, end="")
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "time_step.txt").write_text(text)
    write_csv(args.out / "time_step.csv", outcome["summary"])
    return 0 if choice else 1


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
