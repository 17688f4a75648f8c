"""The path deck's step rule against a finer one: every edge of designs/adder_bus.paths at one corner, under
the rule of atlimitarcs paths and under path_reference (reltol 1e-5, trtol 0.2, a step of at most about 2 ps).

python doc/runs/path_step.py CORNER, from the project folder after make lib and make map. Each rule runs the
whole path deck once in one ngspice process with a cache of its own. The run prints each edge's delay under
both rules, the largest difference of a path delay in percent and of any pin's 50% crossing in ps, and the
ngspice seconds of each deck.
"""
import sys
import tempfile
from pathlib import Path

from atlimitarcs import corners, paths
from atlimitarcs.pool import Pool


def main(name):
    corner = corners.load(corners.LIMITS, [name])[0]
    built = {"liberty": Path(f"build/lib/{name}/atlimitarcs__{name}.lib"),
             "netlist": Path(f"build/map/{name}/adder_bus.v"), "spef": Path(f"build/map/{name}/adder_bus.spef")}
    with tempfile.TemporaryDirectory(prefix="path-step-") as folder:
        folder = Path(folder)
        prepared = paths.prepare(corner, built, paths.PATHS, folder)
        found, seconds = {}, {}
        for rule in (paths.STEP_RULE, "path_reference"):
            pool = Pool(jobs=1, cache=folder / rule / "cache", run_root=folder / rule / "run")
            found[rule], _ = paths.simulate(prepared, paths.RULES[rule], pool, rule)
            seconds[rule] = pool.seconds_by_label[rule]

    chosen, reference = found[paths.STEP_RULE], found["path_reference"]
    print(f"{'edge':44} {paths.STEP_RULE + '_ps':>12} {'reference_ps':>12} {'difference_pct':>14}")
    worst_delay = worst_pin = 0.0
    for mine, theirs in zip(chosen, reference):
        difference = (mine.delay - theirs.delay) / theirs.delay * 100
        worst_delay = max(worst_delay, abs(difference))
        worst_pin = max([worst_pin] + [abs(a - b) for a, b in zip(mine.pins, theirs.pins)])
        print(f"{mine.entry.edge.label:44} {mine.delay * 1e12:12.2f} {theirs.delay * 1e12:12.2f} {difference:+14.3f}")
    print(f"worst path delay difference {worst_delay:.3f}%, worst 50% crossing difference {worst_pin * 1e12:.2f} ps")
    print(f"ngspice: {paths.STEP_RULE} {seconds[paths.STEP_RULE]:.1f} s, path_reference {seconds['path_reference']:.1f} s")


if __name__ == "__main__":
    main(sys.argv[1])
