import time
from pathlib import Path

import pytest

from atlimitarcs import corners, decks, netlist
from atlimitarcs.corners import CornerError
from atlimitarcs.netlist import NetlistError

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"
NOKIT_ROOT = CASES / "nokit_pdk"


def test_garbled_line_names_file_and_line():
    with pytest.raises(NetlistError, match=r"^.*garbled_line\.spice:4: "):
        netlist.read(CASES / "garbled_line.spice")


def test_unknown_model_is_named():
    with pytest.raises(NetlistError, match=r"unknown_model\.spice:4: .*sky130_fd_pr__res_generic_po"):
        netlist.read(CASES / "unknown_model.spice")


def test_model_the_kit_does_not_define():
    message = (r"nokit_model\.spice:4: X1: model sky130_fd_pr__pfet_nokit "
               r"is not a 4-terminal MOSFET defined in the kit's tt model section$")
    with pytest.raises(NetlistError, match=message):
        netlist.read(CASES / "nokit_model.spice")


def test_kit_models_accepted():
    nfet, pfet = netlist.read(CELLS / "ala_inv_1.spice").devices
    assert (nfet.model, nfet.kind) == ("sky130_fd_pr__nfet_01v8", "n")
    assert (pfet.model, pfet.kind) == ("sky130_fd_pr__pfet_01v8_hvt", "p")


def test_model_name_case_ignored():
    nfet, pfet = netlist.read(CASES / "model_name_case.spice").devices
    assert (nfet.model, nfet.kind) == ("Sky130_FD_PR__nfet_01v8", "n")
    assert (pfet.model, pfet.kind) == ("SKY130_FD_PR__PFET_01V8_HVT", "p")


def test_given_model_list():
    models = {"SKY130_FD_PR__NFET_01V8": "n", "sky130_fd_pr__pfet_nokit": "p"}
    subckt = netlist.read(CASES / "nokit_model.spice", models=models)
    assert [device.kind for device in subckt.devices] == ["n", "p"]
    with pytest.raises(NetlistError, match=r"ala_inv_1\.spice:4: X1: .*pfet_01v8_hvt .*the given model list$"):
        netlist.read(CELLS / "ala_inv_1.spice", models=models)
    with pytest.raises(NetlistError, match=r"two_cells\.spice:\d+: .*the given model list$"):
        netlist.read_all(CASES / "two_cells.spice", models={})
    with pytest.raises(NetlistError, match="given model sky130_fd_pr__pfet_nokit must be of kind n or p, not 'pmos'"):
        netlist.read(CASES / "nokit_model.spice", models={**models, "sky130_fd_pr__pfet_nokit": "pmos"})


def test_kit_model_names():
    models = corners.mosfet_models("tt")
    assert models["sky130_fd_pr__nfet_01v8"] == "n"
    assert models["sky130_fd_pr__pfet_01v8_hvt"] == "p"
    assert models["sky130_fd_pr__nfet_g5v0d16v0"] == "n"
    assert set(models.values()) == {"n", "p"}
    for name in ("sky130_fd_pr__pfet_nokit", "sky130_fd_pr__res_generic_po", "sky130_fd_pr__nfet_20v0_iso"):
        assert name not in models


def test_made_up_kit_model_names(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(NOKIT_ROOT))
    assert dict(corners.mosfet_models("tt")) == {
        "sky130_fd_pr__nfet_nokit": "n",
        "sky130_fd_pr__nfet_nokit_wrapped": "n",
        "sky130_fd_pr__pfet_nokit_hvt": "p",
    }
    with pytest.raises(NetlistError, match=r"nokit_model\.spice:3: X0: model sky130_fd_pr__nfet_01v8 "):
        netlist.read(CASES / "nokit_model.spice")


def test_kit_model_names_need_pdk_root(monkeypatch):
    corners.mosfet_models("tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CornerError, match="PDK_ROOT is not set"):
        corners.mosfet_models("tt")
    with pytest.raises(NetlistError, match=r"^cannot read the kit's device models: PDK_ROOT is not set"):
        netlist.read(CELLS / "ala_inv_1.spice")


@pytest.mark.parametrize(
    "root, section, text",
    [
        (None, "nokit", "no section 'nokit'"),
        (NOKIT_ROOT, "nokit", "no section 'nokit'"),
        (NOKIT_ROOT / "nokit", "tt", r"nokit_pdk/nokit holds no sky130A \(it must name the folder that holds "),
        (NOKIT_ROOT, "missing_file", r"no_such_models\.spice: No such file"),
        (NOKIT_ROOT, "garbled_file", r"garbled_nokit\.spice: not a text file"),
        (NOKIT_ROOT, "no_mosfets", "section no_mosfets defines no 4-terminal MOSFET"),
    ],
)
def test_kit_model_names_faults(monkeypatch, root, section, text):
    if root is not None:
        monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(CornerError, match=text):
        corners.mosfet_models(section)


def test_kit_without_its_model_library(monkeypatch, tmp_path):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CornerError, match=r"sky130A/libs\.tech/combined/sky130\.lib\.spice: no such file"):
        corners.mosfet_models("tt")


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


def test_diffusion_lengths_of_the_stress_effect():
    subckt = netlist.read(CASES / "kit_inv1" / "inv_1_extracted_lod.spice")
    nfet, pfet = subckt.devices
    assert nfet.params == {"ad": 0.169, "pd": 1.82, "as": 0.169, "ps": 1.82, "w": 0.65, "l": 0.15,
                           "sa": 0.265, "sb": 0.265, "sd": 0.28}
    assert (pfet.params["sa"], pfet.params["sb"], pfet.params["sd"]) == (0.265, 0.265, 0.28)
    assert decks.netlist(subckt).count("sa=0.265 sb=0.265 sd=0.28") == 2


@pytest.mark.parametrize(
    "given, text",
    [
        ("sa=0.265 sb=0.265 sd=0.28 sca=0.1", "unknown parameter sca"),
        ("sa=0.265 sb=0.265 sd=0.28 sa=0.3", "sa is given twice"),
        ("sa=wide sb=0.265 sd=0.28", "'wide' is not a number"),
        ("sa=0.265 sb=0.265 sd=", "cannot read 'sd='"),
    ],
)
def test_diffusion_length_faults(tmp_path, given, text):
    source = (CASES / "kit_inv1" / "inv_1_extracted_lod.spice").read_text()
    path = tmp_path / "inv_1.spice"
    path.write_text(source.replace("sa=0.265 sb=0.265 sd=0.28", given, 1))
    with pytest.raises(NetlistError, match=rf"inv_1\.spice:3: .*{text}"):
        netlist.read(path)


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


def one_device(tmp_path, model, sizes):
    path = tmp_path / "device.spice"
    path.write_text(f"* one device\n.subckt device D G S B\nX0 D G S B {model} {sizes}\n.ends\n")
    return netlist.read(path, models={model: model.split("__")[1][0]})


@pytest.mark.parametrize(
    "model, sizes, refused",
    [
        # the bins' edges, and just past each: the bins run over l 0.15 to 20 um and w 0.42 to 10 um
        ("sky130_fd_pr__nfet_bins", "w=0.42 l=0.15", None),
        ("sky130_fd_pr__nfet_bins", "w=0.4199 l=0.15", "w = 0.4199 um lies outside"),
        ("sky130_fd_pr__nfet_bins", "w=0.42 l=0.1499", "l = 0.1499 um lies outside"),
        ("sky130_fd_pr__nfet_bins", "w=9.99 l=0.15", None),
        ("sky130_fd_pr__nfet_bins", "w=10 l=0.15", "w = 10 um lies outside"),
        ("sky130_fd_pr__nfet_bins", "w=0.5 l=19.99", None),
        ("sky130_fd_pr__nfet_bins", "w=0.5 l=20", "l = 20 um lies outside"),
        ("sky130_fd_pr__nfet_bins", "w=650000u l=150000u", None),
        ("sky130_fd_pr__nfet_bins", "w=1u l=0.15", "w = 1e-06 um lies outside"),
        ("sky130_fd_pr__nfet_bins", "w=-1 l=0.15", "w = -1 um lies outside"),
        # the fourth bin lacks wmax, so wide and long devices fall in none
        ("sky130_fd_pr__nfet_bins", "w=2 l=5", "w = 2 um with l = 5 um falls in none of"),
        ("sky130_fd_pr__nfet_bins", "w=3.6 nf=4 l=5", None),
        ("sky130_fd_pr__nfet_bins", "w=4 nf=4 l=5", "w/nf = 1 um (w = 4 um, nf = 4) with l = 5 um falls in none of"),
        ("sky130_fd_pr__nfet_bins", "w=0.8 nf=2 l=0.15", "w/nf = 0.4 um (w = 0.8 um, nf = 2) lies outside"),
        ("sky130_fd_pr__nfet_bins", "w=0.84 nf=0 l=0.15", "nf = 0 is not a count of fingers"),
        # the wrapper's bins and its default length of 0.5 um
        ("sky130_fd_pr__pfet_bins_wrapped", "w=9", None),
        ("sky130_fd_pr__pfet_bins_wrapped", "w=11", "w = 11 um lies outside the bins of "
                                                    "sky130_fd_pr__pfet_bins_wrapped in the kit's bins section "
                                                    "(w 0.42 to 10 um a finger, l 0.15 to 1 um, model nokit_pbins"),
        ("sky130_fd_pr__nfet_bins_unbinned", "w=2000 l=100", None),
        ("sky130_fd_pr__nfet_bins_unbinned", "w=-1 l=0.15", "l = 0.15 um and w = -1 um must both be positive"),
        ("sky130_fd_pr__pfet_bins_doubled", "w=1 l=0.15", "cannot check its size against the kit's "
                                                          "sky130_fd_pr__pfet_bins_doubled: "),
    ],
)
def test_sizes_against_the_bins_of_a_made_up_kit(monkeypatch, tmp_path, model, sizes, refused):
    monkeypatch.setenv("PDK_ROOT", str(NOKIT_ROOT))
    subckt = one_device(tmp_path, model, sizes)
    if refused is None:
        netlist.check_sizes(subckt, "bins")
        return
    with pytest.raises(NetlistError) as error:
        netlist.check_sizes(subckt, "bins")
    assert str(error.value).startswith(f"{tmp_path}/device.spice:3: X0: {refused}")
    if "doubled" in model:
        assert str(error.value).endswith("does not hand its own l, w and nf to its transistor, so its bins are "
                                         "not known")


def test_bins_of_the_kit_devices_in_use():
    nfet = corners.device_bins("tt", "sky130_fd_pr__nfet_01v8")
    pfet = corners.device_bins("ss", "SKY130_FD_PR__PFET_01V8_HVT")
    assert (nfet.model, len(nfet.sizes), nfet.span()) == ("nshort_model", 48, ((0.15, 20.2), (0.42, 1010.0)))
    assert (pfet.model, len(pfet.sizes), pfet.span()) == ("phighvt_model", 48, ((0.15, 20.2), (0.42, 1010.0)))
    for name in ("ala_inv_1", "ala_inv_4", "ala_nand3_1", "ala_a21oi_1", "ala_mux2_1", "ala_ebufn_1"):
        netlist.check_sizes(netlist.read(CELLS / f"{name}.spice"), "ss")
