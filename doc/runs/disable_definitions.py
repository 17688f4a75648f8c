"""The two continuous definitions of a disable delay over a slew index, on the own and the kit's ebufn_1.

python doc/runs/disable_definitions.py, from the project folder with PDK_ROOT set. The slews are the first
slew index to 1.5 ns, its midpoints, and 0.0231 and 0.0249 ns, where the held current's last crossing
jumps on the kit's cell. The charge definition is the one of tables.disable_point. The pulled output
departs by 10% of VDD through R = 3 VDD / I, I being the current that the stage drives into the held
output, with 0.5 fF and with 20 fF on the output. Every point runs under the straight-line rule
fine_3_200, once with its own window and once with the window doubled. The bilinear error is read along
the slew axis at the index midpoints, over the arc bound. At the point of the check in
tests/test_tristate.py (0.1 ns, 0.5 fF) the run also gives the times, from the input's 50% crossing, at
which the held current first falls to a half and to a tenth of its value before the edge.
"""
import sys
from pathlib import Path

from atlimitarcs import corners, liberty, netlist, recognise, steps, tables
from atlimitarcs.interpolate import bilinear
from atlimitarcs.pool import Job, Point, Pool

ROOT = Path(__file__).parents[2]
CELLS = (
    ("ala_ebufn_1", ROOT / "cells" / "ala_ebufn_1.spice", "atlimitarcs", "tt_027C_1v80"),
    ("sky130_fd_sc_hd__ebufn_1", ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__ebufn_1.extracted.spice",
     "kitref", "tt_025C_1v80"),
)
EXTRA_SLEWS = (0.0231e-9, 0.0249e-9)
# the point of the check in tests/test_tristate.py
CHECK_SLEW, CHECK_LOAD = 0.1e-9, 0.5e-15
PULL_LOADS = (0.5e-15, 20e-15)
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
    the step between the two extra slews, and the worst move with the window doubled over the bound."""
    by_slew = dict(zip(slews, values))
    table = [[by_slew[slew]] * 2 for slew in index]
    worst = max(ratio(bilinear(index, [0.0, 1.0], table, slew, 0.0), by_slew[slew])
                for slew in tables.midpoints(index))
    step, where = max((abs(later - earlier), slew) for slew, earlier, later in zip(slews, values, values[1:]))
    pair = abs(by_slew[EXTRA_SLEWS[1]] - by_slew[EXTRA_SLEWS[0]])
    window = max(ratio(moved, value) for value, moved in zip(values, doubled))
    return worst, step, where, pair, window


def row(name, edge, definition, index, slews, values, doubled, transients):
    worst, step, where, pair, window = judged(index, slews, values, doubled)
    return (f"{name:26} {edge:7} {definition:20} {worst:6.2f} {step * 1e12:7.2f} ps above {where * 1e9:.4f} ns "
            f"{pair * 1e12:6.2f} ps {window:6.3f} {transients:4d}")


def listed(name, edge, definition, slews, values):
    return (f"{name:26} {edge:7} {definition:20} ps by slew: "
            + " ".join(f"{slew * 1e9:.4g}:{value * 1e12:.1f}" for slew, value in zip(slews, values)))


def main():
    pool = Pool(jobs=2, cache=ROOT / "build" / "disable_definitions" / "cache",
                run_root=ROOT / "build" / "disable_definitions" / "run")
    fine = steps.rule(tables.CHARGE_RULE)
    index = tables.first_slews(1.5e-9)
    slews = sorted(set(index) | set(tables.midpoints(index)) | set(EXTRA_SLEWS))
    header = liberty.read_kit_header()
    print(f"{'cell':26} {'edge':7} {'definition':20} {'ratio':>6} {'largest step':>28} {'pair':>9} "
          f"{'window':>6} {'runs':>4}")
    total = 0
    for name, path, limits, corner_name in CELLS:
        corner = corners.load(ROOT / "signoff" / f"{limits}.limits.toml", [corner_name])[0]
        cell = recognise.recognise(netlist.read(path, cell=name))
        thresholds = tables.Thresholds.from_header(header, corner.vdd)
        for setup in tables.setups(cell, corner, thresholds):
            if setup.kind != "three_state_disable":
                continue
            setup.estimate = ESTIMATE
            edge = EDGE_NAMES[setup.driven()]

            # charge into the held output
            jobs = [Job(setup.fixed, [tables.disable_point(setup, slew, window=window) for slew in slews],
                        setup.includes, setup.label)
                    for window in (tables.DISABLE_WINDOW, 2 * tables.DISABLE_WINDOW)]
            held, held_doubled = pool.run(jobs)
            measured = [tables.assign(setup, values) for values in held]
            doubled = [tables.assign(setup, values) for values in held_doubled]
            delay, transition = setup.names()
            found = [("charge delay", [values[delay] for values in measured])]
            for table, label in ((delay, "charge delay"), (transition, "charge transition")):
                print(row(name, edge, label, index, slews, [values[table] for values in measured],
                          [values[table] for values in doubled], 2 * len(slews)), flush=True)
            total += 2 * len(slews)

            # output pulled through a resistor
            resistance = 3 * corner.vdd / abs(held[0]["current_before"])
            for load in PULL_LOADS:
                own = tables.settling(tables.pull_estimate(setup, load, resistance), setup.delay(load))
                results = []
                for window in (own, 2 * own):
                    jobs = [tables.disable_by_pull(setup, slew, load, resistance, fine, window) for slew in slews]
                    results.append([values[0]["delay_1"] for values in pool.run(jobs)])
                label = f"pull {resistance / 1e3:.1f}k {load * 1e15:g} fF"
                print(row(name, edge, label, index, slews, results[0], results[1], 2 * len(slews)), flush=True)
                found.append((label, results[0]))
                total += 2 * len(slews)

            for label, values in found:
                print(listed(name, edge, label, slews, values), flush=True)

            # the single point of the test's check, with the times at which the held current first falls to
            # a half and to a tenth of its value before the edge
            point = tables.point(setup, CHECK_SLEW, CHECK_LOAD)
            point = Point(point.lines.replace("destroy all", CURRENT_LINES + "destroy all"),
                          point.names + ["current_half", "current_tenth"], point.where)
            [[values]] = pool.run([Job(setup.fixed, [point], setup.includes, setup.label)])
            charge, total_charge = tables.assign(setup, values)[delay], values["charge_total"]
            [[pulled]] = pool.run([tables.disable_by_pull(setup, CHECK_SLEW, CHECK_LOAD, resistance, fine)])
            print(f"{name:26} {edge:7} at {CHECK_SLEW * 1e9:g} ns and {CHECK_LOAD * 1e15:g} fF: charge "
                  f"{charge * 1e12:.2f} ps of {total_charge * 1e15:.3f} fC, current at a half "
                  f"{values['current_half'] * 1e12:.1f} ps and a tenth {values['current_tenth'] * 1e12:.1f} ps, "
                  f"pulled {pulled['delay_1'] * 1e12:.2f} ps, ratio {pulled['delay_1'] / charge:.3f}", flush=True)
            total += 2
    print(f"{total} transients")


if __name__ == "__main__":
    sys.exit(main())
