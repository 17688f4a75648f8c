"""The confirmation of cells at every corner of a limits file: its vectors, its ngspice seconds and the
largest excursion of a held output from its rail.

python doc/runs/held_excursions.py [--jobs N] [--limits FILE] [NETLIST ...], from the project folder, on an
empty cache of its own. Each netlist holds one cell. Without netlists the own cells are confirmed at the
corners of signoff/atlimitarcs.limits.toml.
"""
import argparse
import tempfile
from pathlib import Path

from atlimitarcs import build, confirm, corners, liberty, netlist, recognise, tables
from atlimitarcs.flow import drive, gather
from atlimitarcs.pool import Pool

ROOT = Path(__file__).parents[2]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--limits", type=Path, default=corners.LIMITS)
    parser.add_argument("netlists", type=Path, nargs="*")
    arguments = parser.parse_args()

    header = liberty.read_kit_header()
    chosen = corners.load(arguments.limits)
    paths = arguments.netlists or [ROOT / "cells" / f"{name}.spice" for name in build.CELLS]
    cells = [recognise.recognise(netlist.read(path)) for path in paths]
    pairs = [(cell, corner) for corner in chosen for cell in cells]
    with tempfile.TemporaryDirectory() as folder:
        pool = Pool(jobs=arguments.jobs, cache=Path(folder) / "cache", run_root=Path(folder) / "run")
        found = drive(pool, gather(confirm.confirm(cell, corner, tables.Thresholds.from_header(header, corner.vdd))
                                   for cell, corner in pairs))
    for (cell, corner), confirmed in zip(pairs, found):
        seconds = pool.seconds_by_label[f"{cell.name} {corner.name} confirmation"]
        excursion = confirmed.excursion
        volts = f"{excursion.volts:.3f} V" if excursion else "-"
        print(f"{cell.name} {corner.name}: {confirmed.segments} segments, {seconds:.1f} s, {volts}, "
              f"{confirmed.held_line()}")
    print(pool.report_line("confirmation"))


if __name__ == "__main__":
    main()
