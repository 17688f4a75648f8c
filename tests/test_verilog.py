from pathlib import Path

import pytest

from atlimitarcs.verilog import VerilogError, truth_table

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"


@pytest.mark.parametrize("name", ["ala_inv_1", "ala_inv_4"])
def test_inverters(name):
    assert truth_table(CELLS / f"{name}.v", name, ["A"], ["Y"]) == {"Y": ["1", "0"]}


def test_nand3():
    table = truth_table(CELLS / "ala_nand3_1.v", "ala_nand3_1", ["A", "B", "C"], ["Y"])
    assert table == {"Y": ["1"] * 7 + ["0"]}


def test_input_order_sets_the_vector_order():
    table = truth_table(CASES / "tribuf_model.v", "tribuf_model", ["TE_B", "A"], ["Z"])
    assert table == {"Z": ["0", "1", "Z", "Z"]}


def test_three_state():
    table = truth_table(CASES / "tribuf_model.v", "tribuf_model", ["A", "TE_B"], ["Z"])
    assert table == {"Z": ["0", "Z", "1", "Z"]}


def test_missing_file():
    with pytest.raises(VerilogError, match="no_such_model.v"):
        truth_table(CASES / "no_such_model.v", "no_such_model", ["A"], ["Y"])


def test_missing_module():
    with pytest.raises(VerilogError, match=r"ala_inv_1\.v: no module ala_inv_9"):
        truth_table(CELLS / "ala_inv_1.v", "ala_inv_9", ["A"], ["Y"])


def test_compile_error():
    with pytest.raises(VerilogError, match=r"garbled_model\.v: iverilog failed"):
        truth_table(CASES / "garbled_model.v", "garbled_model", ["A"], ["Y"])


def test_wrong_port():
    with pytest.raises(VerilogError, match="not a port"):
        truth_table(CELLS / "ala_inv_1.v", "ala_inv_1", ["B"], ["Y"])
