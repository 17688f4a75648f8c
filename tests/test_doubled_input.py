from pathlib import Path

import pytest

from atlimitarcs import corners, liberty, netlist, recognise, tables
from atlimitarcs.pool import Pool

ROOT = Path(__file__).parents[1]
LOAD = 50e-15
SLEW = 0.1e-9


def delays(pool, path, pin):
    corner = corners.load(ROOT / "signoff" / "atlimitarcs.limits.toml", ["tt_027C_1v80"])[0]
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    cell = recognise.recognise(netlist.read(path))
    setup = next(setup for setup in tables.setups(cell, corner, thresholds) if setup.arc.input == pin)
    job = tables.job(setup, [(SLEW, LOAD)], estimate=0.6e-9)
    return tables.assign(setup, pool.run([job])[0][0])


def test_doubled_nand3_input_is_not_the_characterised_arc(tmp_path):
    # the case behind the rule that the techmap ties a spare input high instead of doubling one
    pool = Pool(jobs=2, cache=tmp_path / "cache", run_root=tmp_path / "run")
    single = delays(pool, ROOT / "cells" / "ala_nand3_1.spice", "A")
    doubled = delays(pool, ROOT / "tests" / "cases" / "nand2_tied.spice", "N")
    # two parallel p devices pull up: the rise is far faster than the one-device arc
    assert doubled["cell_rise"] < 0.7 * single["cell_rise"]
    # two series n devices switch together: the fall is slower than the A arc
    assert doubled["cell_fall"] > single["cell_fall"]
