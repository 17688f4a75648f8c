import time
from pathlib import Path

import pytest

from atlimitarcs import netlist
from atlimitarcs.netlist import NetlistError

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"


def test_garbled_line_names_file_and_line():
    with pytest.raises(NetlistError, match=r"^.*garbled_line\.spice:4: "):
        netlist.read(CASES / "garbled_line.spice")


def test_unknown_model_is_named():
    with pytest.raises(NetlistError, match=r"unknown_model\.spice:4: .*sky130_fd_pr__res_generic_po"):
        netlist.read(CASES / "unknown_model.spice")


def test_missing_include_names_the_include():
    with pytest.raises(NetlistError, match=r"missing_include\.spice:2: .*no_such_models\.spice"):
        netlist.read(CASES / "missing_include.spice")


def test_missing_file():
    with pytest.raises(NetlistError, match=r"no_such_cell\.spice:0: "):
        netlist.read(CASES / "no_such_cell.spice")


@pytest.mark.parametrize(
    "name, line, text",
    [
        ("too_few_nodes", 3, "too few nodes"),
        ("non_numeric_value", 3, "'wide'"),
        ("unknown_card", 2, r"\.option"),
    ],
)
def test_other_errors(name, line, text):
    with pytest.raises(NetlistError, match=rf"{name}\.spice:{line}: .*{text}"):
        netlist.read(CASES / f"{name}.spice")


def test_kit_scaled_units():
    devices = netlist.read(CASES / "kit_scaled_units.spice").devices
    assert devices[0].params == {"w": 0.65, "l": 0.15, "ad": 0.169, "pd": 1.82, "as": 0.169, "ps": 1.82}
    assert list(devices[0].params) == ["w", "l", "ad", "pd", "as", "ps"]
    assert devices[1].params == {"w": 1.0, "l": 0.15}


def test_bare_micrometres_and_nf():
    subckt = netlist.read(CELLS / "ala_inv_4.spice")
    nfet, pfet = subckt.devices
    assert (nfet.kind, nfet.drain, nfet.gate, nfet.source, nfet.bulk) == ("n", "Y", "A", "VGND", "VNB")
    assert nfet.params == {"w": 2.6, "l": 0.15, "nf": 4.0, "ad": 0.377, "as": 0.5655, "pd": 3.76, "ps": 5.64}
    assert pfet.kind == "p" and pfet.params["w"] == 4.0


def test_extracted_form_with_capacitors():
    subckt = netlist.read(CASES / "inv_1_extracted_form.spice")
    assert subckt.name == "sky130_fd_sc_hd__inv_1"
    assert [device.params["w"] for device in subckt.devices] == [0.65, 1.0]
    assert [element.kind for element in subckt.elements] == ["C"] * 6
    assert subckt.elements[0].nodes == ("A", "VGND")
    assert subckt.elements[0].value == pytest.approx(4.768e-17)
    assert subckt.elements[3].value == pytest.approx(5.14e-17)
    assert subckt.rails == {"VGND": 0, "VNB": 0, "VPB": 1, "VPWR": 1}
    assert subckt.signal_pins == ["A", "Y"]


def test_resistor_carries_a_gate_net():
    subckt = netlist.read(CASES / "resistor_wire.spice")
    resistors = [element for element in subckt.elements if element.kind == "R"]
    assert [(element.nodes, element.value) for element in resistors] == [
        (("mid", "mid_gate"), 12.5),
        (("out", "X"), 8.2),
    ]


def test_gate_tied_to_nothing():
    with pytest.raises(NetlistError, match=r"gate_tied_to_nothing\.spice:6: .*X2.*open_gate"):
        netlist.read(CASES / "gate_tied_to_nothing.spice")


def test_params_include_and_continuations():
    subckt = netlist.read(CASES / "param_include.spice")
    assert subckt.devices[0].params == {"w": 0.65, "l": 0.15}
    assert subckt.devices[1].params == {"w": 1.0, "l": 0.15, "m": 2.0}


def test_cell_choice():
    with pytest.raises(NetlistError, match="exactly one"):
        netlist.read(CASES / "two_cells.spice")
    assert netlist.read(CASES / "two_cells.spice", cell="second").name == "second"
    assert sorted(netlist.read_all(CASES / "two_cells.spice")) == ["first", "second"]
    with pytest.raises(NetlistError, match="no .subckt third"):
        netlist.read(CASES / "two_cells.spice", cell="third")


def test_named_rails():
    subckt = netlist.read(CASES / "two_cells.spice", cell="first", rails={"A": 1})
    assert subckt.rails["A"] == 1
    assert subckt.signal_pins == ["Y"]
    with pytest.raises(NetlistError, match="rail B is not a pin"):
        netlist.read(CASES / "two_cells.spice", cell="first", rails={"B": 0})


def test_kit_library_reads_one_cell_quickly(kit_spice):
    start = time.perf_counter()
    subckt = netlist.read(kit_spice, cell="sky130_fd_sc_hd__nand3_1")
    assert time.perf_counter() - start < 0.5
    assert subckt.pins == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len(subckt.devices) == 6
