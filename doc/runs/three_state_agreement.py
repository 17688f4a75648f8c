"""The stand-in check of the three-state tables with the whole index value placed as the load, against a
results file whose tables were measured that way (a build made before the load rule of three-state outputs).

python doc/runs/three_state_agreement.py CORNER RESULTS, from the project folder. The fault patch
tests/faults/three_state_whole_index.patch is applied to a copy of src, cells and signoff in a temporary
folder, and the copy's check simulates every table of ala_ebufn_1 in RESULTS with two ngspice processes
and a cache of its own.
"""
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).parents[2]
PATCH = ROOT / "tests" / "faults" / "three_state_whole_index.patch"

CHECK = """
import sys
from atlimitarcs import corners, liberty, netlist, recognise, tables
from atlimitarcs import three_state_check as check
from atlimitarcs.flow import drive
from atlimitarcs.pool import Pool
corner = corners.load(corners.LIMITS, [sys.argv[1]])[0]
header = liberty.read_kit_header()
cell = recognise.recognise(netlist.read("cells/ala_ebufn_1.spice"))
outputs = check.read_results(sys.argv[2], cell, corner, header)
pool = Pool(jobs=2, cache="cache", run_root="run")
result = drive(pool, check.check_outputs(outputs, cell, corner, tables.Thresholds.from_header(header, corner.vdd)))
seconds = sum(pool.seconds_by_label.get(label, 0.0) for label in result["labels"])
print("\\n".join(check.report(corner, [result], seconds)))
print(pool.report_line("whole index"))
"""


def main(corner, results):
    with tempfile.TemporaryDirectory(prefix="three-state-agreement-") as folder:
        copy = Path(folder)
        for name in ("src", "cells", "signoff"):
            shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(PATCH)], cwd=copy, check=True)
        environment = {**os.environ, "PYTHONPATH": str(copy / "src")}
        done = subprocess.run([sys.executable, "-c", CHECK, corner, str(Path(results).resolve())], cwd=copy,
                              env=environment)
        return done.returncode


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python doc/runs/three_state_agreement.py CORNER RESULTS")
    sys.exit(main(*sys.argv[1:]))
