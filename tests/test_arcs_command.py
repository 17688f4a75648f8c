from pathlib import Path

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
