"""Kit cells at three points of the kit's index under two model sets, against the kit's own tables.

python doc/runs/kit_models.py JOBS CORNERS CELLS, from the project folder after `make kitref` (it reads the
extracted netlists in build/extracted). The combined models are the ones that the library and the sign-off
use. The binned set of libs.tech/ngspice is loaded with .lib, which takes several seconds a deck. The kit's
values are read for this comparison only.
"""
import functools
import os
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from atlimitarcs import corners, decks, kit, liberty, netlist, recognise, tables
from atlimitarcs.pool import Job, Pool

ROOT = Path(__file__).parents[2]
BINNED = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
POSITIONS = ((3, 3), (3, 5), (0, 5))

# rough output transition per unit load, only to size each point's window and time step
SLOPE = {"sky130_fd_sc_hd__inv_1": 10e3, "sky130_fd_sc_hd__inv_4": 2.6e3, "sky130_fd_sc_hd__nand3_1": 10e3}


@functools.cache
def kit_cell(corner, name):
    path = kit.kit_library_path(corner)
    return parse_liberty(kit._cut_cell(path, path.read_text(), name))


def kit_value(corner, name, related, table, position):
    [pin] = [pin for pin in kit_cell(corner, name).get_groups("pin") if str(pin.args[0]).strip('"') == "Y"]
    [timing] = [group for group in pin.get_groups("timing") if str(group["related_pin"]).strip('"') == related]
    return float(timing.get_groups(table)[0].get_array("values")[position[0]][position[1]])


def main(jobs, corner_names, cell_names):
    folder = ROOT / "build" / "kit_models"
    pool = Pool(jobs=jobs, cache=folder / "cache", run_root=folder / "run")
    for corner in corners.load(ROOT / "signoff" / "kitref.limits.toml", corner_names):
        thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
        combined = decks.models(corner)[0]
        for name in cell_names:
            cell = recognise.recognise(netlist.read(ROOT / "build" / "extracted" / f"{name}.spice", cell=name))
            setup = tables.setups(cell, corner, thresholds)[0]
            slews, loads = kit.kit_cell_index(corner.name, name)
            asked = []
            for models, text in (("combined", setup.fixed),
                                 ("binned", setup.fixed.replace(combined, f".lib {BINNED} {corner.process}"))):
                for position in POSITIONS:
                    slew, load = slews[position[0]] * 1e-9, loads[position[1]] * 1e-12
                    point = tables.point(setup, slew, load, estimate=0.02e-9 + SLOPE[name] * load)
                    asked.append((models, position, Job(text, [point], setup.includes, f"{setup.label} {models}")))
            for (models, position, _), [values] in zip(asked, pool.run([job for _, _, job in asked])):
                measured = tables.assign(setup, values)
                words = []
                for table in tables.TABLE_NAMES:
                    reference = kit_value(corner.name, name, setup.arc.input, table, position)
                    words.append(f"{table} {100 * (measured[table] * 1e9 - reference) / reference:+6.1f}%")
                print(f"{corner.name} {name} {models:8} {position}: " + "  ".join(words), flush=True)


if __name__ == "__main__":
    main(int(sys.argv[1]), sys.argv[2].split(","), sys.argv[3].split(","))
