import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "adder_bus.v"
TESTBENCH = ROOT / "tests" / "adder_bus_tb.v"
CASES = ROOT / "tests" / "cases"


def simulate(folder, *sources):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    program = folder / "adder_bus.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(TESTBENCH), *map(str, sources)],
                              capture_output=True, text=True, timeout=120)
    if compiled.returncode:
        return compiled.returncode, compiled.stdout + compiled.stderr
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def planted(folder, old, new):
    text = DESIGN.read_text()
    assert old in text
    path = folder / "adder_bus.v"
    path.write_text(text.replace(old, new))
    return path


def test_design_matches_the_arithmetic_reference(tmp_path):
    status, output = simulate(tmp_path, DESIGN)
    assert status == 0, output
    assert "2048 passed, 0 failed" in output.splitlines()


@pytest.mark.parametrize("old, new, failed", [
    # the carry left out of the sum
    ("a[index] ^ b[index] ^ carry[index]", "a[index] ^ b[index]", None),
    # carry in dropped from the chain: every vector with carry_in and en_sum high, whatever en_a
    ("assign carry[0] = carry_in;", "assign carry[0] = 1'b0;", 512),
    # the operand group always on the bus: 512 vectors with both enables low, and 512 - 16 with en_sum alone,
    # where the sum and the operand agree only for b and carry in at 0
    ("assign y = en_a ? {1'b0, a} : 5'bz;", "assign y = {1'b0, a};", 512 + 512 - 16),
    # the operand group left out: the same counts with en_a high
    ("assign y = en_a ? {1'b0, a} : 5'bz;", "", 512 + 512 - 16),
])
def test_planted_fault_fails(tmp_path, old, new, failed):
    status, output = simulate(tmp_path, planted(tmp_path, old, new))
    assert status != 0
    assert "adder_bus differs from the arithmetic reference" in output
    summary = [line for line in output.splitlines() if line.endswith(" failed")]
    assert len(summary) == 1
    count = int(summary[0].split(" passed, ")[1].split()[0])
    assert count > 0 if failed is None else count == failed


def test_missing_design_fails(tmp_path):
    status, output = simulate(tmp_path, tmp_path / "absent.v")
    assert status != 0
    assert "absent.v" in output


def test_garbled_design_fails(tmp_path):
    status, output = simulate(tmp_path, CASES / "garbled_model.v")
    assert status != 0
    assert "passed" not in output
