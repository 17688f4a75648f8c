import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from atlimitarcs import corners, liberty, pathdeck, paths, spef, tables
from atlimitarcs.pool import Job, Pool

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "paths"
NETLIST = ROOT / "designs" / "samples" / "adder_bus.tt_027C_1v80.v"
LIBERTY = ROOT / "lib" / "atlimitarcs__tt_027C_1v80.lib"
PATHS = ROOT / "designs" / "adder_bus.paths"
LIMITS = ROOT / "signoff" / "atlimitarcs.limits.toml"


@pytest.fixture(scope="module")
def mapped():
    netlist = spef.read_netlist(NETLIST, "adder_bus")
    cells = paths.read_cells(ROOT / "cells", sorted({cell for _, cell, _ in netlist.instances}))
    return netlist, cells, paths.Logic(netlist, cells)


@pytest.fixture(scope="module")
def wires(tmp_path_factory):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    path = tmp_path_factory.mktemp("paths") / "adder_bus.spef"
    spef.build(NETLIST, LIBERTY, ROOT / "designs" / "adder_bus.wires", path, "adder_bus", spef.kit_tech_lef())
    return path


@pytest.fixture(scope="module")
def timed(mapped, wires):
    netlist, _, logic = mapped
    edges = paths.timed_edges(paths.read_paths(PATHS, netlist), logic)
    worst_ends, found = paths.run_opensta(LIBERTY, NETLIST, wires, edges, wires.parent / "sta")
    return edges, worst_ends, found


def corner():
    return corners.load(LIMITS, ["tt_027C_1v80"])[0]


def written(tmp_path, text):
    path = tmp_path / "case.paths"
    path.write_text(text)
    return path


# paths file

def test_design_paths_and_their_edges(mapped):
    netlist, _, logic = mapped
    lines = paths.read_paths(PATHS, netlist)
    assert [line.name for line in lines] == ["worst", "bus", "carry", "side", "enable", "enable"]
    assert dict(lines[0].levels) == {"a[3]": 0, "a[2]": 0, "a[1]": 0, "a[0]": 0, "b[3]": 1, "b[2]": 1, "b[1]": 1,
                                     "carry_in": 1, "en_sum": 1, "en_a": 0}
    edges = paths.timed_edges(lines, logic)
    found = [(edge.line.name, edge.start_edge, edge.end_edge, edge.kind) for edge in edges]
    # y[3] is the sum bit 3, which follows !b[0] through the carry chain under the first vector
    assert found == [("worst", "rise", "fall", "combinational"), ("worst", "fall", "rise", "combinational"),
                     ("bus", "rise", "rise", "combinational"), ("bus", "fall", "fall", "combinational"),
                     ("carry", "rise", "rise", "combinational"), ("carry", "fall", "fall", "combinational"),
                     ("side", "rise", "rise", "combinational"), ("side", "fall", "fall", "combinational"),
                     ("enable", "rise", "rise", "enable"), ("enable", "rise", "fall", "enable")]


@pytest.mark.parametrize("text, message", [
    ("worst b[0] y[3]\n", "expected NAME START END PORT=LEVELS"),
    ("3worst b[0] y[3] a=0000 b=111- carry_in=1 en_sum=1 en_a=0\n", "expected NAME START END"),
    ("worst b[0] y[3] a=0000 b=111- carry_in=1 en_sum=1 en_a=0 en_a=0\n", "en_a is given twice"),
    ("worst b[0] y[3] a=000 b=111- carry_in=1 en_sum=1 en_a=0\n", "a has 4 bits, not 3"),
    ("worst b[0] y[3] a=0000 b=1110 carry_in=1 en_sum=1 en_a=0\n", "start pin b\\[0\\] is written '-', not '0'"),
    ("worst b[0] y[3] a=000x b=111- carry_in=1 en_sum=1 en_a=0\n", "level 'x' of a\\[0\\] is not 0 or 1"),
    ("worst b[0] y[3] a=0000 b=111- carry_in=1 en_sum=1\n", "no level for en_a"),
    ("worst b[0] y[3] a=0000 b=111- carry_in=1 en_sum=1 en_a=0 en=1\n", "en is not an input port"),
    ("worst b[0] y[3] a=0000 b=111- carry_in=1 en_sum=1 en_a=0\n"
     "worst b[1] y[3] a=0000 b=11-0 carry_in=1 en_sum=1 en_a=0\n", "runs from b\\[1\\] to y\\[3\\], but from b\\[0\\]"),
    ("worst b[0] y[3] a=0000 b=111- carry_in=1 en_sum=1 en_a=0\n"
     "worst b[0] y[3] a=0000 b=111- carry_in=1 en_sum=1 en_a=0\n", "repeats the vector"),
    ("# nothing but a comment\n", "no path"),
])
def test_garbled_paths_refused(mapped, tmp_path, text, message):
    with pytest.raises(paths.PathsError, match=message):
        paths.read_paths(written(tmp_path, text), mapped[0])


def test_garbled_line_of_a_case_refused_with_its_line(mapped):
    with pytest.raises(paths.PathsError, match=r"garbled.paths:2: expected PORT=LEVELS, not 'a'"):
        paths.read_paths(CASES / "garbled.paths", mapped[0])


@pytest.mark.parametrize("text, message", [
    ("worst b[4] y[3] a=0000 b=111- carry_in=1 en_sum=1 en_a=0\n", r"start b\[4\] is not an input port"),
    ("worst y[0] y[3] a=0000 b=111- carry_in=1 en_sum=1 en_a=0\n", r"start y\[0\] is not an input port"),
    ("worst b[0] a[3] a=0000 b=111- carry_in=1 en_sum=1 en_a=0\n", r"end a\[3\] is not an output port"),
])
def test_unknown_pin_refused(mapped, tmp_path, text, message):
    with pytest.raises(paths.PathsError, match=message):
        paths.read_paths(written(tmp_path, text), mapped[0])
    with pytest.raises(paths.PathsError, match=r"unknown_pin.paths:2: path worst: end y\[5\] is not an output port"):
        paths.read_paths(CASES / "unknown_pin.paths", mapped[0])


def test_missing_paths_file_refused(mapped, tmp_path):
    with pytest.raises(paths.PathsError, match="no such paths file"):
        paths.read_paths(tmp_path / "none.paths", mapped[0])


# sensitisation

def test_unsensitised_vector_refused_by_the_logic(mapped):
    netlist, _, logic = mapped
    lines = paths.read_paths(CASES / "unsensitised.paths", netlist)
    with pytest.raises(paths.PathsError, match=r"unsensitised.paths:2: path worst: the vector leaves y\[3\] at 1 "
                                               r"with b\[0\] at 0 and at 1 with it at 1"):
        paths.timed_edges(lines, logic)


def test_path_with_one_edge_at_its_end_refused(mapped):
    netlist, _, logic = mapped
    lines = paths.read_paths(CASES / "one_edge.paths", netlist)
    with pytest.raises(paths.PathsError, match=r"path enable: no vector makes y\[0\] fall"):
        paths.timed_edges(lines, logic)


def test_bus_resolution():
    assert paths.resolve(["Z", "1"]) == "1"
    assert paths.resolve(["1", "Z"]) == "1"
    assert paths.resolve(["Z", "Z"]) == "Z"
    assert paths.resolve(["0", "1"]) == "X"
    assert paths.resolve(["1", "0"]) == "X"


def sensitised_unchecked(mapped, path):
    """The edges of the good worst path with the vector of a case, as if the logic had let it pass."""
    netlist, _, logic = mapped
    good = paths.timed_edges(paths.read_paths(PATHS, netlist), logic)[:2]
    bad = paths.read_paths(path, netlist)[0]
    for edge in good:
        edge.line = bad
    return good


def test_spef_without_a_net_refused_by_opensta(mapped, timed, wires, tmp_path):
    edges = timed[0]
    text = wires.read_text()
    start = text.index("*D_NET _046_ ")
    short = tmp_path / "short.spef"
    short.write_text(text[:start] + text[text.index("*END", start) + len("*END"):])
    with pytest.raises(paths.PathsError, match="short.spef: drivers without parasitics"):
        paths.run_opensta(LIBERTY, NETLIST, short, edges, tmp_path)


def test_unsensitised_vector_refused_by_opensta(mapped, wires, tmp_path):
    edges = sensitised_unchecked(mapped, CASES / "unsensitised.paths")
    with pytest.raises(paths.PathsError, match=r"path worst \(.*unsensitised.paths:2\): OpenSTA finds no path from "
                                               r"b\[0\] rise to y\[3\] fall"):
        paths.run_opensta(LIBERTY, NETLIST, wires, edges, tmp_path)


def test_unsensitised_vector_refused_by_ngspice(mapped, wires, timed, tmp_path):
    netlist, cells, _ = mapped
    _, _, found = timed
    worst = [entry for entry in found if entry.edge.line.name == "worst"]
    bad = paths.read_paths(CASES / "unsensitised.paths", netlist)[0]
    here = corner()
    thresholds = tables.Thresholds.from_header(liberty.read_kit_header(), here.vdd)
    probes = sorted({(stage.instance, stage.output) for entry in worst for stage in entry.stages})
    circuit = pathdeck.build(netlist, spef.read_spef(wires), cells, here, 0.01e-12, (), probes)
    point = paths.vector_point(bad, worst, circuit, here, thresholds, 0.1e-9, paths.RULES[paths.STEP_RULE])
    pool = Pool(jobs=1, cache=tmp_path / "cache", run_root=tmp_path / "run")
    with pytest.raises(paths.SimulationError, match=r"path worst \(.*unsensitised.paths:2\).*meas.*failed"):
        pool.run([Job(circuit.text, [point], circuit.includes, "unsensitised")])


# opensta

def test_opensta_reports_every_edge_from_its_start_to_its_end(timed):
    edges, worst_ends, found = timed
    assert worst_ends == ("b[0]", "y[3]")
    assert [entry.edge for entry in found] == edges
    for entry in found:
        assert entry.rows[0].pin == entry.edge.line.start and entry.rows[-1].pin == entry.edge.line.end
        assert entry.arrival == pytest.approx(entry.rows[-1].time, abs=1e-15)
        assert entry.arrival == pytest.approx(sum(row.delay for row in entry.rows), abs=1e-13 * len(entry.rows))


def test_paths_enter_the_a21oi_at_every_input(timed, mapped):
    _, _, found = timed
    entered = {stage.input for entry in found for stage in entry.stages if stage.cell == "ala_a21oi_1"}
    assert entered == {"A1", "A2", "B1"}
    # the enable path ends in the three-state enable arc, the bus path in the data arc of the operand group
    enable = [entry for entry in found if entry.edge.line.name == "enable"]
    assert {(entry.stages[-1].cell, entry.stages[-1].input) for entry in enable} == {("ala_ebufn_1", "TE_B")}
    bus = [entry for entry in found if entry.edge.line.name == "bus"]
    assert [len(entry.stages) for entry in bus] == [1, 1]


def test_opensta_path_through_a_held_pin_refused(timed, mapped):
    _, _, found = timed
    _, _, logic = mapped
    entry = found[0]
    moved = paths.Timed(entry.edge, list(entry.rows), entry.arrival, entry.stages)
    # the carry chain's nand _071_ takes its B input from the chain, its A input is held by the vector
    index = next(k for k, row in enumerate(moved.rows) if row.pin == "_071_/B")
    moved.rows[index] = dataclasses.replace(moved.rows[index], pin="_071_/A")
    with pytest.raises(paths.PathsError, match=r"runs through _071_/A .* which the vector takes from 1 to 1"):
        paths.check_levels([moved], logic)
    paths.check_levels(found, logic)


# deck writer

def test_deck_ties_and_wires_against_the_spef(mapped, wires):
    netlist, cells, _ = mapped
    circuit = pathdeck.build(netlist, spef.read_spef(wires), cells, corner(), 0.01e-12)
    text = NETLIST.read_text()
    spef_text = wires.read_text()
    assert circuit.counts["tied_high"] == text.count("(1'h1)") == 27
    assert circuit.counts["tied_low"] == text.count("(1'h0)") == 1

    # every capacitor and resistor of the spef, one element each
    sections = re.findall(r"\*(CAP|RES)\n(.*?)(?=\n\*)", spef_text, re.S)
    entries = {kind: sum(len(body.splitlines()) for name, body in sections if name == kind) for kind in ("CAP", "RES")}
    deck = circuit.text.splitlines()
    assert len([line for line in deck if re.match(r"^c\d+ ", line)]) == entries["CAP"] == circuit.counts["capacitors"]
    assert len([line for line in deck if re.match(r"^r\d+ ", line)]) == entries["RES"] == circuit.counts["resistors"]

    # each nand3 with its spare C on VPWR: pins A B C VGND VNB VPB VPWR Y
    nands = [line.split() for line in deck if line.endswith(" ala_nand3_1") and line.startswith("x")]
    assert len(nands) == 27 and all(words[3] == "vpwr" and words[4:8] == ["0", "0", "vpwr", "vpwr"]
                                    for words in nands)
    (operand_y4,) = [line.split() for line in deck if line.startswith("x_104_ ")]
    assert operand_y4[1] == "0"


def test_spef_net_missing_from_the_deck_refused(mapped, wires, tmp_path):
    netlist, cells, _ = mapped
    text = wires.read_text()
    start = text.index("*D_NET _046_ ")
    short = tmp_path / "short.spef"
    short.write_text(text[:start] + text[text.index("*END", start) + len("*END"):])
    with pytest.raises(pathdeck.PathDeckError, match="net _046_ of the netlist has no \\*D_NET"):
        pathdeck.build(netlist, spef.read_spef(short), cells, corner(), 0.01e-12)


def test_spef_net_with_other_connections_refused(mapped, wires, tmp_path):
    netlist, cells, _ = mapped
    text = wires.read_text()
    assert text.count("*I _099_:Z O") == 1
    moved = tmp_path / "moved.spef"
    moved.write_text(text.replace("*I _099_:Z O", "*I _098_:Z O"))
    with pytest.raises(pathdeck.PathDeckError, match=r"\*D_NET y\[4\] connects"):
        pathdeck.build(netlist, spef.read_spef(moved), cells, corner(), 0.01e-12)


@pytest.mark.parametrize("old, new, message", [
    ("*C_UNIT 1 FF", "*C_UNIT 1 NF", "must give a number and one of"),
    ("*RES\n", "*RES\n1 y[4]:1\n", "expected INDEX NODE NODE VALUE"),
    ("*END\n", "", "has no \\*END"),
])
def test_garbled_spef_refused(wires, tmp_path, old, new, message):
    path = tmp_path / "garbled.spef"
    path.write_text(wires.read_text().replace(old, new, 1))
    with pytest.raises(spef.SpefError, match=message):
        spef.read_spef(path)


# figures

def result(error):
    entry = paths.Timed(None, [], 1.0 + error / 100)
    return paths.Measured(entry, 1.0, [], {}, {})


@pytest.mark.parametrize("errors, chosen", [
    ([3.0, -5.0, 4.0], -5.0),
    ([4.0, -5.0, 3.0], -5.0),
    ([-2.0, 2.5], 2.5),
    ([2.5, -2.0], 2.5),
])
def test_worst_error_in_both_orders(errors, chosen):
    assert paths.worst([result(error) for error in errors]).error == pytest.approx(chosen)


def test_worst_of_nothing_fails():
    with pytest.raises(paths.PathsError, match="no edge"):
        paths.worst([])


def test_command_refuses_a_missing_build_or_corner(tmp_path, capsys, monkeypatch):
    argv = ["--corner", "tt_027C_1v80", "--liberty", str(LIBERTY), "--spef", str(LIBERTY),
            "--netlist", str(tmp_path / "none.v")]
    assert paths.run(argv) == 1
    assert "none.v: no such netlist" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert paths.run([]) == 2
    assert "no corner" in capsys.readouterr().err
