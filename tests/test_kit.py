import os
import re
from pathlib import Path

import pytest

from atlimitarcs import netlist, recognise
from atlimitarcs.arcs_command import compare
from atlimitarcs.kit import KitError, kit_cell_index, kit_index, kit_library_path
from atlimitarcs.liberty import LibertyError

ROOT = Path(__file__).parent.parent
FIXTURES = Path(__file__).parent / "fixtures"
INV_1 = "sky130_fd_sc_hd__inv_1"
KIT_CELLS = ("inv_1", "inv_4", "nand3_1", "a21oi_1", "mux2_1", "ebufn_1")
KIT_CORNERS = ("tt_025C_1v80", "tt_100C_1v80", "ss_n40C_1v60", "ss_100C_1v60")
SUPPLIES = {"VGND", "VNB", "VPB", "VPWR"}


@pytest.fixture(scope="module")
def kit_text():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the sky130 kit"
    return kit_library_path("tt_025C_1v80").read_text()


def kit_group(text, cell_name):
    start = text.index(f'    cell ("{cell_name}") {{')
    return text[start:text.index("\n    cell (", start) + 1]


def header(text):
    return text[:re.search(r"^\s*cell\s*\(", text, re.MULTILINE).start()]


def library_copy(tmp_path, monkeypatch, text, corner="tt_025C_1v80"):
    folder = tmp_path / "pdk" / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    folder.mkdir(parents=True)
    (folder / f"sky130_fd_sc_hd__{corner}.lib").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def timing(related_pin, index_1, index_2, table="cell_rise", template="del_1_7_7", timing_type="combinational"):
    axes = "".join(f'                    {name}("{", ".join(str(value) for value in values)}");\n'
                   for name, values in (("index_1", index_1), ("index_2", index_2)) if values is not None)
    return (f"            timing () {{\n"
            f'                {table} ("{template}") {{\n{axes}                }}\n'
            f'                related_pin : "{related_pin}";\n'
            f'                timing_type : "{timing_type}";\n'
            f"            }}\n")


def cell(name, *timings):
    return (f'    cell ("{name}") {{\n'
            f'        pin ("A") {{\n            direction : "input";\n        }}\n'
            f'        pin ("B") {{\n            direction : "input";\n        }}\n'
            f'        pin ("Y") {{\n            direction : "output";\n{"".join(timings)}        }}\n'
            f"    }}\n")


# extracted kit netlist

def test_extracted_inv_1_fixture_names_its_source():
    first = (FIXTURES / f"{INV_1}.extracted.spice").read_text().splitlines()[0]
    assert first.startswith("* ") and f"signoff extract signoff/kitref.toml {INV_1}" in first


def test_extracted_inv_1_reads():
    subckt = netlist.read(FIXTURES / f"{INV_1}.extracted.spice")
    assert subckt.name == INV_1
    assert subckt.pins == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert subckt.signal_pins == ["A", "Y"]
    assert [(device.drain, device.gate, device.source, device.bulk, device.model, device.kind)
            for device in subckt.devices] == [
        ("Y", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", "n"),
        ("Y", "A", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt", "p"),
    ]
    assert [(device.params["w"], device.params["l"]) for device in subckt.devices] == [(0.65, 0.15), (1.0, 0.15)]
    assert [element.kind for element in subckt.elements] == ["C"] * 15
    assert subckt.elements[0].nodes == ("A", "VGND")
    assert subckt.elements[0].value == pytest.approx(4.768e-17)


def test_extracted_inv_1_is_an_inverter():
    found = recognise.recognise(netlist.read(FIXTURES / f"{INV_1}.extracted.spice"))
    assert (found.inputs, found.outputs) == (["A"], ["Y"])
    assert found.functions == {"Y": "!A"}
    assert found.three_state == {"Y": None}
    assert [(arc.input, arc.output, arc.kind, arc.sense) for arc in found.arcs] == [
        ("A", "Y", "combinational", "negative_unate")]


def test_extracted_inv_1_agrees_with_its_model():
    found = recognise.recognise(netlist.read(FIXTURES / f"{INV_1}.extracted.spice"))
    assert compare(found, ROOT / "kitref/verilog" / f"{INV_1}.v") == []


# verilog models

@pytest.mark.parametrize("name", KIT_CELLS)
def test_model_ports_follow_the_kit_netlist(name, kit_spice):
    cell_name = f"sky130_fd_sc_hd__{name}"
    subckt = re.search(rf"^\.subckt\s+{cell_name}\s+(.*)$", kit_spice.read_text(), re.MULTILINE | re.IGNORECASE)
    assert subckt, f"no {cell_name} in {kit_spice}"
    pins = [pin for pin in subckt.group(1).split() if pin not in SUPPLIES]

    model = (ROOT / "kitref/verilog" / f"{cell_name}.v").read_text()
    ports = re.search(rf"\bmodule\s+{cell_name}\s*\(([^)]*)\)", model)
    assert ports, f"no module {cell_name}"
    assert [port.strip() for port in ports.group(1).split(",")] == pins
    assert "specify" not in model


# kit index from the kit

def test_kit_index_inv_1():
    index = kit_index("tt_025C_1v80", INV_1)
    assert list(index) == ["Y"]
    [group] = index["Y"]
    assert (group["related_pin"], group["timing_type"], group["timing_sense"]) == ("A", "combinational",
                                                                                     "negative_unate")
    assert sorted(group["tables"]) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    for table in group["tables"].values():
        assert len(table["index_1"]) == 7 and len(table["index_2"]) == 7

    slews, loads = kit_cell_index("tt_025C_1v80", INV_1)
    assert len(slews) == 7 and len(loads) == 7
    assert (slews[0], slews[-1]) == (pytest.approx(0.01), pytest.approx(1.5))
    assert (loads[0], loads[-1]) == (pytest.approx(0.0005), pytest.approx(0.181284))
    assert all(later > earlier for earlier, later in zip(slews, slews[1:]))
    assert all(later > earlier for earlier, later in zip(loads, loads[1:]))


@pytest.mark.parametrize("corner", KIT_CORNERS)
@pytest.mark.parametrize("name", KIT_CELLS)
def test_kit_cell_index_of_each_reference_cell(corner, name):
    slews, loads = kit_cell_index(corner, f"sky130_fd_sc_hd__{name}")
    assert len(slews) == 7 and len(loads) == 7
    assert slews == sorted(set(slews)) and loads == sorted(set(loads))


def test_ebufn_disable_transitions_are_scalar():
    [enable] = [group for group in kit_index("tt_025C_1v80", "sky130_fd_sc_hd__ebufn_1")["Z"]
                if group["timing_type"] == "three_state_disable"]
    assert enable["related_pin"] == "TE_B"
    assert enable["tables"]["rise_transition"] == {"index_1": (), "index_2": ()}
    assert enable["tables"]["fall_transition"] == {"index_1": (), "index_2": ()}
    assert len(enable["tables"]["cell_rise"]["index_1"]) == 7


def test_mux2_select_keeps_both_groups():
    groups = kit_index("tt_025C_1v80", "sky130_fd_sc_hd__mux2_1")["X"]
    select = sorted(group["timing_sense"] for group in groups if group["related_pin"] == "S")
    assert select == ["negative_unate", "positive_unate"]


def test_kit_index_is_a_copy():
    first = kit_index("tt_025C_1v80", INV_1)
    first["Y"].clear()
    assert len(kit_index("tt_025C_1v80", INV_1)["Y"]) == 1


def test_nokit_cell_refused():
    with pytest.raises(KitError, match=r"sky130_fd_sc_hd__tt_025C_1v80\.lib: no cell sky130_fd_sc_hd__nokit_1"):
        kit_index("tt_025C_1v80", "sky130_fd_sc_hd__nokit_1")


def test_kit_error_is_a_liberty_error():
    assert issubclass(KitError, LibertyError)


# missing library

def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit_index("tt_025C_1v80", INV_1)


def test_missing_library(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    with pytest.raises(KitError, match=re.escape(f"{path}: no such kit library")):
        kit_library_path("tt_025C_1v80")
    with pytest.raises(KitError, match="no such kit library"):
        kit_cell_index("tt_025C_1v80", INV_1)


def test_corner_name_with_a_path_refused():
    with pytest.raises(KitError, match="is not a corner name"):
        kit_library_path("../tt_025C_1v80")


# garbled copies of the kit's inv_1 group

def test_lost_closing_brace(tmp_path, monkeypatch, kit_text):
    group = kit_group(kit_text, INV_1).rstrip()
    assert group.endswith("}")
    library_copy(tmp_path, monkeypatch,
                 header(kit_text) + group[:-1] + "\n" + kit_group(kit_text, "sky130_fd_sc_hd__inv_4") + "}\n")
    with pytest.raises(KitError, match=rf"sky130_fd_sc_hd__tt_025C_1v80\.lib: the group of cell {INV_1} "
                                       r"does not close before the next cell"):
        kit_index("tt_025C_1v80", INV_1)


def test_unclosed_group(tmp_path, monkeypatch, kit_text):
    group = kit_group(kit_text, INV_1).rstrip()
    library_copy(tmp_path, monkeypatch, header(kit_text) + group[:-1])
    with pytest.raises(KitError, match=f"the group of cell {INV_1} is not closed"):
        kit_index("tt_025C_1v80", INV_1)


def test_garbled_syntax(tmp_path, monkeypatch, kit_text):
    group = kit_group(kit_text, INV_1).replace('timing_type : "combinational";', 'timing_type : : "combinational";')
    library_copy(tmp_path, monkeypatch, header(kit_text) + group + "}\n")
    with pytest.raises(KitError, match=rf"\.lib: the group of cell {INV_1} cannot be parsed"):
        kit_index("tt_025C_1v80", INV_1)


def test_garbled_index_value(tmp_path, monkeypatch, kit_text):
    group = kit_group(kit_text, INV_1)
    start = group.index("cell_fall (")
    group = group[:start] + group[start:].replace('index_1("0.0100000000,', 'index_1("0.01oo,', 1)
    library_copy(tmp_path, monkeypatch, header(kit_text) + group + "}\n")
    with pytest.raises(KitError, match=rf"cell {INV_1} pin Y timing from A \(combinational\) cell_fall: index_1"):
        kit_index("tt_025C_1v80", INV_1)


def test_missing_timing_type(tmp_path, monkeypatch, kit_text):
    group = kit_group(kit_text, INV_1).replace('timing_type : "combinational";', "")
    library_copy(tmp_path, monkeypatch, header(kit_text) + group + "}\n")
    with pytest.raises(KitError, match=f"cell {INV_1} pin Y timing from A: 0 timing_type attributes"):
        kit_index("tt_025C_1v80", INV_1)


def test_units_other_than_ns_refused(tmp_path, monkeypatch, kit_text):
    text = header(kit_text)
    assert 'time_unit : "1ns";' in text
    library_copy(tmp_path, monkeypatch, text.replace('time_unit : "1ns";', 'time_unit : "1ps";')
                 + kit_group(kit_text, INV_1) + "}\n")
    with pytest.raises(KitError, match="are not ns and pF"):
        kit_index("tt_025C_1v80", INV_1)


# made-up cells

def test_union_is_sorted_in_either_order(tmp_path, monkeypatch, kit_text):
    first = timing("A", (0.01, 0.2), (0.001, 0.004))
    second = timing("B", (0.02, 0.1), (0.002, 0.003))
    library_copy(tmp_path, monkeypatch, header(kit_text)
                 + cell("sky130_fd_sc_hd__nokit_1", first, second)
                 + cell("sky130_fd_sc_hd__nokit_2", second, first) + "}\n")
    wanted = ([0.01, 0.02, 0.1, 0.2], [0.001, 0.002, 0.003, 0.004])
    assert kit_cell_index("tt_025C_1v80", "sky130_fd_sc_hd__nokit_1") == wanted
    assert kit_cell_index("tt_025C_1v80", "sky130_fd_sc_hd__nokit_2") == wanted


def test_repeated_values_counted_once(tmp_path, monkeypatch, kit_text):
    library_copy(tmp_path, monkeypatch, header(kit_text) + cell(
        "sky130_fd_sc_hd__nokit_1", timing("A", (0.01, 0.2), (0.001, 0.004)),
        timing("B", (0.01, 0.2), (0.001, 0.005), table="fall_transition")) + "}\n")
    assert kit_cell_index("tt_025C_1v80", "sky130_fd_sc_hd__nokit_1") == ([0.01, 0.2], [0.001, 0.004, 0.005])


@pytest.mark.parametrize("index_2, refused", [
    ((0.001, 0.001000001), False),
    ((0.001, 0.001), True),
    ((0.002, 0.001), True),
    ((1e-9, 0.001), False),
    ((0.0, 0.001), True),
    ((-0.001, 0.001), True),
])
def test_index_must_be_positive_and_increase(tmp_path, monkeypatch, kit_text, index_2, refused):
    library_copy(tmp_path, monkeypatch, header(kit_text)
                 + cell("sky130_fd_sc_hd__nokit_1", timing("A", (0.01, 0.2), index_2)) + "}\n")
    if refused:
        with pytest.raises(KitError, match=r"nokit_1 pin Y timing from A \(combinational\) cell_rise: index_2"):
            kit_cell_index("tt_025C_1v80", "sky130_fd_sc_hd__nokit_1")
    else:
        assert kit_cell_index("tt_025C_1v80", "sky130_fd_sc_hd__nokit_1")[1] == list(index_2)


def test_table_without_its_index_refused(tmp_path, monkeypatch, kit_text):
    library_copy(tmp_path, monkeypatch, header(kit_text)
                 + cell("sky130_fd_sc_hd__nokit_1", timing("A", (0.01, 0.2), None)) + "}\n")
    with pytest.raises(KitError, match="template 'del_1_7_7' without both index_1 and index_2"):
        kit_index("tt_025C_1v80", "sky130_fd_sc_hd__nokit_1")


def test_only_scalar_tables_refused(tmp_path, monkeypatch, kit_text):
    library_copy(tmp_path, monkeypatch, header(kit_text)
                 + cell("sky130_fd_sc_hd__nokit_1", timing("A", None, None, template="scalar")) + "}\n")
    assert kit_index("tt_025C_1v80", "sky130_fd_sc_hd__nokit_1")["Y"][0]["tables"] == {
        "cell_rise": {"index_1": (), "index_2": ()}}
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nokit_1 has only scalar tables"):
        kit_cell_index("tt_025C_1v80", "sky130_fd_sc_hd__nokit_1")


def test_cell_given_twice_refused(tmp_path, monkeypatch, kit_text):
    group = cell("sky130_fd_sc_hd__nokit_1", timing("A", (0.01, 0.2), (0.001, 0.004)))
    library_copy(tmp_path, monkeypatch, header(kit_text) + group + group + "}\n")
    with pytest.raises(KitError, match="cell sky130_fd_sc_hd__nokit_1 is given 2 times"):
        kit_index("tt_025C_1v80", "sky130_fd_sc_hd__nokit_1")


def test_cell_without_output_timing_refused(tmp_path, monkeypatch, kit_text):
    library_copy(tmp_path, monkeypatch, header(kit_text) + cell("sky130_fd_sc_hd__nokit_1") + "}\n")
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nokit_1 has no timing group on an output pin"):
        kit_index("tt_025C_1v80", "sky130_fd_sc_hd__nokit_1")


def test_cache_is_per_library_and_cell(tmp_path, monkeypatch, kit_text):
    assert len(kit_cell_index("tt_025C_1v80", INV_1)[0]) == 7
    group = kit_group(kit_text, INV_1).replace('timing_type : "combinational";', 'timing_type : : "combinational";')
    library_copy(tmp_path, monkeypatch, header(kit_text) + group + "}\n")
    with pytest.raises(KitError, match=f"the group of cell {INV_1} cannot be parsed"):
        kit_cell_index("tt_025C_1v80", INV_1)
