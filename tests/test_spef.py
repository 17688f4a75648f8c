from pathlib import Path

import pytest

from atlimitarcs import spef

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests/cases/sta"
NETLIST = CASES / "adder_bus.v"
WIRES = CASES / "adder_bus.wires"
LIBERTY = ROOT / "lib/atlimitarcs__tt_027C_1v80.lib"


@pytest.fixture(scope="module")
def tech_lef():
    path = spef.kit_tech_lef()
    assert path.is_file(), f"{path}: the kit's technology LEF is missing"
    return path


@pytest.fixture(scope="module")
def written(tech_lef, tmp_path_factory):
    out = tmp_path_factory.mktemp("spef") / "adder_bus.spef"
    spef.build(NETLIST, LIBERTY, WIRES, out, "adder_bus", tech_lef)
    return out.read_text()


def d_nets(text):
    """{net: {'total', 'conn', 'cap', 'res'}} of a SPEF, read back line by line."""
    found, net, section = {}, None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*D_NET":
            net = found[words[1]] = {"total": float(words[2]), "conn": [], "cap": [], "res": []}
        elif words[0] in ("*CONN", "*CAP", "*RES"):
            section = words[0][1:].lower()
        elif words[0] == "*END":
            net = section = None
        elif net is not None and section == "conn":
            net["conn"].append((words[0], words[1], words[2]))
        elif net is not None:
            net[section].append(float(words[-1]))
    return found


# hand calculation

def test_total_r_and_c_of_one_net_against_the_lef_numbers(written):
    # y[4] is 75 um of met2; the kit's LEF gives met2 RPERSQ 0.125 ohm, WIDTH 0.14 um,
    # CPERSQDIST 16.9423e-6 pF/um^2 and EDGECAPACITANCE 37.759e-6 pF/um
    # R = 0.125 / 0.14 * 75 = 66.9643 ohm
    # C = (16.9423e-6 * 0.14 + 2 * 37.759e-6) * 75 = 77.8899e-6 * 75 = 5.84174e-3 pF = 5.84174 fF
    net = d_nets(written)["y[4]"]
    assert sum(net["res"]) == pytest.approx(66.9643, rel=1e-5)
    assert sum(net["cap"]) == pytest.approx(5.84174, rel=1e-5)
    assert net["total"] == pytest.approx(5.84174, rel=1e-5)
    assert {(kind, node) for kind, node, _ in net["conn"]} == {("*P", "y[4]"), ("*I", "_154_:Z"), ("*I", "_164_:Z")}


def test_default_net_on_met1(written):
    # _00_ takes the default 10 um of met1: R = 0.125 / 0.14 * 10 = 8.92857 ohm,
    # C = (25.7784e-6 * 0.14 + 2 * 40.567e-6) * 10 = 0.84743e-3 pF = 0.84743 fF
    net = d_nets(written)["_00_"]
    assert sum(net["res"]) == pytest.approx(8.92857, rel=1e-5)
    assert sum(net["cap"]) == pytest.approx(0.84743, rel=1e-5)


# netlist to nets

def test_a_bit_line_wins_over_its_vector_line(written):
    # a[3] is named before a in the wires file: 15 um of met1 against 40 um of met2 for a[2]
    nets = d_nets(written)
    assert nets["a[3]"]["total"] == pytest.approx(15 * (25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1e3, rel=1e-5)
    assert nets["a[2]"]["total"] == pytest.approx(40 * (16.9423e-6 * 0.14 + 2 * 37.759e-6) * 1e3, rel=1e-5)


def test_header_ports_and_connections(written):
    header = written.split("*PORTS")[0]
    for line in ('*DESIGN "adder_bus"', "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
                 "*L_UNIT 1 HENRY"):
        assert line in header.splitlines()
    ports = written.split("*PORTS")[1].split("*D_NET")[0].split()
    assert dict(zip(ports[::2], ports[1::2])) == {
        **{f"a[{i}]": "I" for i in range(4)}, **{f"b[{i}]": "I" for i in range(4)}, "carry_in": "I", "en": "I",
        **{f"y[{i}]": "O" for i in range(5)}}

    nets = d_nets(written)
    # the assign _02_ = carry_in joins the port to the carry inputs of bit 0
    assert [node for _, node, _ in nets["carry_in"]["conn"]] == ["carry_in", "_102_:A", "_103_:A0", "_104_:A1"]
    assert "_02_" not in nets
    # escaped names keep their brackets and dots behind backslashes
    assert nets["stage\\[3\\]\\.carry"]["conn"] == [("*I", "_137_:Y", "O"), ("*I", "_154_:A", "I")]
    # the tied-off pins _134_:C and _164_:A belong to no net
    connections = [node for net in nets.values() for _, node, _ in net["conn"]]
    assert "_134_:C" not in connections and "_164_:A" not in connections
    assert len(connections) == len(set(connections))


def test_designs_wires_file_names_ports_of_the_design(tech_lef, tmp_path):
    found, wires, _ = spef.build(ROOT / "designs/samples/adder_bus.tt_027C_1v80.v", LIBERTY,
                                 ROOT / "designs/adder_bus.wires", tmp_path / "a.spef", "adder_bus", tech_lef)
    assert wires["y[4]"] == spef.Wire(80.0, "met2")
    assert wires["en_sum"] == wires["en_a"] == spef.Wire(60.0, "met1")
    # the enable inverter's output takes the default line
    assert wires["_046_"] == spef.Wire(12.0, "met1")


def test_port_list_with_declarations_reads_as_the_plain_one(tmp_path):
    plain = tmp_path / "plain.v"
    plain.write_text("module m(a, y);\n input [1:0] a;\n output y;\n"
                     " ala_nand3_1 u (.A(a[0]), .B(a[1]), .C(a[1]), .Y(y));\nendmodule\n")
    ansi = tmp_path / "ansi.v"
    ansi.write_text("module m(input [1:0] a, output y);\n"
                    " ala_nand3_1 u (.A(a[0]), .B(a[1]), .C(a[1]), .Y(y));\nendmodule\n")
    first, second = spef.read_netlist(plain, "m"), spef.read_netlist(ansi, "m")
    assert first.ports == second.ports == {spef.Bit("a", 1): "I", spef.Bit("a", 0): "I", spef.Bit("y"): "O"}
    assert first.instances == second.instances


# wires file

def wires_file(tmp_path, text):
    path = tmp_path / "case.wires"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ("default 10\n", "expected NET LENGTH_UM LAYER"),
    ("default 10 met1 extra\n", "expected NET LENGTH_UM LAYER"),
    ("default 1O met1\n", "is not a number"),
    ("default 0 met1\n", "not a positive length"),
    ("default -5 met1\n", "not a positive length"),
    ("default nan met1\n", "not a positive length"),
    ("default 10 mcon\n", "not a routing layer"),
    ("default 10 met6\n", "not a routing layer"),
    ("default 10 met1\nen 5 met1\nen 6 met2\n", "given twice"),
    ("en 5 met1\n", "no default line"),
])
def test_garbled_wires_line_fails(tech_lef, tmp_path, text, message):
    with pytest.raises(spef.SpefError, match=message):
        spef.read_wires(wires_file(tmp_path, text), spef.read_layers(tech_lef))


def test_smallest_length_is_taken(tech_lef, tmp_path):
    wires = spef.read_wires(wires_file(tmp_path, "default 0.001 met1 # one nanometre\n"), spef.read_layers(tech_lef))
    assert wires == {"default": spef.Wire(0.001, "met1")}


@pytest.mark.parametrize("name", ["carry_out", "y[5]", "stage"])
def test_net_missing_from_the_netlist_fails(tech_lef, tmp_path, name):
    path = wires_file(tmp_path, f"default 10 met1\n{name} 20 met2\n")
    with pytest.raises(spef.SpefError, match=rf"net {name.replace('[', '.').replace(']', '.')} is not in the netlist"):
        spef.build(NETLIST, LIBERTY, path, tmp_path / "a.spef", "adder_bus", tech_lef)


def test_missing_wires_file_fails(tech_lef, tmp_path):
    with pytest.raises(spef.SpefError, match="no such wires file"):
        spef.read_wires(tmp_path / "none.wires", spef.read_layers(tech_lef))


# netlist

@pytest.mark.parametrize("old, new, message", [
    (".A(b[0]),", ".A(b[1:0]),", "given 2 bits"),
    (".A(b[0]),", ".A(b[4]),", "not a declared vector bit"),
    (".A(b[0]),", ".A(b),", "given 4 bits"),
    (".A(b[0]),", ".A(b[0]) .B", "expected"),
    (".A(b[0]),", ".Q(b[0]),", "has no pin Q"),
    ("ala_inv_1 _100_", "ala_nor2_1 _100_", "no cell ala_nor2_1"),
    ("endmodule", "", "has no endmodule"),
])
def test_garbled_netlist_fails(tech_lef, tmp_path, old, new, message):
    path = tmp_path / "adder_bus.v"
    path.write_text(NETLIST.read_text().replace(old, new, 1))
    with pytest.raises(spef.SpefError, match=message):
        spef.build(path, LIBERTY, WIRES, tmp_path / "a.spef", "adder_bus", tech_lef)


def test_missing_netlist_or_module_fails(tech_lef, tmp_path):
    with pytest.raises(spef.SpefError, match="no such netlist"):
        spef.read_netlist(tmp_path / "none.v", "adder_bus")
    with pytest.raises(spef.SpefError, match="no module adder"):
        spef.read_netlist(NETLIST, "adder")


# technology LEF

@pytest.mark.parametrize("old, new, message", [
    ("  EDGECAPACITANCE 37.759E-6 ;", "", "met2 gives no EDGECAPACITANCE"),
    ("  RESISTANCE RPERSQ 0.125 ;\nEND met1", "  RESISTANCE RPERSQ 0.1x25 ;\nEND met1", "not a number"),
    ("CAPACITANCE PICOFARADS 1 ;", "CAPACITANCE PICOFARADS 10 ;", "UNITS must give"),
])
def test_garbled_lef_fails(tech_lef, tmp_path, old, new, message):
    text = tech_lef.read_text()
    assert text.count(old) == 1
    path = tmp_path / "tech.tlef"
    path.write_text(text.replace(old, new))
    with pytest.raises(spef.SpefError, match=message):
        spef.read_layers(path)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(spef.SpefError, match="no such technology LEF"):
        spef.read_layers(tmp_path / "none.tlef")


# command

def test_command_writes_the_spef_and_fails_on_a_bad_wires_file(tech_lef, tmp_path, capsys):
    out = tmp_path / "map" / "adder_bus.spef"
    argv = [str(NETLIST), "--liberty", str(LIBERTY), "--wires", str(WIRES), "--out", str(out)]
    assert spef.run(argv) == 0
    assert f"wrote {out}: 39 nets" in capsys.readouterr().out
    assert d_nets(out.read_text())["y[4]"]["total"] == pytest.approx(5.84174, rel=1e-5)

    bad = wires_file(tmp_path, "default 10 met1\ncarry_out 5 met1\n")
    assert spef.run(argv[:4] + [str(bad)] + argv[5:]) == 1
    assert "carry_out is not in the netlist" in capsys.readouterr().err
