import re
from pathlib import Path

import pytest

from atlimitarcs import corners, liberty, netlist, recognise, tables
from atlimitarcs.pool import Pool

ROOT = Path(__file__).parents[1]
CELLS = ["ala_inv_1", "ala_inv_4", "ala_nand3_1"]
CONDITION = re.compile(r"//\s*delays at (\S+) with a ([\d.]+) ns input slew into ([\d.]+) pF")
DELAY = re.compile(r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([-\d.]+)\s*,\s*([-\d.]+)\s*\)\s*;")


def specify(text):
    condition = CONDITION.search(text)
    block = re.search(r"\bspecify\b(.*?)\bendspecify\b", text, re.DOTALL)
    if not condition or not block:
        raise ValueError("no specify block with its condition")
    delays = {}
    for line in block.group(1).strip().splitlines():
        match = DELAY.fullmatch(line.strip())
        if not match:
            raise ValueError(f"unparsed specify line: {line.strip()!r}")
        delays[(match.group(1), match.group(2))] = (float(match.group(3)), float(match.group(4)))
    corner, slew, load = condition.groups()
    return corner, float(slew), float(load), delays


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("specify")
    return Pool(jobs=4, cache=folder / "cache", run_root=folder / "run")


@pytest.mark.parametrize("name", CELLS)
def test_verilog_delays_are_the_cells_own(pool, name):
    corner_name, slew, load, delays = specify((ROOT / "cells" / f"{name}.v").read_text())
    cell = recognise.recognise(netlist.read(ROOT / "cells" / f"{name}.spice"))
    corner = corners.load(ROOT / "signoff" / "atlimitarcs.limits.toml", [corner_name])[0]
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    setups = tables.setups(cell, corner, thresholds)
    assert sorted(delays) == sorted((setup.arc.input, setup.arc.output) for setup in setups)
    for setup in setups:
        setup.estimate = (0.2e-9, 0.0)
        values = tables.assign(setup, pool.run([tables.job(setup, [(slew * 1e-9, load * 1e-12)])])[0][0])
        rise, fall = delays[(setup.arc.input, setup.arc.output)]
        # rounded to 1 ps when written
        assert rise == pytest.approx(values["cell_rise"] * 1e9, abs=0.0006)
        assert fall == pytest.approx(values["cell_fall"] * 1e9, abs=0.0006)


def test_garbled_specify_fails():
    text = (ROOT / "cells" / "ala_inv_1.v").read_text()
    with pytest.raises(ValueError, match="unparsed"):
        specify(text.replace("(A => Y) =", "(A => Y) :"))
    with pytest.raises(ValueError, match="no specify"):
        specify(re.sub(r"//\s*delays.*", "", text))
