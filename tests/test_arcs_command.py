from pathlib import Path

import pytest

from atlimitarcs.arcs_command import run

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"


def test_clean_nand3_matches(capsys):
    assert run([str(CELLS / "ala_nand3_1.spice"), "--expect", str(CELLS / "ala_nand3_1.v")]) == 0
    output = capsys.readouterr().out
    assert "function differs" not in output
    assert "function agrees" in output


def test_removed_pull_down_differs(tmp_path, capsys):
    lines = (CELLS / "ala_nand3_1.spice").read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("X1 ")]
    assert len(kept) == len(lines) - 1
    patched = tmp_path / "ala_nand3_1.spice"
    patched.write_text("".join(kept))

    assert run([str(patched), "--expect", str(CELLS / "ala_nand3_1.v")]) == 1
    differs = [line for line in capsys.readouterr().out.splitlines() if line.startswith("function differs")]
    assert differs == [f"function differs: Y at A=1 B=1 C=1: netlist Z, {CELLS / 'ala_nand3_1.v'} 0"]


def test_without_expect_prints_the_arcs(capsys):
    assert run([str(CASES / "mux2_tg_buffered_data.spice")]) == 0
    output = capsys.readouterr().out
    assert "(A0&!S) | (A1&S)" in output
    assert "S -> X  combinational  non_unate" in output


def test_reader_error_exits_2(capsys):
    assert run([str(CASES / "garbled_line.spice")]) == 2
    assert "garbled_line.spice:4: " in capsys.readouterr().err


def test_recognition_error_exits_2(capsys):
    assert run([str(CASES / "contention.spice")]) == 2
    assert "A=0 B=1" in capsys.readouterr().err


def test_missing_verilog_exits_2(capsys):
    assert run([str(CELLS / "ala_nand3_1.spice"), "--expect", str(CASES / "no_such_model.v")]) == 2
    assert "no_such_model.v" in capsys.readouterr().err


def test_rail_option(capsys):
    arguments = [str(CASES / "two_cells.spice"), "--cell", "first", "--rail", "A=1"]
    assert run(arguments) == 0
    assert "A=1" in capsys.readouterr().out
    assert run([str(CASES / "two_cells.spice"), "--cell", "first", "--rail", "A=2"]) == 2


@pytest.mark.parametrize("name, vectors, printed", [
    ("ala_a21oi_1", 8, [
        "A1 -> Y  combinational  negative_unate  A2&!B1 (1->0)",
        "A2 -> Y  combinational  negative_unate  A1&!B1 (1->0)",
        "B1 -> Y  combinational  negative_unate  !A1&!A2 (1->0), !A1&A2 (1->0), A1&!A2 (1->0)",
    ]),
    ("ala_mux2_1", 8, [
        "A0 -> X  combinational  positive_unate  !A1&!S (0->1), A1&!S (0->1)",
        "A1 -> X  combinational  positive_unate  !A0&S (0->1), A0&S (0->1)",
        "S -> X  combinational  non_unate  !A0&A1 (0->1), A0&!A1 (1->0)",
    ]),
    ("ala_ebufn_1", 4, [
        "A -> Z  combinational  positive_unate  !TE_B (0->1)",
        "TE_B -> Z  three_state_enable  negative_unate  !A (0->Z), A (1->Z)",
        "TE_B -> Z  three_state_disable  positive_unate  !A (0->Z), A (1->Z)",
    ]),
])
def test_own_cell_matches_its_model(capsys, name, vectors, printed):
    model = CELLS / f"{name}.v"
    assert run([str(CELLS / f"{name}.spice"), "--expect", str(model)]) == 0
    lines = [line.strip() for line in capsys.readouterr().out.splitlines()]
    assert [line for line in lines if " -> " in line] == printed
    assert lines[-1] == f"function agrees with {model} over {vectors} vectors"


def patched(source, old, new, folder):
    text = source.read_text()
    assert text.count(old) == 1
    target = folder / source.name
    target.write_text(text.replace(old, new))
    return target


def test_ebufn_model_with_the_enable_inverted_differs(tmp_path, capsys):
    model = patched(CELLS / "ala_ebufn_1.v", "bufif0 (Z, A, TE_B);", "bufif1 (Z, A, TE_B);", tmp_path)
    assert run([str(CELLS / "ala_ebufn_1.spice"), "--expect", str(model)]) == 1
    differs = [line for line in capsys.readouterr().out.splitlines() if line.startswith("function differs")]
    assert differs == [f"function differs: Z at A=0 TE_B=0: netlist 0, {model} Z"]


def test_mux_model_with_the_data_swapped_differs(tmp_path, capsys):
    model = patched(CELLS / "ala_mux2_1.v", "(A0 & ~S) | (A1 & S)", "(A1 & ~S) | (A0 & S)", tmp_path)
    assert run([str(CELLS / "ala_mux2_1.spice"), "--expect", str(model)]) == 1
    differs = [line for line in capsys.readouterr().out.splitlines() if line.startswith("function differs")]
    assert differs == [f"function differs: X at A0=0 A1=1 S=0: netlist 0, {model} 1"]


def test_a21oi_without_its_b1_pull_up_differs(tmp_path, capsys):
    pull_up = "X5 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
    netlist = patched(CELLS / "ala_a21oi_1.spice", pull_up, "", tmp_path)
    assert run([str(netlist), "--expect", str(CELLS / "ala_a21oi_1.v")]) == 1
    differs = [line for line in capsys.readouterr().out.splitlines() if line.startswith("function differs")]
    assert differs == [f"function differs: Y at A1=0 A2=0 B1=0: netlist Z, {CELLS / 'ala_a21oi_1.v'} 1"]


def test_ebufn_model_that_does_not_compile_exits_2(tmp_path, capsys):
    model = patched(CELLS / "ala_ebufn_1.v", "bufif0 (Z, A, TE_B);", "bufif0 (Z, A, TE_B)", tmp_path)
    assert run([str(CELLS / "ala_ebufn_1.spice"), "--expect", str(model)]) == 2
    assert "iverilog failed" in capsys.readouterr().err
