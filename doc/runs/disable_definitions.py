"""Definitions of a disable delay over a slew index, on the own and the kit's ebufn_1.

python doc/runs/disable_definitions.py, from the project folder with PDK_ROOT set. The cache lives in
build/disable_definitions and is emptied first, so the ngspice seconds are those of this run. The slews
are the first slew index to 1.5 ns, its midpoints, and the pairs 0.0231 and 0.0249 ns, where the held
current's last crossing jumped on the kit's cell, and 0.100 and 0.105 ns, where the charge definition
jumped. Each definition runs every slew once with its own window and once with the window doubled.

The definitions are:

* charge: tables.charge_point, half of the charge delivered into the output held at VDD/2, under the
  straight-line rule fine_3_200,
* pull at an index load: tables.disable_point with its capacitor changed to 0.5 fF or 20 fF, under
  fine_3_200 as in the earlier run,
* the tables' definition, tables.disable_point (0.5 fF) under its own rule, cubic_07.

Every capacitor is placed outside the pin, so the setups keep a pin capacitance of zero. The bilinear
error is read along the slew axis at the index midpoints, over the arc bound. At 0.1 ns the run also
gives the charge delay against the tables' delay, and the times, from the input's 50% crossing, at which
the held current first falls to a half and to a tenth of its value before the edge.
"""
import shutil
import sys
from pathlib import Path

from atlimitarcs import corners, decks, liberty, netlist, recognise, steps, tables
from atlimitarcs.interpolate import bilinear
from atlimitarcs.pool import Job, Point, Pool

ROOT = Path(__file__).parents[2]
FOLDER = ROOT / "build" / "disable_definitions"
CELLS = (
    ("ala_ebufn_1", ROOT / "cells" / "ala_ebufn_1.spice", "atlimitarcs", "tt_027C_1v80"),
    ("sky130_fd_sc_hd__ebufn_1", ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__ebufn_1.extracted.spice",
     "kitref", "tt_025C_1v80"),
)
PAIRS = ((0.0231e-9, 0.0249e-9), (0.100e-9, 0.105e-9))
CHECK_SLEW = 0.1e-9
INDEX_LOADS = (0.5e-15, 20e-15)
ESTIMATE = (20e-12, 2e3)
EDGE_NAMES = {"0": "0 to Z", "1": "1 to Z"}
CURRENT_LINES = """let current_half_level = current_before * 0.5
let current_tenth_level = current_before * 0.1
meas tran current_half_at when i(vhold_Z)=$&current_half_level cross=1
meas tran current_tenth_at when i(vhold_Z)=$&current_tenth_level cross=1
let current_half = current_half_at - input_1
let current_tenth = current_tenth_at - input_1
echo "current_half = $&current_half"
echo "current_tenth = $&current_tenth"
"""


def ratio(value, reference):
    return abs(value - reference) / max(tables.BOUND_FRACTION * abs(reference), tables.BOUND_TIME)


def judged(index, slews, values, doubled):
    """Worst bilinear ratio at the midpoints, largest step between neighbouring slews and the slew below it,
    the step over each pair, and the worst move with the window doubled over the bound."""
    by_slew = dict(zip(slews, values))
    table = [[by_slew[slew]] * 2 for slew in index]
    worst = max(ratio(bilinear(index, [0.0, 1.0], table, slew, 0.0), by_slew[slew])
                for slew in tables.midpoints(index))
    step, where = max((abs(later - earlier), slew) for slew, earlier, later in zip(slews, values, values[1:]))
    pairs = [abs(by_slew[second] - by_slew[first]) for first, second in PAIRS]
    window = max((ratio(moved, value), slew, value, moved) for slew, value, moved in zip(slews, values, doubled))
    return worst, step, where, pairs, window


def row(name, edge, definition, index, slews, values, doubled, transients, seconds):
    worst, step, where, pairs, (window, slew, value, moved) = judged(index, slews, values, doubled)
    return (f"{name:26} {edge:7} {definition:30} {worst:6.2f} {step * 1e12:7.2f} ps above {where * 1e9:.4f} ns "
            + " ".join(f"{pair * 1e12:6.2f} ps" for pair in pairs)
            + f" {window:6.3f} {transients:4d} {seconds:6.1f} s, window's worst at {slew * 1e9:.4g} ns "
            f"({value * 1e12:.2f} to {moved * 1e12:.2f} ps)")


def listed(name, edge, definition, slews, values):
    return (f"{name:26} {edge:7} {definition:41} ps by slew: "
            + " ".join(f"{slew * 1e9:.4g}:{value * 1e12:.1f}" for slew, value in zip(slews, values)))


def at_load(point, load):
    """A tables point with its output capacitor changed to load."""
    placed = f"alter cload_Z = {decks.number(tables.FIRST_LOAD)}"
    if placed not in point.lines:
        raise SystemExit(f"no line {placed!r} in the disable point")
    return Point(point.lines.replace(placed, f"alter cload_Z = {decks.number(load)}"), point.names, point.where,
                 point.finish)


def measure(pool, setup, fixed, slews, point, assign):
    """Tables of each window, by slew, with the transients and the ngspice seconds that they took."""
    before = dict(pool.stats)
    jobs = [Job(fixed, [point(slew, window) for slew in slews], setup.includes, setup.label)
            for window in (tables.DISABLE_WINDOW, 2 * tables.DISABLE_WINDOW)]
    found = [[assign(setup, values) for values in measured] for measured in pool.run(jobs)]
    transients = pool.stats["transients"] - before["transients"]
    seconds = pool.stats["ngspice_seconds"] - before["ngspice_seconds"]
    return found, transients, seconds


def main():
    shutil.rmtree(FOLDER, ignore_errors=True)
    pool = Pool(jobs=2, cache=FOLDER / "cache", run_root=FOLDER / "run")
    fine, chosen = steps.rule(tables.CHARGE_RULE), steps.rule(steps.DEFAULT)
    index = tables.first_slews(1.5e-9)
    slews = sorted(set(index) | set(tables.midpoints(index)) | {slew for pair in PAIRS for slew in pair})
    header = liberty.read_kit_header()
    print(f"{'cell':26} {'edge':7} {'definition':30} {'ratio':>6} {'largest step':>28} {'pairs':>19} "
          f"{'window':>6} {'runs':>4} {'ngspice':>8}")
    for name, path, limits, corner_name in CELLS:
        corner = corners.load(ROOT / "signoff" / f"{limits}.limits.toml", [corner_name])[0]
        cell = recognise.recognise(netlist.read(path, cell=name))
        thresholds = tables.Thresholds.from_header(header, corner.vdd)
        for setup in tables.setups(cell, corner, thresholds):
            if setup.kind != "three_state_disable":
                continue
            setup.estimate = ESTIMATE
            edge = EDGE_NAMES[setup.driven()]
            delay, transition = setup.names()
            held = tables.disable_by_charge(setup, CHECK_SLEW)
            definitions = [("charge", held.fixed, tables.assign_charge,
                            lambda slew, window: tables.charge_point(setup, slew, window=window))]
            for load in INDEX_LOADS:
                definitions.append((f"pull {load * 1e15:g} fF, {fine.name}", setup.fixed, tables.assign,
                                    lambda slew, window, load=load: at_load(
                                        tables.disable_point(setup, slew, rule=fine, window=window), load)))
            definitions.append((f"pull 0.5 fF, {chosen.name} (tables)", setup.fixed, tables.assign,
                                lambda slew, window: tables.disable_point(setup, slew, rule=chosen, window=window)))

            listings = []
            for label, fixed, assign, point in definitions:
                (single, doubled), transients, seconds = measure(pool, setup, fixed, slews, point, assign)
                for table, what in ((delay, "delay"), (transition, "transition")):
                    print(row(name, edge, f"{label} {what}", index, slews, [values[table] for values in single],
                              [values[table] for values in doubled], transients, seconds), flush=True)
                listings += [(f"{label} delay", [values[delay] for values in single]),
                             (f"{label} transition", [values[transition] for values in single])]
            for label, values in listings:
                print(listed(name, edge, label, slews, values), flush=True)

            # the one point of the check in tests/test_tristate.py, with the held current's crossings
            [point] = held.points
            held.points = [Point(point.lines.replace("destroy all", CURRENT_LINES + "destroy all"),
                                 point.names + ["current_half", "current_tenth"], point.where)]
            [[values]] = pool.run([held])
            charge = tables.assign_charge(setup, values)[delay]
            [[pulled]] = pool.run([tables.job(setup, [(CHECK_SLEW, None)])])
            pulled_delay = tables.assign(setup, pulled)[delay]
            print(f"{name:26} {edge:7} at {CHECK_SLEW * 1e9:g} ns: charge {charge * 1e12:.2f} ps of "
                  f"{values['charge_total'] * 1e15:.3f} fC, current at a half {values['current_half'] * 1e12:.1f} ps "
                  f"and a tenth {values['current_tenth'] * 1e12:.1f} ps, tables {pulled_delay * 1e12:.2f} ps "
                  f"through {pulled['pull_resistance'] / 1e3:.1f} kohm, standing at {pulled['level_before']:.4f} V, "
                  f"ratio {pulled_delay / charge:.3f}", flush=True)
    print(pool.report_line("disable definitions"))


if __name__ == "__main__":
    sys.exit(main())
