"""Every stage of the worst edge of atlimitarcs paths run alone, at the input slew that it met in the path
deck and an external load of the charge that it delivered there over VDD, beside OpenSTA's delay and the
path deck's.

python doc/runs/path_stages.py CORNER, from the project folder after make lib and make map. The path deck
and the single-cell decks run in one ngspice process at a time with a cache of their own.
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
    with tempfile.TemporaryDirectory(prefix="path-stages-") as folder:
        folder = Path(folder)
        prepared = paths.prepare(corner, built, paths.PATHS, folder)
        pool = Pool(jobs=1, cache=folder / "cache", run_root=folder / "run")
        results, _ = paths.simulate(prepared, paths.RULES[paths.STEP_RULE], pool, "paths")
        chosen = paths.worst(results)
        print(f"worst edge at {name}: {chosen.entry.edge.label}, OpenSTA {chosen.entry.arrival * 1e12:.1f} ps, "
              f"ngspice {chosen.delay * 1e12:.1f} ps ({chosen.error:+.2f}%)")
        print(f"{'stage':28} {'slew_ps':>8} {'load_fF':>8} {'opensta_ps':>10} {'path_deck_ps':>12} {'alone_ps':>9}")
        for index, stage in enumerate(chosen.entry.stages):
            deck, row, slew, load, _ = paths.stage_check(chosen, prepared.logic, corner, prepared.thresholds, index)
            alone = deck.value(pool.run([deck.job()])[0][0], "delay")
            print(f"{stage.instance} {stage.cell} {stage.input}->{stage.output:14} {slew * 1e12:8.1f} "
                  f"{load * 1e15:8.2f} {row['cell_sta'] * 1e12:10.1f} {row['cell_spice'] * 1e12:12.1f} "
                  f"{alone * 1e12:9.1f}")


if __name__ == "__main__":
    main(sys.argv[1])
