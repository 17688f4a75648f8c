"""ngspice's cost of the control lines of a table point, of reading the kit's models, and of the transients
of one arc under three step rules.

python doc/runs/control_cost.py, from the project folder. Each command is repeated 1,000 times after one
transient of an RC, and each deck is run three times; the shortest run is taken. The model deck is the
fixed part of ala_inv_1's deck at tt_027C_1v80 with no point. The arc is ala_inv_1 A->Y at tt_027C_1v80
over the study's first range (8 slews to 1.5 ns, 5 loads to the load that reaches 1.5 ns), one deck a rule.
"""
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from atlimitarcs import corners, liberty, netlist, recognise, steps, study, tables
from atlimitarcs.crossing import sample_lines
from atlimitarcs.pool import Pool, kit_spiceinit, render

ROOT = Path(__file__).parents[2]
REPEATS = 1000
RUNS = 3

RC = """* control line cost
v1 a 0 pwl(0 0 1n 1)
r1 a y 1k
c1 y 0 1p
.control
tran 10p 3n 0 10p
meas tran out1 when v(y)=0.5 rise=last from=0 to=3n
{body}
.endc
.end
"""

COMMANDS = {
    "meas when": ["meas tran out2 when v(y)=0.5 rise=last from=0 to=3n"],
    "let of a constant": ["let constant = 1"],
    "echo of a scalar": ['echo "out1 = $&out1"'],
    "four sample lines of one crossing": sample_lines("out1", "v(y)", "0.5"),
}


def usage(folder, text):
    (folder / "deck.sp").write_text(text.replace("quit\n", "rusage everything\nquit\n"))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True)
    found = {}
    for name in ("Accepted timepoints", "Transient iterations"):
        match = re.search(rf"^{name} = (\d+)", process.stdout, re.MULTILINE)
        if process.returncode != 0 or not match:
            sys.exit(f"ngspice failed or printed no {name}:\n{process.stdout[-2000:]}")
        found[name] = int(match.group(1))
    return found


def shortest(folder, text):
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    best = None
    for _ in range(RUNS):
        start = time.monotonic()
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                 stdin=subprocess.DEVNULL, capture_output=True, text=True)
        seconds = time.monotonic() - start
        if process.returncode != 0 or "rror" in process.stdout + process.stderr:
            sys.exit(f"ngspice failed:\n{process.stdout[-2000:]}\n{process.stderr[-2000:]}")
        best = seconds if best is None else min(best, seconds)
    return best


def main():
    with tempfile.TemporaryDirectory(prefix="control-cost-") as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text(kit_spiceinit())
        empty = shortest(folder, RC.format(body=""))
        print(f"RC deck with one transient: {empty * 1e3:.1f} ms")
        for label, lines in COMMANDS.items():
            seconds = shortest(folder, RC.format(body="\n".join(lines * REPEATS)))
            print(f"{label}: {(seconds - empty) / REPEATS * 1e3:.3f} ms each time")

        corner = corners.load(corners.LIMITS, ["tt_027C_1v80"])[0]
        cell = recognise.recognise(netlist.read(ROOT / "cells" / "ala_inv_1.spice", cell="ala_inv_1"))
        thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
        setup = tables.setups(cell, corner, thresholds)[0]
        seconds = shortest(folder, setup.fixed + ".control\nquit\n.endc\n.end\n")
        print(f"ala_inv_1 tt_027C_1v80 deck with its models and no point: {seconds * 1e3:.0f} ms")

        pool = Pool(jobs=1, cache=folder / "cache", run_root=folder / "run")
        [arc] = study.arcs(pool, [cell], [corner], liberty.read_kit_header())
        for name in ("fixed", "fine_3_200", "cubic_07"):
            job = tables.job(arc.setups[0], arc.keys(), rule=steps.rule(name))
            text = render(job, list(range(len(job.points))))
            seconds = shortest(folder, text)
            counts = usage(folder, text)
            points = len(job.points)
            print(f"{name}: {seconds:.2f} s for {points} points, "
                  f"{counts['Accepted timepoints'] / points:.0f} time points and "
                  f"{counts['Transient iterations'] / points:.0f} Newton iterations a transient")


if __name__ == "__main__":
    main()
