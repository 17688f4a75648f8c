import dataclasses
import re
from pathlib import Path

import pytest

from atlimitarcs import corners, liberty, netlist, recognise, tables
from atlimitarcs.pool import Pool

ROOT = Path(__file__).parents[1]
CELLS = ["ala_inv_1", "ala_inv_4", "ala_nand3_1", "ala_a21oi_1", "ala_mux2_1", "ala_ebufn_1"]
CONDITION = re.compile(r"//\s*delays at (\S+) with a ([\d.]+) ns input slew into ([\d.]+) pF")
DELAY = re.compile(r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([-\d.,\s]+?)\s*\)\s*;")
# Verilog's order of six delays: 0-1, 1-0, 0-z, z-1, 1-z, z-0
SIX = ("t01", "t10", "t0z", "tz1", "t1z", "tz0")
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
    ("ala_ebufn_1", "TE_B"),
]


def specify(text):
    condition = CONDITION.search(text)
    block = re.search(r"\bspecify\b(.*?)\bendspecify\b", text, re.DOTALL)
    if not condition or not block:
        raise ValueError("no specify block with its condition")
    delays = {}
    for line in block.group(1).strip().splitlines():
        match = DELAY.fullmatch(line.strip())
        values = match.group(3).split(",") if match else []
        if len(values) not in (2, 6):
            raise ValueError(f"unparsed specify line: {line.strip()!r}")
        try:
            delays[(match.group(1), match.group(2))] = tuple(float(value) for value in values)
        except ValueError:
            raise ValueError(f"unparsed specify line: {line.strip()!r}")
    corner, slew, load = condition.groups()
    return corner, float(slew), float(load), delays


def model(name):
    return (ROOT / "cells" / f"{name}.v").read_text()


def own(name):
    return recognise.recognise(netlist.read(ROOT / "cells" / f"{name}.spice"))


def mismatched(delays, cell):
    """Arcs in the specify block or among the cell's arcs, but not in both."""
    timed = {(arc.input, arc.output) for arc in cell.arcs}
    return sorted(timed ^ set(delays))


def slowest(measured):
    """Largest rise and largest fall over the side states, each taken on its own."""
    return max(rise for rise, _ in measured), max(fall for _, fall in measured)


@pytest.fixture(scope="module")
def pool(tmp_path_factory):
    folder = tmp_path_factory.mktemp("specify")
    return Pool(jobs=2, cache=folder / "cache", run_root=folder / "run")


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
    arcs = [arc for arc in cell.arcs if arc.input == pin]
    corner = corners.load(ROOT / "signoff" / "atlimitarcs.limits.toml", [corner_name])[0]
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), corner.vdd)
    if arcs[0].kind != "combinational":
        three_state(pool, cell, arcs, corner, thresholds, slew, load, delays[(pin, arcs[0].output)])
        return
    [arc] = arcs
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
    line = re.search(r"\n\s*\(TE_B => Z\)[^\n]*", text).group(0)
    assert mismatched(specify(text.replace(line, ""))[3], ebufn) == [("TE_B", "Z")]
    extra = text.replace("endspecify", "    (B => Z) = (0.1, 0.1);\n    endspecify")
    assert mismatched(specify(extra)[3], ebufn) == [("B", "Z")]


def test_garbled_specify_fails():
    text = model("ala_inv_1")
    with pytest.raises(ValueError, match="unparsed"):
        specify(text.replace("(A => Y) =", "(A => Y) :"))
    with pytest.raises(ValueError, match="no specify"):
        specify(re.sub(r"//\s*delays.*", "", text))
    with pytest.raises(ValueError, match="unparsed"):
        specify(model("ala_ebufn_1").replace("specify\n", "specify\n        // TE_B\n", 1))


def three_state(pool, cell, arcs, corner, thresholds, slew, load, written):
    """The six delays of an enable pin: Z to 1 and Z to 0 from the enable arc, 0 to Z and 1 to Z from the
    disable arc, and the enable delays again for 0 to 1 and 1 to 0, which the pin cannot cause alone."""
    setups = tables.setups(dataclasses.replace(cell, arcs=arcs), corner, thresholds)
    for setup in setups:
        setup.estimate = (0.2e-9, 0.0)
    results = pool.run([tables.job(setup, [(slew * 1e-9, load * 1e-12)]) for setup in setups])
    measured = {}
    for setup, values in zip(setups, results):
        for name, value in tables.assign(setup, values[0]).items():
            if name.startswith("cell_"):
                measured[(setup.kind, name)] = value * 1e9
    expected = {
        "tz1": measured[("three_state_enable", "cell_rise")], "tz0": measured[("three_state_enable", "cell_fall")],
        "t0z": measured[("three_state_disable", "cell_rise")], "t1z": measured[("three_state_disable", "cell_fall")],
    }
    expected["t01"], expected["t10"] = expected["tz1"], expected["tz0"]
    assert len(written) == 6
    for name, value in zip(SIX, written):
        assert value == pytest.approx(expected[name], abs=0.0006), name


def test_six_delays_parse_and_five_do_not():
    text = model("ala_ebufn_1")
    assert len(specify(text)[3][("TE_B", "Z")]) == 6
    line = re.search(r"\(TE_B => Z\) = \(([^)]*)\);", text).group(0)
    shorter = line.replace(line[line.index("(", 1) + 1:line.index(",") + 1], "")
    with pytest.raises(ValueError, match="unparsed"):
        specify(text.replace(line, shorter))
