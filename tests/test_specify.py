import dataclasses
import re
from pathlib import Path

import pytest

from atlimitarcs import corners, liberty, netlist, recognise, tables
from atlimitarcs.pool import Pool

ROOT = Path(__file__).parents[1]
CELLS = ["ala_inv_1", "ala_inv_4", "ala_nand3_1", "ala_a21oi_1", "ala_mux2_1", "ala_ebufn_1"]
CONDITION = re.compile(r"//\s*delays at (\S+) with a ([\d.]+) ns input slew into ([\d.]+) pF")
DELAY = re.compile(r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([-\d.]+)\s*,\s*([-\d.]+)\s*\)\s*;")
THREE_STATE = ("tables.setups does not characterise three_state_enable or three_state_disable arcs yet, "
               "so the TE_B delays of ala_ebufn_1 are not in its specify block")
ARCS = [
    ("ala_inv_1", "A"),
    ("ala_inv_4", "A"),
    ("ala_nand3_1", "A"),
    ("ala_nand3_1", "B"),
    ("ala_nand3_1", "C"),
    ("ala_a21oi_1", "A1"),
    ("ala_a21oi_1", "A2"),
    ("ala_a21oi_1", "B1"),
    ("ala_mux2_1", "A0"),
    ("ala_mux2_1", "A1"),
    ("ala_mux2_1", "S"),
    ("ala_ebufn_1", "A"),
    pytest.param("ala_ebufn_1", "TE_B", marks=pytest.mark.skip(reason=THREE_STATE)),
]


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


def model(name):
    return (ROOT / "cells" / f"{name}.v").read_text()


def own(name):
    return recognise.recognise(netlist.read(ROOT / "cells" / f"{name}.spice"))


def mismatched(delays, cell):
    """Arcs in the specify block or among the cell's combinational arcs, but not in both."""
    timed = {(arc.input, arc.output) for arc in cell.arcs if arc.kind == "combinational"}
    return sorted(timed ^ set(delays))


def slowest(measured):
    """Largest rise and largest fall over the side states, each taken on its own."""
    return max(rise for rise, _ in measured), max(fall for _, fall in measured)


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("specify")
    return Pool(jobs=3, cache=folder / "cache", run_root=folder / "run")


@pytest.mark.parametrize("name", CELLS)
def test_specify_holds_every_combinational_arc(name):
    assert mismatched(specify(model(name))[3], own(name)) == []


def test_every_arc_has_a_case():
    listed = {tuple(getattr(entry, "values", entry)) for entry in ARCS}
    assert listed == {(name, arc.input) for name in CELLS for arc in own(name).arcs}


@pytest.mark.parametrize("name, pin", ARCS)
def test_verilog_delays_are_the_cells_own(pool, name, pin):
    corner_name, slew, load, delays = specify(model(name))
    cell = own(name)
    [arc] = [arc for arc in cell.arcs if arc.input == pin and arc.kind == "combinational"]
    corner = corners.load(ROOT / "signoff" / "atlimitarcs.limits.toml", [corner_name])[0]
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    setups = tables.setups(dataclasses.replace(cell, arcs=[arc]), corner, thresholds)
    assert [setup.state for setup in setups] == arc.states

    for setup in setups:
        setup.estimate = (0.2e-9, 0.0)
    results = pool.run([tables.job(setup, [(slew * 1e-9, load * 1e-12)]) for setup in setups])
    measured = []
    for setup, values in zip(setups, results):
        assigned = tables.assign(setup, values[0])
        measured.append((assigned["cell_rise"], assigned["cell_fall"]))

    # rounded to 1 ps when written
    rise, fall = slowest(measured)
    written_rise, written_fall = delays[(arc.input, arc.output)]
    assert written_rise == pytest.approx(rise * 1e9, abs=0.0006)
    assert written_fall == pytest.approx(fall * 1e9, abs=0.0006)


def test_slowest_takes_rise_and_fall_apart():
    assert slowest([(0.12, 0.04), (0.09, 0.06)]) == (0.12, 0.06)
    assert slowest([(0.09, 0.06), (0.12, 0.04)]) == (0.12, 0.06)
    assert slowest([(0.1, 0.05)]) == (0.1, 0.05)
    with pytest.raises(ValueError):
        slowest([])


def test_missing_or_extra_specify_line_is_found():
    a21oi = own("ala_a21oi_1")
    text = model("ala_a21oi_1")
    line = re.search(r"\n\s*\(B1 => Y\)[^\n]*", text).group(0)
    assert mismatched(specify(text.replace(line, ""))[3], a21oi) == [("B1", "Y")]

    ebufn = own("ala_ebufn_1")
    text = model("ala_ebufn_1")
    extra = text.replace("endspecify", "    (TE_B => Z) = (0.1, 0.1);\n    endspecify")
    assert mismatched(specify(extra)[3], ebufn) == [("TE_B", "Z")]


def test_garbled_specify_fails():
    text = model("ala_inv_1")
    with pytest.raises(ValueError, match="unparsed"):
        specify(text.replace("(A => Y) =", "(A => Y) :"))
    with pytest.raises(ValueError, match="no specify"):
        specify(re.sub(r"//\s*delays.*", "", text))
    with pytest.raises(ValueError, match="unparsed"):
        specify(model("ala_ebufn_1").replace("specify\n", "specify\n        // TE_B\n", 1))
