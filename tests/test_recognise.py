from pathlib import Path

import pytest
import sympy

from atlimitarcs import netlist, recognise as recognition
from atlimitarcs.arcs_command import compare
from atlimitarcs.recognise import RecognitionError, format_cell, recognise, sdf_cond, vector_index, vector_values, when
from atlimitarcs.verilog import truth_table

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"


def case(name):
    return recognise(netlist.read(CASES / f"{name}.spice"))


def kit(path, name, rails=None):
    return recognise(netlist.read(path, cell=f"sky130_fd_sc_hd__{name}", rails=rails))


def kit_verilog(kit_spice):
    return kit_spice.parents[1] / "verilog" / "sky130_fd_sc_hd.v"


def equivalent(function, expected, names):
    symbols = {name: sympy.Symbol(name) for name in names}

    def parse(text):
        return sympy.sympify(text.replace("!", "~"), locals=symbols)

    return sympy.simplify_logic(sympy.Xor(parse(function), parse(expected))) == sympy.false


def arcs(cell, name, kind="combinational"):
    return [arc for arc in cell.arcs if arc.input == name and arc.kind == kind]


@pytest.mark.parametrize("name", ["mux2_tg_data_on_channels", "mux2_tg_buffered_data"])
def test_mux_topologies(name):
    cell = case(name)
    assert cell.inputs == ["A0", "A1", "S"] and cell.outputs == ["X"]
    assert equivalent(cell.functions["X"], "(A0&!S) | (A1&S)", cell.inputs)
    assert cell.three_state["X"] is None
    [select] = arcs(cell, "S")
    assert select.sense == "non_unate"
    assert select.states == [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]
    assert select.levels == [("0", "1"), ("1", "0")]
    assert [arc.sense for arc in arcs(cell, "A0") + arcs(cell, "A1")] == ["positive_unate"] * 2


def test_contention_names_the_vector():
    with pytest.raises(RecognitionError, match=r"vector A=0 B=1: node Y is driven to both"):
        case("contention")


def test_floating_node_at_a_gate():
    with pytest.raises(RecognitionError, match=r"vector D=0 S=0: node mid floats"):
        case("floating_gate_node")


def test_gate_net_without_a_channel():
    with pytest.raises(RecognitionError, match=r"gate_on_shorted_device: gate of X1 \(mid\) has no level"):
        case("gate_on_shorted_device")


def test_storage_is_refused():
    with pytest.raises(RecognitionError, match="sequential cells are not supported yet"):
        case("sr_latch")


def test_pass_gate_latch_is_refused():
    with pytest.raises(RecognitionError, match=r"vector D=0 EN=0: sequential cells are not supported yet "
                                               r"\(node store settles at 1 from all nodes at 0 and at 0"):
        case("latch_pass_gate")


def test_ring_that_never_settles():
    with pytest.raises(RecognitionError) as refused:
        case("ring_oscillator")
    message = str(refused.value)
    assert "vector EN=1: the switch network does not settle (node n1 still changes after 32 sweeps" in message
    assert "sequential" not in message


def test_settle_limit_on_the_ring(monkeypatch):
    # EN=0 settles in three sweeps, the last of which changes nothing
    monkeypatch.setattr(recognition, "SETTLE_SWEEPS", 2)
    with pytest.raises(RecognitionError, match=r"vector EN=0: the switch network does not settle \(node stack"):
        case("ring_oscillator")
    monkeypatch.setattr(recognition, "SETTLE_SWEEPS", 3)
    with pytest.raises(RecognitionError, match=r"vector EN=1: the switch network does not settle"):
        case("ring_oscillator")


def test_settle_limit_on_kit_xnor3_1(kit_spice, monkeypatch):
    # A=B=C=0 from all nodes at 0 changes the pass network in two sweeps and confirms it in a third
    monkeypatch.setattr(recognition, "SETTLE_SWEEPS", 3)
    assert kit(kit_spice, "xnor3_1").truth["X"][0] == "1"
    monkeypatch.setattr(recognition, "SETTLE_SWEEPS", 2)
    with pytest.raises(RecognitionError, match=r"vector A=0 B=0 C=0: the switch network does not settle"):
        kit(kit_spice, "xnor3_1")


def test_eleven_inputs_refused():
    with pytest.raises(RecognitionError, match="11 inputs"):
        case("nor11")


def test_ten_inputs_accepted():
    cell = case("nor10")
    assert len(cell.truth["Y"]) == 1024
    assert cell.truth["Y"].count("1") == 1 and cell.truth["Y"][0] == "1"
    assert cell.functions["Y"] == "(" + "&".join(f"!I{index}" for index in range(10)) + ")"


def test_side_states_in_vector_order():
    cell = case("a21oi_pins_in_order")
    assert cell.inputs == ["A1", "A2", "B1"]
    [b1] = arcs(cell, "B1")
    assert b1.states == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    [a1] = arcs(cell, "A1")
    assert a1.states == [{"A2": 1, "B1": 0}]
    assert (a1.sense, b1.sense) == ("negative_unate", "negative_unate")


def test_side_states_follow_the_pin_order():
    cell = case("a21oi_pins_scrambled")
    assert cell.inputs == ["B1", "A2", "A1"]
    [b1] = arcs(cell, "B1")
    assert b1.states == [{"A2": 0, "A1": 0}, {"A2": 0, "A1": 1}, {"A2": 1, "A1": 0}]
    [a1] = arcs(cell, "A1")
    assert a1.states == [{"B1": 0, "A2": 1}]
    assert equivalent(cell.functions["Y"], "!((A1&A2) | B1)", cell.inputs)


def test_when_and_sdf_cond():
    assert when({"A1": 0, "A2": 1}) == "!A1&A2"
    assert sdf_cond({"A1": 0, "A2": 1}) == "A1 == 1'b0 && A2 == 1'b1"
    assert when({}) == "" and sdf_cond({}) == ""


def test_resistor_is_a_wire():
    cell = case("resistor_wire")
    assert cell.outputs == ["X"] and cell.functions["X"] == "A"


@pytest.mark.parametrize("name", ["ala_inv_1", "ala_inv_4"])
def test_own_inverters(name):
    cell = recognise(netlist.read(CELLS / f"{name}.spice"))
    assert (cell.inputs, cell.outputs, cell.functions["Y"]) == (["A"], ["Y"], "!A")
    [arc] = cell.arcs
    assert (arc.sense, arc.states, arc.levels) == ("negative_unate", [{}], [("1", "0")])


def test_own_nand3():
    cell = recognise(netlist.read(CELLS / "ala_nand3_1.spice"))
    assert cell.inputs == ["A", "B", "C"]
    assert equivalent(cell.functions["Y"], "!A | !B | !C", cell.inputs)
    assert [(arc.input, arc.sense, len(arc.states)) for arc in cell.arcs] == [
        ("A", "negative_unate", 1),
        ("B", "negative_unate", 1),
        ("C", "negative_unate", 1),
    ]
    assert "negative_unate" in format_cell(cell)


def test_kit_inv_1(kit_spice):
    cell = kit(kit_spice, "inv_1")
    assert cell.functions == {"Y": "!A"} and cell.arcs[0].sense == "negative_unate"


def test_kit_nand3_1(kit_spice):
    cell = kit(kit_spice, "nand3_1")
    assert equivalent(cell.functions["Y"], "!(A&B&C)", cell.inputs)


def test_kit_a21oi_1(kit_spice):
    cell = kit(kit_spice, "a21oi_1")
    assert equivalent(cell.functions["Y"], "!((A1&A2) | B1)", cell.inputs)
    assert [len(arcs(cell, name)[0].states) for name in ("A1", "A2", "B1")] == [1, 1, 3]


def test_kit_mux2_1(kit_spice):
    cell = kit(kit_spice, "mux2_1")
    assert equivalent(cell.functions["X"], "(A0&!S) | (A1&S)", cell.inputs)
    assert arcs(cell, "S")[0].sense == "non_unate"


def test_kit_ebufn_1(kit_spice):
    cell = kit(kit_spice, "ebufn_1")
    assert cell.functions["Z"] == "A" and cell.three_state["Z"] == "TE_B"
    assert [arc.sense for arc in arcs(cell, "A")] == ["positive_unate"]
    [enable] = arcs(cell, "TE_B", "three_state_enable")
    [disable] = arcs(cell, "TE_B", "three_state_disable")
    assert (enable.sense, disable.sense) == ("negative_unate", "positive_unate")
    assert enable.states == [{"A": 0}, {"A": 1}]
    assert enable.levels == [("0", "Z"), ("1", "Z")]
    assert not arcs(cell, "TE_B")


def test_split_arc_kinds():
    cell = case("split_arc")
    assert cell.truth["Z"] == ["0", "0", "Z", "1"]
    assert (cell.functions["Z"], cell.three_state["Z"]) == ("A", "(A&!E)")
    [driven] = arcs(cell, "A")
    assert (driven.states, driven.levels, driven.sense) == ([{"E": 1}], [("0", "1")], "positive_unate")
    [enable] = arcs(cell, "A", "three_state_enable")
    [disable] = arcs(cell, "A", "three_state_disable")
    assert (enable.states, enable.levels) == ([{"E": 0}], [("0", "Z")])
    assert (enable.sense, disable.sense) == ("negative_unate", "positive_unate")
    [enable] = arcs(cell, "E", "three_state_enable")
    [disable] = arcs(cell, "E", "three_state_disable")
    assert (enable.states, enable.levels) == ([{"A": 1}], [("Z", "1")])
    assert (enable.sense, disable.sense) == ("positive_unate", "negative_unate")
    assert not arcs(cell, "E")


def test_output_reaching_an_input_through_channels_is_refused():
    with pytest.raises(RecognitionError, match="output X reaches input A1"):
        case("mux2_tg_unbuffered_output")


def function_table(function, inputs):
    symbols = [sympy.Symbol(name) for name in inputs]
    expression = sympy.sympify(function.replace("!", "~"), locals=dict(zip(inputs, symbols)))
    table = []
    for vector in range(1 << len(inputs)):
        values = vector_values(vector, len(inputs))
        level = expression.subs({symbol: bool(value) for symbol, value in zip(symbols, values)})
        assert level in (sympy.true, sympy.false)
        table.append("1" if level == sympy.true else "0")
    return table


def test_kit_xnor3_1_against_its_verilog(kit_spice):
    cell = kit(kit_spice, "xnor3_1")
    assert (cell.inputs, cell.outputs, cell.three_state) == (["A", "B", "C"], ["X"], {"X": None})
    expected = truth_table(kit_verilog(kit_spice), cell.name, cell.inputs, ["X"])["X"]
    assert expected == ["1", "0", "0", "1", "0", "1", "1", "0"]
    assert cell.truth["X"] == expected
    assert function_table(cell.functions["X"], cell.inputs) == expected

    # every side state flips X, rising with an odd count of ones among the other two inputs
    for name in cell.inputs:
        [arc] = arcs(cell, name)
        assert arc.sense == "non_unate"
        assert len(arc.states) == 4
        for state, levels in zip(arc.states, arc.levels):
            low, high = (vector_index([{**state, name: value}[pin] for pin in cell.inputs]) for value in (0, 1))
            assert levels == (expected[low], expected[high])
            assert levels == (("0", "1") if sum(state.values()) % 2 else ("1", "0"))
    assert [arc.kind for arc in cell.arcs] == ["combinational"] * 3


@pytest.mark.parametrize("name, rails", [
    ("xor3_1", None),
    ("fah_1", None),
    ("lpflow_lsbuf_lh_isowell_tap_1", {"LOWLVPWR": 1}),
])
def test_kit_loops_through_gates_against_verilog(kit_spice, name, rails):
    cell = kit(kit_spice, name, rails)
    assert compare(cell, kit_verilog(kit_spice)) == []


def own(name):
    return recognise(netlist.read(CELLS / f"{name}.spice"))


def without_device(source, device, folder):
    lines = source.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(f"{device} ")]
    assert len(kept) == len(lines) - 1
    patched = folder / source.name
    patched.write_text("".join(kept))
    return recognise(netlist.read(patched))


def test_own_a21oi():
    cell = own("ala_a21oi_1")
    assert (cell.inputs, cell.outputs) == (["A1", "A2", "B1"], ["Y"])
    assert equivalent(cell.functions["Y"], "!((A1&A2) | B1)", cell.inputs)
    assert cell.three_state == {"Y": None}
    assert [(arc.input, arc.kind, arc.sense) for arc in cell.arcs] == [
        ("A1", "combinational", "negative_unate"),
        ("A2", "combinational", "negative_unate"),
        ("B1", "combinational", "negative_unate"),
    ]
    a1, a2, b1 = cell.arcs
    assert a1.states == [{"A2": 1, "B1": 0}]
    assert a2.states == [{"A1": 1, "B1": 0}]
    assert b1.states == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert [arc.levels for arc in cell.arcs] == [[("1", "0")], [("1", "0")], [("1", "0")] * 3]


@pytest.mark.parametrize("path", [
    CELLS / "ala_mux2_1.spice",
    CASES / "mux2_tg_buffered_data.spice",
    CASES / "mux2_tg_data_on_channels.spice",
], ids=lambda path: path.stem)
def test_mux_arcs_and_side_states(path):
    cell = recognise(netlist.read(path))
    assert (cell.inputs, cell.outputs) == (["A0", "A1", "S"], ["X"])
    assert equivalent(cell.functions["X"], "(A0&!S) | (A1&S)", cell.inputs)
    assert cell.three_state == {"X": None}
    assert [(arc.input, arc.kind, arc.sense) for arc in cell.arcs] == [
        ("A0", "combinational", "positive_unate"),
        ("A1", "combinational", "positive_unate"),
        ("S", "combinational", "non_unate"),
    ]
    a0, a1, select = cell.arcs
    assert (a0.states, a0.levels) == ([{"A1": 0, "S": 0}, {"A1": 1, "S": 0}], [("0", "1")] * 2)
    assert (a1.states, a1.levels) == ([{"A0": 0, "S": 1}, {"A0": 1, "S": 1}], [("0", "1")] * 2)
    assert (select.states, select.levels) == ([{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}], [("0", "1"), ("1", "0")])


@pytest.mark.parametrize("path", [
    CELLS / "ala_mux2_1.spice",
    CASES / "mux2_tg_buffered_data.spice",
    CASES / "mux2_tg_data_on_channels.spice",
], ids=lambda path: path.stem)
def test_each_select_state_has_the_sense_of_its_truth_table(path):
    cell = recognise(netlist.read(path))
    [select] = [arc for arc in cell.arcs if arc.input == "S"]
    senses = {}
    for state, levels in zip(select.states, select.levels):
        low = cell.truth["X"][vector_index([{**state, "S": 0}[pin] for pin in cell.inputs])]
        high = cell.truth["X"][vector_index([{**state, "S": 1}[pin] for pin in cell.inputs])]
        expected = "positive_unate" if (low, high) == ("0", "1") else "negative_unate"
        assert recognition.state_sense("combinational", levels) == expected
        senses[when(state)] = expected
    assert senses == {"!A0&A1": "positive_unate", "A0&!A1": "negative_unate"}
    assert select.sense == "non_unate"


@pytest.mark.parametrize("kind, levels, sense", [
    ("combinational", ("0", "1"), "positive_unate"),
    ("combinational", ("1", "0"), "negative_unate"),
    ("three_state_enable", ("Z", "1"), "positive_unate"),
    ("three_state_enable", ("0", "Z"), "negative_unate"),
    ("three_state_disable", ("Z", "0"), "negative_unate"),
    ("three_state_disable", ("1", "Z"), "positive_unate"),
])
def test_state_sense(kind, levels, sense):
    assert recognition.state_sense(kind, levels) == sense


@pytest.mark.parametrize("kind, levels", [
    ("combinational", ("1", "1")), ("combinational", ("0", "Z")), ("three_state_enable", ("0", "1")),
    ("three_state_disable", ("Z", "Z")), ("sequential", ("0", "1"))])
def test_state_sense_refuses_levels_of_another_kind(kind, levels):
    with pytest.raises(RecognitionError):
        recognition.state_sense(kind, levels)


def test_joined_sense_in_both_orders():
    assert recognition.joined_sense("combinational", [("0", "1"), ("1", "0")]) == "non_unate"
    assert recognition.joined_sense("combinational", [("1", "0"), ("0", "1")]) == "non_unate"
    assert recognition.joined_sense("combinational", [("1", "0"), ("1", "0")]) == "negative_unate"


def test_own_ebufn():
    cell = own("ala_ebufn_1")
    assert (cell.inputs, cell.outputs) == (["A", "TE_B"], ["Z"])
    assert cell.truth["Z"] == ["0", "Z", "1", "Z"]
    assert (cell.functions["Z"], cell.three_state["Z"]) == ("A", "TE_B")
    assert [(arc.input, arc.kind, arc.sense) for arc in cell.arcs] == [
        ("A", "combinational", "positive_unate"),
        ("TE_B", "three_state_enable", "negative_unate"),
        ("TE_B", "three_state_disable", "positive_unate"),
    ]
    data, enable, disable = cell.arcs
    assert (data.states, data.levels) == ([{"TE_B": 0}], [("0", "1")])
    for arc in (enable, disable):
        assert (arc.states, arc.levels) == ([{"A": 0}, {"A": 1}], [("0", "Z"), ("1", "Z")])


# each removed device leaves an internal node undriven in some vector
@pytest.mark.parametrize("name, device, message", [
    ("ala_mux2_1", "X1", r"ala_mux2_1: vector A0=0 A1=0 S=0: node S_b floats and drives a gate"),
    ("ala_ebufn_1", "X3", r"ala_ebufn_1: vector A=0 TE_B=0: node TE floats and drives a gate"),
    ("ala_ebufn_1", "X0", r"ala_ebufn_1: vector A=1 TE_B=0: node A_b floats and drives a gate"),
])
def test_own_cell_missing_a_device_is_refused(tmp_path, name, device, message):
    with pytest.raises(RecognitionError, match=message):
        without_device(CELLS / f"{name}.spice", device, tmp_path)
