import re
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from atlimitarcs import netlist, techmap
from atlimitarcs.recognise import Cell, recognise, vector_index

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = ROOT / "cells"
OWN_LIBRARY = ROOT / "lib" / "atlimitarcs__tt_027C_1v80.lib"
FLOW = ROOT / "flows" / "map.tcl"
DESIGN = ROOT / "designs" / "adder_bus.v"
TESTBENCH = ROOT / "tests" / "adder_bus_tb.v"

# Yosys' own definitions of its internal gates
REFERENCE = {
    "$_NOT_": lambda v: "0" if v["A"] else "1",
    "$_NAND_": lambda v: "0" if v["A"] and v["B"] else "1",
    "$_AOI3_": lambda v: "0" if (v["A"] and v["B"]) or v["C"] else "1",
    "$_MUX_": lambda v: str(v["B"] if v["S"] else v["A"]),
    "$_TBUF_": lambda v: str(v["A"]) if v["E"] else "Z",
}

_MODULE = re.compile(r"^module \\(\S+) \(([^)]*)\);\n(.*?)^endmodule", re.MULTILINE | re.DOTALL)
_INSTANCE = re.compile(r"^    (\S+) (\S+) \((.*)\);$", re.MULTILINE)
_PORT = re.compile(r"\.(\w+)\(([^)]*)\)")


def mapping_cases():
    """Each built library with its cell netlists and Verilog models; the committed library when none is built."""
    cases = [(path, CELLS, CELLS) for path in sorted(ROOT.glob("build/lib/*/atlimitarcs__*.lib"))]
    if not cases:
        cases = [(OWN_LIBRARY, CELLS, CELLS)]
    cases += [(path, ROOT / "build" / "extracted", ROOT / "kitref" / "verilog")
              for path in sorted(ROOT.glob("build/kitref/*/kitref__*.lib"))]
    return cases


def case(name):
    return recognise(netlist.read(CASES / f"{name}.spice"))


def synthetic(name, inputs, table):
    return Cell(name, list(inputs), ["Y"], {}, {"Y": table}, {}, {}, [], None)


def modules(text):
    found = {}
    for name, ports, body in _MODULE.findall(text):
        instances = [(kind, instance, dict(_PORT.findall(connections)))
                     for kind, instance, connections in _INSTANCE.findall(body)]
        found[name] = ([port.strip() for port in ports.split(",")], instances)
    return found


def evaluate(instances, cells, nets):
    """Runs the instances of one techmap module in order over the cells' recognised truth tables."""
    nets = dict(nets, **{"1'b1": 1, "1'b0": 0})
    for kind, _, connections in instances:
        cell = cells[kind]
        assert set(connections) == set(cell.inputs) | set(cell.outputs), f"{kind}: pins {sorted(connections)}"
        vector = vector_index([nets[connections[pin]] for pin in cell.inputs])
        value = cell.truth[cell.outputs[0]][vector]
        nets[connections[cell.outputs[0]]] = value if value == "Z" else int(value)
    return str(nets["Y"])


def check_gates(text, cells):
    found = modules(text)
    assert sorted(found) == sorted(REFERENCE)
    by_name = {cell.name: cell for cell in cells}
    for gate, (ports, instances) in found.items():
        inputs = [port for port in ports if port != "Y"]
        for vector in range(1 << len(inputs)):
            levels = dict(zip(inputs, ((vector >> (len(inputs) - 1 - index)) & 1 for index in range(len(inputs)))))
            assert evaluate(instances, by_name, levels) == REFERENCE[gate](levels), f"{gate} at {levels}"
    return found


@pytest.fixture(scope="module")
def own_cells():
    return techmap.read_cells(CELLS, techmap.library_cells(OWN_LIBRARY)[1])


# techmap of the own cells

def test_own_cells_follow_the_truth_tables(own_cells):
    chosen = techmap.choose(own_cells, OWN_LIBRARY)
    found = check_gates(techmap.render(chosen), own_cells)

    names = {gate: [kind for kind, _, _ in instances] for gate, (_, instances) in found.items()}
    assert names == {"$_NOT_": ["ala_inv_1"], "$_NAND_": ["ala_nand3_1"], "$_AOI3_": ["ala_a21oi_1"],
                     "$_MUX_": ["ala_mux2_1"], "$_TBUF_": ["ala_inv_1", "ala_ebufn_1"]}
    assert found["$_NAND_"][1][0][2] == {"A": "A", "B": "B", "C": "1'b1", "Y": "Y"}
    assert found["$_AOI3_"][1][0][2] == {"A1": "A", "A2": "B", "B1": "C", "Y": "Y"}
    assert found["$_MUX_"][1][0][2] == {"A0": "A", "A1": "B", "S": "S", "X": "Y"}
    assert found["$_TBUF_"][1][1][2] == {"A": "A", "TE_B": "enable_low", "Z": "Y"}
    # the committed sample is regenerated with the libraries, so its figures are read, not written here
    text = OWN_LIBRARY.read_text()
    one, four = (re.search(r'cell \("%s"\).*?pin \("A"\) \{.*?\bcapacitance : ([\d.e-]+);' % name, text, re.S).group(1)
                 for name in ("ala_inv_1", "ala_inv_4"))
    assert float(one) < float(four)
    assert chosen["NOT"][1].startswith(f"input capacitance {float(one):g} pF, the least; ala_inv_4 {float(four):g} pF")


def test_inverter_by_name_without_a_library(own_cells):
    chosen = techmap.choose(list(reversed(own_cells)))
    assert chosen["NOT"][0].cell.name == "ala_inv_1"
    assert chosen["NOT"][1] == "first name in sorted order of ala_inv_1, ala_inv_4"


def test_scrambled_pins_found_from_the_truth_table(own_cells):
    cells = [cell for cell in own_cells if cell.name != "ala_a21oi_1"] + [case("a21oi_pins_scrambled")]
    found = check_gates(techmap.render(techmap.choose(cells)), cells)
    (kind, _, connections), = found["$_AOI3_"][1]
    assert kind == "a21oi_like"
    assert connections["B1"] == "C" and {connections["A1"], connections["A2"]} == {"A", "B"}


@pytest.mark.parametrize("removed, function, gate", [
    ({"ala_inv_1", "ala_inv_4"}, "NOT", "$_NOT_"),
    ({"ala_nand3_1"}, "NAND3", "$_NAND_"),
    ({"ala_ebufn_1"}, "EBUFN", "$_TBUF_"),
])
def test_missing_function_refused_by_name(own_cells, removed, function, gate):
    cells = [cell for cell in own_cells if cell.name not in removed]
    with pytest.raises(techmap.TechmapError, match=rf"no cell has the function {function} .* {re.escape(gate)} maps"):
        techmap.choose(cells)


@pytest.mark.parametrize("removed, function, gates", [
    ("ala_a21oi_1", "AOI3", "NAND,MUX"),
    ("ala_mux2_1", "MUX", "NAND,AOI3"),
])
def test_abc_maps_without_a_missing_optional_gate(own_cells, removed, function, gates, tmp_path):
    chosen = techmap.choose([cell for cell in own_cells if cell.name != removed])
    assert function not in chosen
    gate = next(gate for gate, entry in techmap.GATES.items() if entry[0] == function)
    assert gate not in modules(techmap.render(chosen))
    techmap.write(tmp_path / "without.v", chosen)
    techmap.write(tmp_path / "whole.v", techmap.choose(own_cells))
    assert techmap.techmap_gates(tmp_path / "without.v") == gates
    assert techmap.techmap_gates(tmp_path / "whole.v") == "NAND,AOI3,MUX"


def test_techmap_without_nand_or_missing_refused(own_cells, tmp_path):
    text = techmap.render(techmap.choose(own_cells))
    start = text.index("module \\$_NAND_")
    trimmed = tmp_path / "trimmed.v"
    trimmed.write_text(text[:start] + text[text.index("endmodule", start) + len("endmodule"):])
    with pytest.raises(techmap.TechmapError, match=r"maps no \$_NAND_"):
        techmap.techmap_gates(trimmed)
    with pytest.raises(techmap.TechmapError, match=r"No such file"):
        techmap.techmap_gates(tmp_path / "absent.v")


def test_library_without_a21oi_is_mapped_and_proven(tmp_path, capsys):
    names = "ala_ebufn_1,ala_inv_1,ala_inv_4,ala_mux2_1,ala_nand3_1"
    argv = ["--cells-dir", str(CELLS), "--cells", names, "--liberty", str(OWN_LIBRARY),
            "--out", str(tmp_path / "techmap.v"), "--map", str(tmp_path / "adder_bus.v"),
            "--design", str(DESIGN), "--flow", str(FLOW)]
    assert techmap.run(argv) == 0
    out = capsys.readouterr().out
    assert "$_AOI3_  AOI3   no cell, so abc maps without it" in out
    counts = techmap.netlist_cells(tmp_path / "adder_bus.v")
    assert "ala_a21oi_1" not in counts and counts["ala_nand3_1"] > 0


def test_two_input_nand_is_not_a_three_input_one(own_cells):
    cells = [cell for cell in own_cells if cell.name != "ala_nand3_1"] + [case("nand2_tied")]
    with pytest.raises(techmap.TechmapError, match=r"function NAND3"):
        techmap.choose(cells)


@pytest.mark.parametrize("function, cell", [
    ("EBUFN", synthetic("ebuf_high_enable", ("A", "TE"), ["Z", "0", "Z", "1"])),
    ("EBUFN", synthetic("ebufn_inverting", ("A", "TE_B"), ["1", "Z", "0", "Z"])),
    ("NOT", synthetic("buffer", ("A",), ["0", "1"])),
    ("NAND3", synthetic("and3", ("A", "B", "C"), ["0"] * 7 + ["1"])),
    ("AOI3", synthetic("oai21", ("A1", "A2", "B1"), ["1", "1", "1", "0", "1", "0", "1", "0"])),
    ("MUX", synthetic("mux_inverting", ("A0", "A1", "S"), ["1", "1", "1", "0", "0", "1", "0", "0"])),
])
def test_next_function_does_not_match(function, cell):
    assert techmap.match(cell, techmap.FUNCTIONS[function]) is None


def test_command_refuses_a_missing_function(tmp_path, capsys):
    names = "ala_inv_1,ala_a21oi_1,ala_mux2_1,ala_ebufn_1"
    assert techmap.run(["--cells-dir", str(CELLS), "--cells", names, "--out", str(tmp_path / "map.v")]) == 1
    assert "function NAND3" in capsys.readouterr().err
    assert not (tmp_path / "map.v").exists()


def test_missing_or_garbled_inputs(tmp_path, capsys):
    with pytest.raises(techmap.TechmapError, match=r"no netlist for cell ala_inv_9"):
        techmap.read_cells(CELLS, ["ala_inv_9"])
    with pytest.raises(techmap.TechmapError, match=r"cell garbled_line: .*"):
        techmap.read_cells(CASES, ["garbled_line"])

    empty = tmp_path / "empty.lib"
    empty.write_text('library ("empty") {\n}\n')
    with pytest.raises(techmap.TechmapError, match=r"no cell group"):
        techmap.library_cells(empty)
    with pytest.raises(techmap.TechmapError, match=r"No such file"):
        techmap.library_cells(tmp_path / "absent.lib")

    assert techmap.run(["--out", str(tmp_path / "map.v"), "--map", str(tmp_path / "adder_bus.v")]) == 1
    assert "--map needs --liberty" in capsys.readouterr().err


def test_library_without_capacitance_refused(tmp_path, own_cells):
    text = OWN_LIBRARY.read_text()
    start = text.index('cell ("ala_inv_4")')
    found = re.compile(r"\bcapacitance : [\d.e-]+;").search(text, start)
    trimmed = tmp_path / "trimmed.lib"
    trimmed.write_text(text[:found.start()] + text[found.end():])
    with pytest.raises(techmap.TechmapError, match=r"cell ala_inv_4 gives no capacitance for A"):
        techmap.choose(own_cells, trimmed)


# mapping flow

@pytest.fixture(scope="module", params=mapping_cases(), ids=lambda entry: entry[0].stem)
def mapped(request, tmp_path_factory):
    library, cells_dir, models = request.param
    folder = tmp_path_factory.mktemp("map")
    argv = ["--cells-dir", str(cells_dir), "--liberty", str(library), "--out", str(folder / "techmap.v"),
            "--map", str(folder / "adder_bus.v"), "--design", str(DESIGN), "--flow", str(FLOW)]
    assert techmap.run(argv) == 0
    return library, folder, models


def test_mapping_proven_and_library_cells_only(mapped):
    library, folder, _ = mapped
    log = (folder / "adder_bus.log").read_text()
    assert techmap.proof_summary(log) > 0
    assert "Equivalence successfully proven!" in log

    names = set(techmap.library_cells(library)[1])
    text = (folder / "adder_bus.v").read_text()
    kinds = re.findall(r"^\s+(\S+) \S+ \($", text, re.MULTILINE)
    assert kinds and set(kinds) <= names
    assert "$_" not in text
    counts = techmap.netlist_cells(folder / "adder_bus.v")
    assert sum(counts.values()) == len(kinds)
    assert counts[next(name for name in names if "ebufn" in name)] == 10


def test_mapped_netlist_simulates_against_the_reference(mapped, tmp_path):
    _, folder, models = mapped
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    program = tmp_path / "mapped.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(TESTBENCH), str(folder / "adder_bus.v"),
                               *map(str, sorted(models.glob("*.v")))], capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "2048 passed, 0 failed" in result.stdout.splitlines()


def test_wrong_aoi_pins_fail_the_proof(mapped, tmp_path):
    library, folder, _ = mapped
    counts = techmap.netlist_cells(folder / "adder_bus.v")

    # a library without an a21oi is mapped without AOI3, so there is no pin of it to swap
    if not any("a21oi" in name for name in techmap.library_cells(library)[1]):
        assert "$_AOI3_" not in modules((folder / "techmap.v").read_text())
        assert not any("a21oi" in name for name in counts)
        return
    aoi = next(name for name in counts if "a21oi" in name)
    assert counts[aoi] > 0

    planted = tmp_path / "techmap.v"
    text = (folder / "techmap.v").read_text()
    assert ".A1(A), .A2(B), .B1(C)" in text
    planted.write_text(text.replace(".A1(A), .A2(B), .B1(C)", ".A1(C), .A2(B), .B1(A)"))
    with pytest.raises(techmap.TechmapError, match=r"unproven \$equiv cells"):
        techmap.map_design(library, planted, tmp_path / "adder_bus.v", DESIGN, flow=FLOW)


def test_swapped_mux_inputs_fail_the_proof(mapped, tmp_path):
    library, folder, _ = mapped
    design = tmp_path / "pick.v"
    design.write_text("module pick (a, b, s, y);\n    input a, b, s;\n    output y;\n"
                      "    assign y = s ? b : a;\nendmodule\n")
    counts, proven = techmap.map_design(library, folder / "techmap.v", tmp_path / "pick_mapped.v", design, "pick",
                                        FLOW)
    assert proven > 0 and len(counts) == 1 and "mux2" in next(iter(counts))

    planted = tmp_path / "techmap.v"
    text = (folder / "techmap.v").read_text()
    assert ".A0(A), .A1(B), .S(S)" in text
    planted.write_text(text.replace(".A0(A), .A1(B), .S(S)", ".A0(B), .A1(A), .S(S)"))
    with pytest.raises(techmap.TechmapError, match=r"unproven \$equiv cells"):
        techmap.map_design(library, planted, tmp_path / "pick_swapped.v", design, "pick", FLOW)


def test_enable_without_its_inverter_fails_the_proof(mapped, tmp_path):
    # the proof assumes that the design never enables both driver groups of the bus at once; a gate netlist
    # whose groups are enabled by the wrong level must still fail it
    library, folder, _ = mapped
    planted = tmp_path / "techmap.v"
    text = (folder / "techmap.v").read_text()
    assert text.count(".TE_B(enable_low)") == 1
    planted.write_text(text.replace(".TE_B(enable_low)", ".TE_B(E)"))
    with pytest.raises(techmap.TechmapError, match=r"unproven \$equiv cells"):
        techmap.map_design(library, planted, tmp_path / "adder_bus.v", DESIGN, flow=FLOW)


def test_flow_without_a_verdict_fails(mapped, tmp_path):
    library, folder, _ = mapped
    flow = tmp_path / "map.tcl"
    lines = FLOW.read_text().splitlines()
    assert "yosys equiv_status -assert" in lines
    flow.write_text("\n".join(line for line in lines if line != "yosys equiv_status -assert") + "\n")
    with pytest.raises(techmap.TechmapError, match=r"no equivalence summary, so the proof is undecided"):
        techmap.map_design(library, folder / "techmap.v", tmp_path / "adder_bus.v", DESIGN, flow=flow)


def test_without_yosys_the_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(techmap.TechmapError, match=r"yosys is not on PATH"):
        techmap.map_design(OWN_LIBRARY, tmp_path / "techmap.v", tmp_path / "adder_bus.v", DESIGN, flow=FLOW)


@pytest.mark.parametrize("log, message", [
    ("", r"no equivalence summary"),
    ("Found 11 $equiv cells in equiv:\n  Of those cells 10 are proven and 1 are unproven.\n", r"10 of 11"),
    ("Found 0 $equiv cells in equiv:\n  Of those cells 0 are proven and 0 are unproven.\n"
     "  Equivalence successfully proven!\n", r"0 of 0"),
    ("Found 11 $equiv cells in equiv:\n  Of those cells 11 are proven and 0 are unproven.\n",
     r"does not end the proof"),
])
def test_proof_summary_refuses_all_but_a_full_proof(log, message):
    with pytest.raises(techmap.TechmapError, match=message):
        techmap.proof_summary(log)


def test_netlist_with_gates_left_refused(tmp_path):
    netlist_path = tmp_path / "left.v"
    netlist_path.write_text("module top(a, y);\n  input a;\n  output y;\n  assign y = ~a;\nendmodule\n")
    with pytest.raises(techmap.TechmapError, match=r"logic outside the library's cells: assign y = ~a;"):
        techmap.netlist_cells(netlist_path)
